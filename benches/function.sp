function: tavdcc passes f0 and rejects 4.56 f0 after power-up with its code set late
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* START
* From zero, the supply ramps in 10 us and the code is set at the pins only at 11 us.
* The late reference runs in function_late beside it: one filter a run, since two
* filters in one run share every step that either one's wake-up needs.

* SUPPLIES AND REFERENCES
Vramp vramp 0 dc {vdd} pwl(0 0 10u {vdd})
Iref1 vramp iref1 dc 50u pwl(0 0 10u 50u)
Vmidr midr 0 dc {vdd/2} pwl(0 0 10u {vdd/2})

* MID CODE
Vc4r c4r 0 dc {vdd} pwl(0 0 11u 0 11.005u {vdd})
Vlow low 0 0

* FILTER
X1 vramp iref1 c4r low low low low inp1 inn1 out1 cm1 filter_bench

* LOAD
Vs1 out1 load1 0
XL1 load1 midr 0 rppd w=2u l=15.4u

* TWO TONES AT VCMO
* 0.1 V peak differential at f0 and at 4.56 f0, the same two sources in every start
.csparam fin = {fin}
Vf0 tone_f0 0 sin(0 0.1 {fin})
Vf1 tones tone_f0 0 sin(0 0.1 {4.56*fin})
* The drivers read VCMO and draw no current from it
Ep1 inp1 0 value={v(cm1) + 0.5*v(tones)}
En1 inn1 0 value={v(cm1) - 0.5*v(tones)}

.control
save i(vs1)

* CENTRE FREQUENCY
* fin comes from function_f0, which solves the settled operating point
let high = 4.56*fin
* TRANSIENT
* From all nodes at zero
* 30 us to settle, then 25 periods of f0 with a little to spare
let step = 1/(high*32)
let stop = 30u + 25/fin
let start = 29u
tran $&step $&stop $&start $&step uic
wrdata function_tran.txt i(vs1)
.endc
