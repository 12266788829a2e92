power: supply power of tavdcc after a ramp from zero at codes 0, 16 and 31, no signal
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* CODE
* The code pins are static levels from VDD, one bit of the parameter code each
.param code = 16
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* RAMPS FROM ZERO
* The reference current is drawn from the same supply, so it counts
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iref vdd iref dc 50u pwl(0 0 10u 50u)
Vc4 c4 0 dc {vdd*bit4} pwl(0 0 10u {vdd*bit4})
Vc3 c3 0 dc {vdd*bit3} pwl(0 0 10u {vdd*bit3})
Vc2 c2 0 dc {vdd*bit2} pwl(0 0 10u {vdd*bit2})
Vc1 c1 0 dc {vdd*bit1} pwl(0 0 10u {vdd*bit1})
Vc0 c0 0 dc {vdd*bit0} pwl(0 0 10u {vdd*bit0})
Vmid mid 0 dc {vdd/2} pwl(0 0 10u {vdd/2})

* FILTER AT REST
X1 vdd iref c4 c3 c2 c1 c0 inp inn out cm filter_bench
Ep inp 0 cm 0 1
En inn 0 cm 0 1
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

.control
save i(vdd) v(vdd) i(vs) v(cm) v(x1.x1.v1) v(x1.x1.v2)
* The bottom, middle and top codes, each from its own ramp. The largest power is the figure.
let largest = 0
foreach code 0 16 31
  alterparam code = $code
  reset
  * From all nodes at zero, so no operating point is solved. Steps of 20 ns turned
  * to NaN near 1.4 V of supply at some codes, as in the start-up ramp.
  tran 10n 40u 0 10n uic
  meas tran supply avg i(vdd) from=30u to=40u
  meas tran level avg v(vdd) from=30u to=40u
  meas tran offset avg i(vs) from=30u to=40u
  meas tran common avg v(cm) from=30u to=40u
  let power = -supply*level*1e3
  let offset_ua = offset*1e6
  echo "power_code{$code}_mw = $&power"
  echo "out_offset_code{$code}_ua = $&offset_ua"
  echo "vcmo_code{$code}_v = $&common"
  if power > largest
    let largest = power
  end
end
echo "power_mw = $&largest"
.endc
