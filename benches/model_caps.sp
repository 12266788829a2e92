model_caps: C1 and C2 at the corner, their four cap_cmim units, wire loads and start-up clamps, for the behavioural model
* The runner includes model_caps.inc: vcmo and vtop from cm_ref. Each part sits on its own driven
* node at VCMO, as V1 and V2 do, and C = Im(Y)/omega at 1 MHz.

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcmo vcmo 0 {vcmo}
Vtop vtop 0 {vtop}
* INN, the bottom plates, held at VCMO by the driver
Vinn inn 0 {vcmo}

* DRIVES
* 1 V of AC on each part's node; the current into the part is minus the source's
Vu1 u1 0 dc {vcmo} ac 1
Vw1 w1 0 dc {vcmo} ac 1
Vk1 k1 0 dc {vcmo} ac 1
Vu2 u2 0 dc {vcmo} ac 1
Vw2 w2 0 dc {vcmo} ac 1
Vk2 k2 0 dc {vcmo} ac 1

* C1 PARTS, AS IN TAVDCC
XC1a u1 inn cap_cmim w=48.15u l=48.15u
XC1b u1 inn cap_cmim w=48.15u l=48.15u
XC1c u1 inn cap_cmim w=48.15u l=48.15u
XC1d u1 inn cap_cmim w=48.15u l=48.15u
XW1 w1 0 cparasitic c=60f
XMclamp1 0 vcmo k1 k1 sg13_hv_pmos w=20u l=1u ng=2
XMclamp3 vdd vtop k1 0 sg13_hv_nmos w=40u l=1u ng=4

* C2 PARTS, AS IN TAVDCC
XC2a u2 inn cap_cmim w=48.15u l=48.15u
XC2b u2 inn cap_cmim w=48.15u l=48.15u
XC2c u2 inn cap_cmim w=48.15u l=48.15u
XC2d u2 inn cap_cmim w=48.15u l=48.15u
XW2 w2 0 cparasitic c=60f
XMclamp2 0 vcmo k2 k2 sg13_hv_pmos w=20u l=1u ng=2
XMclamp4 vdd vtop k2 0 sg13_hv_nmos w=40u l=1u ng=4

.control
* Columns: units, wire load and clamps of C1, then of C2
ac lin 1 1meg 1meg
wrdata model_caps.txt i(vu1) i(vw1) i(vk1) i(vu2) i(vw2) i(vk2)
.endc
.end
