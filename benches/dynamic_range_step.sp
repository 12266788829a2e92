dynamic_range_step: tavdcc at one input amplitude at f0, mid code, for the steps and the bisection of the 1% point
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc
* The runner includes the amplitude and fin parameters

* SUPPLY, REFERENCE AND LOAD
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vmid mid 0 {vdd/2}
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

* MID CODE
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* BALANCED SOURCE AT VCMO
X1 vdd iref c4 c3 c2 c1 c0 inp inn out cm filter_bench
Ep inp sp cm 0 1
En inn sn cm 0 1
Vsp sp 0 dc 0 sin(0 {amplitude/2} {fin})
Vsn sn 0 dc 0 sin(0 {-amplitude/2} {fin})
.csparam fin = {fin}

.control
save i(vs)
* 9.5 periods to settle, then 8 periods and a little to spare
let step = 1/(fin*256)
let stop = 18/fin
let start = 9.5/fin
tran $&step $&stop $&start $&step
wrdata dr_tran_step.txt i(vs)
.endc
