.subckt cm_ref VGM VG2 VCMO VTOP IX_A IX_B IB VDD VSS

* BIAS INPUT
XMpin IB IB VDD VDD sg13_hv_pmos w=10u l=4u ng=5 $ five 2 uA units
XMptail tail IB VDD VDD sg13_hv_pmos w=4u l=4u ng=2 $ 4 uA tail
XMpshift shift IB VDD VDD sg13_hv_pmos w=8u l=4u ng=4 $ 8 uA level shift
XMpn nbias IB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 $ 2 uA sink mirror
XMpc cascode IB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 $ 2 uA cascode bias
XMnb nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMncb cascode cascode VSS VSS sg13_hv_nmos w=1u l=12u ng=1 $ sets sense vds near 0.35 V

* WINDOW TOP
* Two pair-sized followers at the replica current keep about 0.1 V of overdrive
XMtop1 VDD VG2 VTOP VSS sg13_hv_nmos w=17.5u l=4u ng=2 $ pair size
XMtop2 VDD VG2 VTOP VSS sg13_hv_nmos w=17.5u l=4u ng=2 $ pair size

* PEAK CURRENT REPLICA
* One eighth of a pair device with the half-window across its channel. Its gate
* sits at mid code's VG1 (the string's TAP16) at every code, so IX and the supply
* power do not rise with the code.
XMix VTOP VGM sense VSS sg13_hv_nmos w=2.1875u l=4u ng=1 $ pair width / 8

* HALF-WINDOW DIVIDER
* Equal rhigh units, 3 of 19 below the tap. The amplifier holds tap at VTOP, so
* the half-window is 3/16 of VDD - VTOP whatever the resistor corner
XRd1 d1 sense VSS rhigh w=0.5u l=60u b=0 $ rhigh unit
XRd2 d2 d1 VSS rhigh w=0.5u l=60u b=0
XRd3 tap d2 VSS rhigh w=0.5u l=60u b=0
XRu1 u1 tap VSS rhigh w=0.5u l=60u b=0
XRu2 u2 u1 VSS rhigh w=0.5u l=60u b=0
XRu3 u3 u2 VSS rhigh w=0.5u l=60u b=0
XRu4 u4 u3 VSS rhigh w=0.5u l=60u b=0
XRu5 u5 u4 VSS rhigh w=0.5u l=60u b=0
XRu6 u6 u5 VSS rhigh w=0.5u l=60u b=0
XRu7 u7 u6 VSS rhigh w=0.5u l=60u b=0
XRu8 u8 u7 VSS rhigh w=0.5u l=60u b=0
XRu9 u9 u8 VSS rhigh w=0.5u l=60u b=0
XRu10 u10 u9 VSS rhigh w=0.5u l=60u b=0
XRu11 u11 u10 VSS rhigh w=0.5u l=60u b=0
XRu12 u12 u11 VSS rhigh w=0.5u l=60u b=0
XRu13 u13 u12 VSS rhigh w=0.5u l=60u b=0
XRu14 u14 u13 VSS rhigh w=0.5u l=60u b=0
XRu15 u15 u14 VSS rhigh w=0.5u l=60u b=0
XRu16 VDD u15 VSS rhigh w=0.5u l=60u b=0

* SENSE AMPLIFIER
* PMOS pair, since tap and VTOP sit at 1.26 V at ss_cold
XMa1 mirror tap tail tail sg13_hv_pmos w=8u l=2u ng=2 $ matched pair
XMa2 gate VTOP tail tail sg13_hv_pmos w=8u l=2u ng=2 $ matched pair
XMa3 mirror mirror VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMa4 gate mirror VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XCc gate VSS cap_cmim w=26u l=26u $ 1 pF dominant pole

* SENSE STACK
XMs sensebot gate VSS VSS sg13_hv_nmos w=8u l=4u ng=4 $ 4 units
XMsc sense cascode sensebot VSS sg13_hv_nmos w=8u l=1u ng=4 $ 4 units

* IX OUTPUTS
* 2.75 and 2.25 times the sense current, which also carries the divider. Pair A's
* gates sit above the replica's, so its branch currents and its IX are larger.
XMoa outa gate VSS VSS sg13_hv_nmos w=22u l=4u ng=11 $ 11 units
XMoac IX_A cascode outa VSS sg13_hv_nmos w=22u l=1u ng=11 $ 11 units
XMob outb gate VSS VSS sg13_hv_nmos w=18u l=4u ng=9 $ 9 units
XMobc IX_B cascode outb VSS sg13_hv_nmos w=18u l=1u ng=9 $ 9 units

* VCMO FOLLOWER
* Matched diode and follower at equal current and equal source level
XMd shift shift sense VSS sg13_hv_nmos w=20u l=1u ng=2 $ matches XMout
XMout VDD shift VCMO VSS sg13_hv_nmos w=20u l=1u ng=2 $ wide, for low output resistance
XMsink1 sense nbias VSS VSS sg13_hv_nmos w=8u l=4u ng=4 $ returns the shift current
XMsink2 VCMO nbias VSS VSS sg13_hv_nmos w=8u l=4u ng=4 $ 8 uA follower

* WIRE LOADS
XW1 VCMO VSS cparasitic c=20f
XW2 gate VSS cparasitic c=20f
.ends
