function_forced: tavdcc passes f0 and rejects 4.56 f0 after V1 and V2 are let go from VDD
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* START
* The filter starts from its settled state. Bench switches from V1 and V2 to VDD close
* 10 ns later, hold both nodes at the rail for 3 us and open, so the filter is let go
* from VDD at 3 us. Its operating point is the settled one, so no forced state is solved.
* The start from VSS runs in function_forced_vss beside it, one filter a run.
Vhold hold 0 pwl(0 0 10n 1 3u 1 3.01u 0)
S1 x1.x1.v1 vdd hold 0 force
S2 x1.x1.v2 vdd hold 0 force
.model force sw vt=0.5 vh=0.1 ron=100 roff=1e12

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
save i(vs) v(x1.x1.v1) v(x1.x1.v2)

* CENTRE FREQUENCY
* fin comes from function_f0, which solves the settled operating point
let high = 4.56*fin
* TRANSIENT
* From the settled operating point; 20 us to settle after the switches open,
* then 25 periods of f0 with a little to spare
let step = 1/(high*32)
let stop = 23u + 25/fin
* Kept from zero, for the held voltages below
tran $&step $&stop 0 $&step
wrdata function_forced.txt i(vs)
* V1 and V2 just before the switches open
meas tran v1_held_vdd_v find v(x1.x1.v1) at=2.9u
meas tran v2_held_vdd_v find v(x1.x1.v2) at=2.9u
.endc
