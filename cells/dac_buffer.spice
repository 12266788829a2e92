.subckt dac_buffer INP INN OUT IB VDD VSS

* BIAS
XMbias IB IB VDD VDD sg13_hv_pmos w=8u l=4u ng=1             $ 10 uA in, pin at VDD - 1.3 V
XMcopy NBIAS IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1           $ half copy, 5 uA
XMndiode NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1      $ 5 uA diode
XWbias NBIAS VSS cparasitic c=20f

* INPUT PAIR
XMtail TAIL NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1         $ 10 uA tail
XMinp FIRST INP TAIL VSS sg13_hv_nmos w=24u l=4u ng=2         $ 96 um2 for offset, 1.0 mV sigma pair
XMinn MIRROR INN TAIL VSS sg13_hv_nmos w=24u l=4u ng=2        $ matched to XMinp

* MIRROR
* Low overdrive keeps the input pair saturated with the inputs 0.1 V below VDD
XMdiode MIRROR MIRROR VDD VDD sg13_hv_pmos w=24u l=2u ng=2    $ W/L 12 at 5 uA, 0.55 mV sigma referred
XMload FIRST MIRROR VDD VDD sg13_hv_pmos w=24u l=2u ng=2      $ matched to XMdiode

* OUTPUT STAGE
XMout OUT FIRST VDD VDD sg13_hv_pmos w=72u l=2u ng=8          $ three times the mirror, 15 uA
XMsink OUT NBIAS VSS VSS sg13_hv_nmos w=6u l=4u ng=1          $ 15 uA sink

* COMPENSATION
XRzero FIRST ZERO VSS rppd w=1u l=50u b=0                     $ about 13 kohm, left-half-plane zero near the UGF
XCmiller ZERO OUT cap_cmim w=45u l=45u                        $ 3 pF, UGF about 2 MHz
.ends
