* The same core drawn: fingers apart, one finger with drain and source exchanged,
* the resistor in two segments, and an off dummy beside the pair
.subckt dccii_core P Y X1 X2 ZA ZB VG1 VG2 IX IB VDD VSS
X0 X1 xconveyor_f1 xconveyor_s1 VSS sg13_hv_nmos w=10u l=0.5u
X1 xconveyor_s1 xconveyor_f1 X1 VSS sg13_hv_nmos w=10u l=0.5u
X2 xconveyor_s1 xconveyor_g1 VSS VSS sg13_hv_nmos w=10u l=0.6u
X3 xconveyor_s1 xconveyor_g1 VSS VSS sg13_hv_nmos w=10u l=0.6u
X4 xconveyor_qa xconveyor_fold xconveyor_rza VDD sg13_hv_pmos w=10u l=1u
X5 xconveyor_rza xconveyor_fold xconveyor_qa VDD sg13_hv_pmos w=10u l=1u
X6 VDD net_12_5_3 VSS rppd w=4u l=15u b=0
X7 net_12_5_3 xconveyor_rza VSS rppd w=4u l=15u b=0
X8 xconveyor_g1 xconveyor_s1 cap_cmim w=16u l=16u
X9 X1 VG1 P VSS sg13_hv_nmos w=8.75u l=4u
X10 P VG2 X2 VSS sg13_hv_nmos w=8.75u l=4u
X11 X2 VG2 P VSS sg13_hv_nmos w=8.75u l=4u
X12 P VG1 X1 VSS sg13_hv_nmos w=8.75u l=4u
X13 P VSS P VSS sg13_hv_nmos w=8.75u l=4u
Cw0 X1 VSS 1.2e-15
.ends
