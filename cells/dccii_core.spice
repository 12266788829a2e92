.include dccii.spice
.include ohmic_pair.spice

.subckt dccii_core P Y X1 X2 ZA ZB VG1 VG2 IX IB VDD VSS
XCONVEYOR Y X1 X2 ZA ZB IX IB VDD VSS dccii
XPAIR P X1 X2 VG1 VG2 VSS ohmic_pair
.ends
