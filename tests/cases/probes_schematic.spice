* Small core for the probe tests: a conveyor part and a pair, as the schematic has them
.subckt dccii Y X1 X2 ZA ZB IX IB VDD VSS
XMsense1 X1 F1 S1 VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMinput1 S1 G1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XMpza QA FOLD RZA VDD sg13_hv_pmos w=20u l=1u ng=2
XRza VDD RZA VSS rppd w=4u l=30u b=0
XCgate1 G1 S1 cap_cmim w=16u l=16u
XW1 X1 VSS cparasitic c=20f
.ends
.subckt ohmic_pair P X1 X2 VG1 VG2 VSS
XM1 X1 VG1 P VSS sg13_hv_nmos w=17.5u l=4u ng=2
XM2 X2 VG2 P VSS sg13_hv_nmos w=17.5u l=4u ng=2
.ends
.subckt dccii_core P Y X1 X2 ZA ZB VG1 VG2 IX IB VDD VSS
XCONVEYOR Y X1 X2 ZA ZB IX IB VDD VSS dccii
XPAIR P X1 X2 VG1 VG2 VSS ohmic_pair
.ends
