code_ac: AC of tavdcc at the code of code.inc, from the settled state, for the code sweep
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
Vc4 c4 0 {vdd*bit4}
Vc3 c3 0 {vdd*bit3}
Vc2 c2 0 {vdd*bit2}
Vc1 c1 0 {vdd*bit1}
Vc0 c0 0 {vdd*bit0}

* BALANCED SOURCE AT VCMO
X1 vdd iref c4 c3 c2 c1 c0 inp inn out cm filter_bench
Ep inp sp cm 0 1
En inn sn cm 0 1
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

.control
save i(vs)
ac dec 200 50k 50meg
wrdata code_ac.txt i(vs)
.endc
