conveyor_hd: one dccii_core at the filter's own fundamentals, second harmonic at each Z pin in both orientations
* The drive include sets f0, the gate, bias and hold levels and each source's amplitude and phase.
* The core's two parts are placed apart with 0 V sense sources between the pair and X1, X2, because
* the kit's MOS model gives the channel current only by magnitude.

* SUPPLY
Vdd vdd 0 {vdd}

* GATES
* Each pair at its own levels from the thd run
Vg1_a g1_a_source 0 {vg1_a}
Rg1_a g1_a_source g1_a 1k
Vg2_a g2_a_source 0 {vg2_a}
Rg2_a g2_a_source g2_a 1k
Vg1_b g1_b_source 0 {vg1_b}
Rg1_b g1_b_source g1_b 1k
Vg2_b g2_b_source 0 {vg2_b}
Rg2_b g2_b_source g2_b 1k

* BIAS PINS
* Each conveyor sinks its own IX and IB, at the currents that cm_ref and the bias tree gave in the thd run
Iix_a ix_a 0 {ix_a}
Rix_a ix_a 0 10meg
Iib_a ib_a 0 {ib_a}
Rib_a ib_a 0 10meg
Iix_b ix_b 0 {ix_b}
Rix_b ix_b 0 10meg
Iib_b ib_b 0 {ib_b}
Rib_b ib_b 0 10meg

* CONVEYOR A
* P from the source through 25 ohm, Y at V2, ZA held at V1 and ZB at V2
Vp_a p_a_source 0 dc {p_a_dc} sin({p_a_dc} {p_a_amp} {f0} 0 0 {p_a_phase})
Rp_a p_a_source p_a 25
Vy_a y_a_source 0 dc {y_a_dc} ac 1 sin({y_a_dc} {y_a_amp} {f0} 0 0 {y_a_phase})
Ry_a y_a_source y_a 100
Vsense_za_a za_a za_a_hold 0
Vza_a za_a_hold 0 {za_a_dc}
Vsense_zb_a zb_a zb_a_hold 0
Vzb_a zb_a_hold 0 {zb_a_dc}
XA_conveyor y_a xa1 xa2 za_a zb_a ix_a ib_a vdd 0 dccii
Vx1_a xa1_pair xa1 0
Vx2_a xa2_pair xa2 0
XA_pair p_a xa1_pair xa2_pair g1_a g2_a 0 ohmic_pair

* CONVEYOR B
* Gates crossed, P from the other source pin, Y at V1, ZA held at V2 and ZB at OUT
Vp_b p_b_source 0 dc {p_b_dc} sin({p_b_dc} {p_b_amp} {f0} 0 0 {p_b_phase})
Rp_b p_b_source p_b 25
Vy_b y_b_source 0 dc {y_b_dc} ac 1 sin({y_b_dc} {y_b_amp} {f0} 0 0 {y_b_phase})
Ry_b y_b_source y_b 100
Vsense_za_b za_b za_b_hold 0
Vza_b za_b_hold 0 {za_b_dc}
Vsense_zb_b zb_b zb_b_hold 0
Vzb_b zb_b_hold 0 {zb_b_dc}
XB_conveyor y_b xb1 xb2 za_b zb_b ix_b ib_b vdd 0 dccii
Vx1_b xb1_pair xb1 0
Vx2_b xb2_pair xb2 0
XB_pair p_b xb1_pair xb2_pair g2_b g1_b 0 ohmic_pair

* PAIRS WITH IDEAL X
* The same pairs with both channels forced to Y, for the pair's own residual
Vp_ia p_ia_source 0 dc {p_a_dc} sin({p_a_dc} {p_a_amp} {f0} 0 0 {p_a_phase})
Rp_ia p_ia_source p_ia 25
Ex1_ia x1_ia 0 y_a_source 0 1
Ex2_ia x2_ia 0 y_a_source 0 1
Vx1_ia x1_ia_pair x1_ia 0
Vx2_ia x2_ia_pair x2_ia 0
XPA p_ia x1_ia_pair x2_ia_pair g1_a g2_a 0 ohmic_pair
Vp_ib p_ib_source 0 dc {p_b_dc} sin({p_b_dc} {p_b_amp} {f0} 0 0 {p_b_phase})
Rp_ib p_ib_source p_ib 25
Ex1_ib x1_ib 0 y_b_source 0 1
Ex2_ib x2_ib 0 y_b_source 0 1
Vx1_ib x1_ib_pair x1_ib 0
Vx2_ib x2_ib_pair x2_ib 0
XPB p_ib x1_ib_pair x2_ib_pair g2_b g1_b 0 ohmic_pair

* INTEGRATOR UNIT
* One of the four cap_cmim units of C1 and of C2, for the loop model's admittance
Vunit unit 0 dc 0 ac 1
XCunit unit 0 cap_cmim w=48.15u l=48.15u

.control
save i(vsense_za_a) i(vsense_zb_a) i(vsense_za_b) i(vsense_zb_b) i(vunit)
save i(vx1_a) i(vx2_a) i(vx1_b) i(vx2_b) i(vx1_ia) i(vx2_ia) i(vx1_ib) i(vx2_ib)
set wr_singlescale
set wr_vecnames

* The drive frequency comes from a source, since .param values do not reach this block
op
let drive = @vp_a[sin]
let f0 = drive[2]
let second = 2*f0
let step = 1/(f0*256)
let stop = 18/f0
let start = 9.5/f0
set second_text = "$&second"
set step_text = "$&step"
set stop_text = "$&stop"
set start_text = "$&start"

* LINEAR TRANSFERS AT 2 F0
* From each Y to each Z pin around the operating point, and the unit's admittance
ac lin 1 $second_text $second_text
wrdata conveyor_hd_ac.txt i(vsense_za_a) i(vsense_zb_a) i(vsense_za_b) i(vsense_zb_b) i(vunit)

* TRANSIENT
* 10 periods to settle from the operating point, then the 8 that are kept
tran $step_text $stop_text $start_text $step_text
* Pair currents into X1 less those into X2
let pair_a = i(vx1_a) - i(vx2_a)
let pair_b = i(vx1_b) - i(vx2_b)
let ideal_a = i(vx1_ia) - i(vx2_ia)
let ideal_b = i(vx1_ib) - i(vx2_ib)
wrdata conveyor_hd_tran.txt i(vsense_za_a) i(vsense_zb_a) i(vsense_za_b) i(vsense_zb_b) pair_a pair_b ideal_a ideal_b
.endc
.end
