function: tavdcc from a supply ramp, code set at its pins, tones at f0 and 4.56 f0
.include ../cells/tavdcc.spice
.include filter_bench.inc

* SUPPLY RAMP AND CODE EDGES
* The operating point and the AC run see the DC values, the transient the ramp
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vhigh high 0 dc {vdd} pwl(0 0 11u 0 11.005u {vdd})
Vmid mid 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

* TWO TONES AT VCMO
X1 vdd high inp inn out cm filter_bench code=16
Ep inp sp cm 0 1
En inn sn cm 0 1
Vsp sp tone 0 ac 0.5 sin(0 0.05 1meg)
Vsn sn tonen 0 ac 0.5 180 sin(0 -0.05 1meg)
Vtp tone 0 0 sin(0 0.05 4.56meg)
Vtn tonen 0 0 sin(0 -0.05 4.56meg)

.control
save i(vs) v(cm)
ac dec 400 200k 20meg
let gain = mag(i(vs))
let top = vecmax(gain)
let k = 0
let peak = -1
while k < length(gain)
  if gain[k] = top
    let peak = k
  end
  let k = k + 1
end
let fin = 1e3*floor(real(frequency[peak])/1e3 + 0.5)
let high = 4.56*fin
set fin_text = "$&fin"
set top_text = "$&top"
let step = 1/(high*32)
let stop = 20u + 25/fin
alter @vsp[sin] = [ 0 0.05 $&fin ]
alter @vsn[sin] = [ 0 -0.05 $&fin ]
alter @vtp[sin] = [ 0 0.05 $&high ]
alter @vtn[sin] = [ 0 -0.05 $&high ]
tran $&step $&stop 0 $&step
wrdata function_tran.txt i(vs)
echo "$fin_text" > function_fin.txt
echo "$top_text" > function_ac_peak.txt
.endc
