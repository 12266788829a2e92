.subckt tavdcc INP INN OUT VCMO IREF D4 D3 D2 D1 D0 VDD VSS
* Children dccii_core, tune_dac, cm_ref and bias_tree come from the deck

* BIAS
Xbias IREF IB_A IB_B IB_DAC1 IB_DAC2 IB_CM VDD VSS bias_tree
Xcm VGM VG2 VCMO VTOP IX_A IX_B IB_CM VDD VSS cm_ref

* TUNING
Xdac D4 D3 D2 D1 D0 VG1 VG2 VGM VG1A VG2A VG1B VG2B IB_DAC1 IB_DAC2 VDD VSS tune_dac

* CONVEYORS
* Each pair has its own gate levels. B takes its gates crossed, so its outputs carry -G2 (V_INN - V1)
XA INP V2 XA1 XA2 V1 V2 VG1A VG2A IX_A IB_A VDD VSS dccii_core
XB INN V1 XB1 XB2 V2 OUT VG2B VG1B IX_B IB_B VDD VSS dccii_core

* INTEGRATORS
* C1 = C2 = 13.9 pF, four equal units each: design Q 1.0, the product set by noise
* Bottom plates on INN, which the driver holds at low impedance
XC1a V1 INN cap_cmim w=48.15u l=48.15u
XC1b V1 INN cap_cmim w=48.15u l=48.15u
XC1c V1 INN cap_cmim w=48.15u l=48.15u
XC1d V1 INN cap_cmim w=48.15u l=48.15u
XC2a V2 INN cap_cmim w=48.15u l=48.15u
XC2b V2 INN cap_cmim w=48.15u l=48.15u
XC2c V2 INN cap_cmim w=48.15u l=48.15u
XC2d V2 INN cap_cmim w=48.15u l=48.15u

* START-UP CLAMPS
* With V1 and V2 near either rail both conveyors are cut off or floored and
* the loop holds that state. The high-side pair turns on only above
* VCMO + |VTP|, about 0.35 V beyond the window, and leaks 0.2 pA in it.
* The low-side pair turns on below VTOP - VTN, about 0.6 V under VCMO, and
* lifts both nodes above the 0.58 V where the X stages floor at ff_cold,
* against the sink of the conveyor that is still working.
XMclamp1 VSS VCMO V1 V1 sg13_hv_pmos w=20u l=1u ng=2 $ own well, sinks more than a conveyor can push
XMclamp2 VSS VCMO V2 V2 sg13_hv_pmos w=20u l=1u ng=2 $ equal to XMclamp1
XMclamp3 VDD VTOP V1 VSS sg13_hv_nmos w=40u l=1u ng=4 $ 0.45 mA at 0.6 V, ff_cold; 18 nA at the window bottom, tt
XMclamp4 VDD VTOP V2 VSS sg13_hv_nmos w=40u l=1u ng=4 $ equal to XMclamp3

* WIRE LOADS
XW1 V1 VSS cparasitic c=60f
XW2 V2 VSS cparasitic c=60f
XW3 OUT VSS cparasitic c=40f
XW4 INP VSS cparasitic c=40f
XW5 INN VSS cparasitic c=80f
XW6 VG1 VSS cparasitic c=40f
XW7 VG2 VSS cparasitic c=40f
XW8 VG1A VSS cparasitic c=40f
XW9 VG2A VSS cparasitic c=40f
XW10 VG1B VSS cparasitic c=40f
XW11 VG2B VSS cparasitic c=40f
XW12 VGM VSS cparasitic c=40f
.ends
