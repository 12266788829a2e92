tuning: AC of tavdcc at one code, from the settled state at that code
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* SUPPLY, REFERENCE AND LOAD
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vmid mid 0 {vdd/2}
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

* CODE PINS
* Mid code; the runner moves these pins to each code, which starts from its own ramp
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
save i(vs)
ac dec 200 10k 100meg
wrdata tuning.txt i(vs)
.endc
