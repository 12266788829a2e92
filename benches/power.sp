power: supply current of tavdcc after settling, mid code, no signal
.include ../cells/tavdcc.spice
.include filter_bench.inc

* SUPPLY AND LOAD
* The reference current is drawn from the same supply, so it counts
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

X1 vdd vdd inp inn out cm filter_bench code=16
Ep inp 0 cm 0 1
En inn 0 cm 0 1

.control
save i(vdd) v(vdd) i(vs) v(cm)
tran 10n 20u 0 10n
meas tran supply avg i(vdd) from=15u to=20u
meas tran level avg v(vdd) from=15u to=20u
meas tran offset avg i(vs) from=15u to=20u
meas tran common avg v(cm) from=15u to=20u
let power = -supply*level*1e3
let offset_ua = offset*1e6
echo "power_mw = $&power"
echo "idd_ma = $&supply"
echo "out_offset_ua = $&offset_ua"
echo "vcmo_v = $&common"
.endc
