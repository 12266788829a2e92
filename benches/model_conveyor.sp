model_conveyor: both dccii_core conveyors at mid code, gains and X impedance of each X path, Z and Y loads, Z noise
* The runner includes model_conveyor.inc: vcmo from cm_ref, each conveyor's IX from cm_ref and each
* pair's gate levels at mid code from tune_dac. Only the core's ports are named here.

* SUPPLY
Vdd vdd 0 {vdd}

* GATES AT MID CODE
* Straight from sources, so they carry no noise. B takes its gates crossed, as in the filter
Vg1_a g1_a 0 {vg1_a}
Vg2_a g2_a 0 {vg2_a}
Vg1_b g1_b 0 {vg1_b}
Vg2_b g2_b 0 {vg2_b}

* BIAS PINS
* Each IX from cm_ref and the bias tree's 20 uA IB, sunk as in the filter
Iix_a ix_a 0 {ix_a}
Rix_a ix_a 0 10meg
Iib_a ib_a 0 20u
Rib_a ib_a 0 10meg
Iix_b ix_b 0 {ix_b}
Rix_b ix_b 0 10meg
Iib_b ib_b 0 20u
Rib_b ib_b 0 10meg

* P THROUGH THE SOURCE IMPEDANCE, Y AT VCMO
Vp_a p_a_source 0 dc {vcmo} ac 0
Rp_a p_a_source p_a 25
Vp_b p_b_source 0 dc {vcmo} ac 0
Rp_b p_b_source p_b 25
Vy_a y_a 0 dc {vcmo} ac 0
Vy_b y_b 0 dc {vcmo} ac 0

* Z OUTPUTS AT THEIR OPERATING VOLTAGES
* A drives V1 and V2, B drives V2 and OUT, which the load holds near VDD/2.
* Each sense source reads the current leaving its Z pin.
Vsense_za_a za_a za_a_hold 0
Vza_a za_a_hold 0 dc {vcmo} ac 0
Vsense_zb_a zb_a zb_a_hold 0
Vzb_a zb_a_hold 0 dc {vcmo} ac 0
Vsense_za_b za_b za_b_hold 0
Vza_b za_b_hold 0 dc {vcmo} ac 0
Vsense_zb_b zb_b zb_b_hold 0
Vzb_b zb_b_hold 0 dc {vdd/2} ac 0
* Noiseless copies of the Z currents for .noise, which needs a voltage
Hza_a nza_a 0 Vsense_za_a 1
Hzb_a nzb_a 0 Vsense_zb_a 1
Hza_b nza_b 0 Vsense_za_b 1
Hzb_b nzb_b 0 Vsense_zb_b 1

* TEST CURRENTS
* Into X1 and out of X2, stepped by the control block
Iin1_a 0 x1_a dc 0 ac 0
Iin2_a x2_a 0 dc 0 ac 0
Iin1_b 0 x1_b dc 0 ac 0
Iin2_b x2_b 0 dc 0 ac 0

* CONVEYORS
XA p_a y_a x1_a x2_a za_a zb_a g1_a g2_a ix_a ib_a vdd 0 dccii_core
XB p_b y_b x1_b x2_b za_b zb_b g2_b g1_b ix_b ib_b vdd 0 dccii_core

.control
* Every file holds A's columns and then B's

* OPERATING POINT
* X1 and X2 less Y, which the reader checks
op
let x1_a = v(x1_a) - v(y_a)
let x2_a = v(x2_a) - v(y_a)
let x1_b = v(x1_b) - v(y_b)
let x2_b = v(x2_b) - v(y_b)
echo "$&x1_a $&x2_a $&x1_b $&x2_b" > model_conveyor_op.txt

* Z ADMITTANCE
* 1 V on each Z pin in turn; the current into the pin is minus the sense current
alter Vza_a ac = 1
alter Vza_b ac = 1
ac dec 10 100k 1meg
wrdata model_conveyor_yza.txt i(vsense_za_a) i(vsense_za_b)
alter Vza_a ac = 0
alter Vza_b ac = 0
alter Vzb_a ac = 1
alter Vzb_b ac = 1
ac dec 10 100k 1meg
wrdata model_conveyor_yzb.txt i(vsense_zb_a) i(vsense_zb_b)
alter Vzb_a ac = 0
alter Vzb_b ac = 0

* Y ADMITTANCE
* 1 V on Y; Y of A sits on V2 and Y of B on V1. The current into Y is minus the source's
alter Vy_a ac = 1
alter Vy_b ac = 1
ac dec 10 100k 1meg
wrdata model_conveyor_yy.txt i(vy_a) i(vy_b)
alter Vy_a ac = 0
alter Vy_b ac = 0

* Z NOISE
* Every device's spectrum, so that the pair's own channel noise can be told apart.
* All plots go before each run, so that its spectra are always the plot noise1
set wr_vecnames
set wr_singlescale
destroy all
noise v(nza_a) vp_a dec 10 100k 10meg 1
setplot noise1
wrdata model_noise_za_a.txt all
destroy all
noise v(nzb_a) vp_a dec 10 100k 10meg 1
setplot noise1
wrdata model_noise_zb_a.txt all
destroy all
noise v(nza_b) vp_b dec 10 100k 10meg 1
setplot noise1
wrdata model_noise_za_b.txt all
destroy all
noise v(nzb_b) vp_b dec 10 100k 10meg 1
setplot noise1
wrdata model_noise_zb_b.txt all

* EACH X PATH WITH THE PAIRS OFF
* The model holds each pair device apart, so each conveyor is taken without
* its pair: gates at 0 V (P and X sit at VCMO, so the pair carries no current
* and the X bias stays). Current leaving ZA and ZB and the X voltage, per
* 1 A into X1 alone, then per 1 A drawn out of X2 alone
unset wr_vecnames
unset wr_singlescale
alter Vg1_a dc = 0
alter Vg2_a dc = 0
alter Vg1_b dc = 0
alter Vg2_b dc = 0
alter Iin1_a ac = 1
alter Iin1_b ac = 1
ac dec 20 100k 20meg
wrdata model_conveyor_x1.txt i(vsense_za_a) i(vsense_zb_a) i(vsense_za_b) i(vsense_zb_b) v(x1_a) v(x1_b)
alter Iin1_a ac = 0
alter Iin1_b ac = 0
alter Iin2_a ac = 1
alter Iin2_b ac = 1
ac dec 20 100k 20meg
wrdata model_conveyor_x2.txt i(vsense_za_a) i(vsense_zb_a) i(vsense_za_b) i(vsense_zb_b) v(x2_a) v(x2_b)
.endc
.end
