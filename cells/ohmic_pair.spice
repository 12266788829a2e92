.subckt ohmic_pair P X1 X2 VG1 VG2 VSS

* TRIODE PAIR
XM1 X1 VG1 P VSS sg13_hv_nmos w=17.5u l=4u ng=2 $ K about 600 uA/V2 at tt, tuning table
XM2 X2 VG2 P VSS sg13_hv_nmos w=17.5u l=4u ng=2 $ equal to XM1, own mismatch draw
.ends
