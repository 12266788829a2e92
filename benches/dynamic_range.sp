dynamic_range: output noise of tavdcc and the amplitude of 1% THD, mid code
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* SUPPLY, REFERENCE AND LOAD
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vmid mid 0 {vdd/2}
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u
* Noiseless copy of the output current for .noise, which needs a voltage
Hs sense 0 Vs 1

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
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

.control
* The default sparse solver, since KLU breaks .noise
* Every device's spectrum, so the load's own noise can be left out and the rest grouped
noise v(sense) vsp dec 20 100k 10meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata dr_noise.txt all
unset wr_vecnames
unset wr_singlescale
setplot noise2
echo "$&onoise_total" > dr_noise_total.txt
* Saves narrow after .noise, which needs them all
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
let fin = 1e3*floor(real(frequency[peak])/1e3 + 0.5)
set fin_text = "$&fin"
echo "$fin_text" > dr_fin.txt
* The input steps run one by one from the settled state (dynamic_range_step)
.endc
