tuning: AC of tavdcc at codes 16, 31 and 0, from the settled state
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
* Each pin follows the logic level by a gain of 1 or 0
Vhigh high 0 {vdd}
Ec4 c4 0 high 0 1
Ec3 c3 0 high 0 0
Ec2 c2 0 high 0 0
Ec1 c1 0 high 0 0
Ec0 c0 0 high 0 0

* BALANCED SOURCE AT VCMO
X1 vdd iref c4 c3 c2 c1 c0 inp inn out cm filter_bench
Ep inp sp cm 0 1
En inn sn cm 0 1
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

.control
save i(vs) v(cm) v(x1.x1.v1) v(x1.x1.v2)

* MID CODE
ac dec 200 10k 100meg
wrdata tuning_16.txt i(vs)

* CODE 31
alter ec3 gain = 1
alter ec2 gain = 1
alter ec1 gain = 1
alter ec0 gain = 1
ac dec 200 10k 100meg
wrdata tuning_31.txt i(vs)

* CODE 0
alter ec4 gain = 0
alter ec3 gain = 0
alter ec2 gain = 0
alter ec1 gain = 0
alter ec0 gain = 0
ac dec 200 10k 100meg
wrdata tuning_0.txt i(vs)
.endc
