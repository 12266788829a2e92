model_noise: output noise of tavdcc at mid code from the settled state, for the model bench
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
* The default sparse solver, since KLU breaks .noise, as in dynamic_range
* Every device's spectrum, so the load's own noise can be left out
noise v(sense) vsp dec 20 100k 10meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata model_noise.txt all
unset wr_vecnames
unset wr_singlescale
setplot noise2
echo "$&onoise_total" > model_noise_total.txt
.endc
