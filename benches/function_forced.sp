function_forced: tavdcc passes f0 and rejects 4.56 f0 after V1 and V2 are let go from a rail
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* TWO STARTS
* The supply is up and both filters settled, but for V1 and V2, which the
* operating point holds at a rail and the transient lets go at time zero
* X1  V1 and V2 at VDD
* X2  V1 and V2 at VSS
.ic v(x1.x1.v1)={vdd} v(x1.x1.v2)={vdd} v(x2.x1.v1)=0 v(x2.x1.v2)=0

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Iref1 vdd iref1 50u
Iref2 vdd iref2 50u
Vmid mid 0 {vdd/2}

* MID CODE
Vc4 c4 0 {vdd}
Vlow low 0 0

* FILTERS
X1 vdd iref1 c4 low low low low inp1 inn1 out1 cm1 filter_bench
X2 vdd iref2 c4 low low low low inp2 inn2 out2 cm2 filter_bench

* LOADS
Vs1 out1 load1 0
XL1 load1 mid 0 rppd w=2u l=15.4u
Vs2 out2 load2 0
XL2 load2 mid 0 rppd w=2u l=15.4u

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
* From the operating point with V1 and V2 held
* 30 us to settle, then 25 periods of f0 with a little to spare
let step = 1/(high*32)
let stop = 30u + 25/fin
let start = 29u
tran $&step $&stop $&start $&step
wrdata function_forced.txt i(vs1) i(vs2)
.endc
