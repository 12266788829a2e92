power: supply current of tavdcc after a ramp from zero, mid code, no signal
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* RAMPS FROM ZERO
* The reference current is drawn from the same supply, so it counts
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iref vdd iref dc 50u pwl(0 0 10u 50u)
Vc4 c4 0 dc {vdd} pwl(0 0 10u {vdd})
Vlow low 0 0
Vmid mid 0 dc {vdd/2} pwl(0 0 10u {vdd/2})

* FILTER AT REST
X1 vdd iref c4 low low low low inp inn out cm filter_bench
Ep inp 0 cm 0 1
En inn 0 cm 0 1
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

.control
save i(vdd) v(vdd) i(vs) v(cm) v(x1.x1.v1) v(x1.x1.v2)
* From all nodes at zero, so no operating point is solved. Steps of 20 ns turned
* to NaN near 1.4 V of supply at some codes, as in the start-up ramp.
tran 10n 40u 0 10n uic
meas tran supply avg i(vdd) from=30u to=40u
meas tran level avg v(vdd) from=30u to=40u
meas tran offset avg i(vs) from=30u to=40u
meas tran common avg v(cm) from=30u to=40u
meas tran node1 avg v(x1.x1.v1) from=30u to=40u
meas tran node2 avg v(x1.x1.v2) from=30u to=40u
let power = -supply*level*1e3
let idd = -supply*1e3
let offset_ua = offset*1e6
let v1_offset_mv = (node1 - common)*1e3
let v2_offset_mv = (node2 - common)*1e3
echo "power_mw = $&power"
echo "idd_ma = $&idd"
echo "out_offset_ua = $&offset_ua"
echo "vcmo_v = $&common"
echo "v1_offset_mv = $&v1_offset_mv"
echo "v2_offset_mv = $&v2_offset_mv"
.endc
