function_late: tavdcc passes f0 and rejects 4.56 f0 when its reference arrives after the supply
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* START
* From zero, the supply ramps in 10 us and the reference arrives only at 15 us

* SUPPLIES AND REFERENCES
Vramp vramp 0 dc {vdd} pwl(0 0 10u {vdd})
Iref2 vramp iref2 dc 50u pwl(0 0 15u 0 15.1u 50u)
Vmidr midr 0 dc {vdd/2} pwl(0 0 10u {vdd/2})

* MID CODE
Vc4 c4 0 dc {vdd} pwl(0 0 10u {vdd})
Vlow low 0 0

* FILTER
X2 vramp iref2 c4 low low low low inp2 inn2 out2 cm2 filter_bench

* LOAD
Vs2 out2 load2 0
XL2 load2 midr 0 rppd w=2u l=15.4u

* TWO TONES AT VCMO
* 0.1 V peak differential at f0 and at 4.56 f0, the same two sources in every start
.csparam fin = {fin}
Vf0 tone_f0 0 sin(0 0.1 {fin})
Vf1 tones tone_f0 0 sin(0 0.1 {4.56*fin})
* The drivers read VCMO and draw no current from it
Ep2 inp2 0 value={v(cm2) + 0.5*v(tones)}
En2 inn2 0 value={v(cm2) - 0.5*v(tones)}

.control
save i(vs2)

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
wrdata function_late.txt i(vs2)
.endc
