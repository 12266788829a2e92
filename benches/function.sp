function: tavdcc passes f0 and rejects 4.56 f0 after power-up and after a late reference
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* TWO STARTS
* Both filters start from zero, then their supply ramps in 10 us
* X1  code set at the pins only at 11 us
* X2  reference arriving only at 15 us

* SUPPLIES AND REFERENCES
Vramp vramp 0 dc {vdd} pwl(0 0 10u {vdd})
Iref1 vramp iref1 dc 50u pwl(0 0 10u 50u)
Iref2 vramp iref2 dc 50u pwl(0 0 15u 0 15.1u 50u)
Vmidr midr 0 dc {vdd/2} pwl(0 0 10u {vdd/2})

* MID CODE
Vc4 c4 0 dc {vdd} pwl(0 0 10u {vdd})
Vc4r c4r 0 dc {vdd} pwl(0 0 11u 0 11.005u {vdd})
Vlow low 0 0

* FILTERS
X1 vramp iref1 c4r low low low low inp1 inn1 out1 cm1 filter_bench
X2 vramp iref2 c4 low low low low inp2 inn2 out2 cm2 filter_bench

* LOADS
Vs1 out1 load1 0
XL1 load1 midr 0 rppd w=2u l=15.4u
Vs2 out2 load2 0
XL2 load2 midr 0 rppd w=2u l=15.4u

* TWO TONES AT EACH VCMO
* 0.1 V peak differential at f0 and at 4.56 f0, the same two sources for every filter
.csparam fin = {fin}
Vf0 tone_f0 0 sin(0 0.1 {fin})
Vf1 tones tone_f0 0 sin(0 0.1 {4.56*fin})
* The drivers read VCMO and draw no current from it
Ep1 inp1 0 value={v(cm1) + 0.5*v(tones)}
En1 inn1 0 value={v(cm1) - 0.5*v(tones)}
Ep2 inp2 0 value={v(cm2) + 0.5*v(tones)}
En2 inn2 0 value={v(cm2) - 0.5*v(tones)}

.control
save i(vs1) i(vs2)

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
wrdata function_tran.txt i(vs1) i(vs2)
.endc
