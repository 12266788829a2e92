function_forced: tavdcc passes f0 and rejects 4.56 f0 after V1 and V2 are let go from VDD
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* START
* The supply is up and the filter settled, but for V1 and V2, which the
* operating point holds at VDD and the transient lets go at time zero.
* The start from VSS runs in function_forced_vss beside it, one filter a run.
.ic v(x1.x1.v1)={vdd} v(x1.x1.v2)={vdd}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vmid mid 0 {vdd/2}

* MID CODE
Vc4 c4 0 {vdd}
Vlow low 0 0

* FILTER
X1 vdd iref c4 low low low low inp inn out cm filter_bench

* LOAD
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

* TWO TONES AT VCMO
* 0.1 V peak differential at f0 and at 4.56 f0, the same two sources in every start
.csparam fin = {fin}
Vf0 tone_f0 0 sin(0 0.1 {fin})
Vf1 tones tone_f0 0 sin(0 0.1 {4.56*fin})
* The drivers read VCMO and draw no current from it
Ep inp 0 value={v(cm) + 0.5*v(tones)}
En inn 0 value={v(cm) - 0.5*v(tones)}

.control
save i(vs)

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
wrdata function_forced.txt i(vs)
.endc
