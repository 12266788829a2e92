function_f0: centre frequency and peak transconductance of tavdcc at mid code, for function
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* SUPPLY, REFERENCE AND LOAD
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vmid mid 0 {vdd/2}
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

* MID CODE
Vc4 c4 0 {vdd}
Vlow low 0 0

* BALANCED SOURCE AT VCMO
X1 vdd iref c4 low low low low inp inn out cm filter_bench
Ep inp sp cm 0 1
En inn sn cm 0 1
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

.control
save i(vs)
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
* Whole kilohertz, so that the frequency written out is exactly the one simulated
let fin = 1e3*floor(real(frequency[peak])/1e3 + 0.5)
set fin_text = "$&fin"
set top_text = "$&top"
echo "$fin_text" > function_fin.txt
echo "$top_text" > function_ac_peak.txt
.endc
