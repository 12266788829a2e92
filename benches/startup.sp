startup: tavdcc from a supply and reference ramp, mid code, its settled state
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* RAMPS FROM ZERO
* Supply, reference and the high code pin come up together in 10 us
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iref vdd iref dc 50u pwl(0 0 10u 50u)
Vc4 c4 0 dc {vdd} pwl(0 0 10u {vdd})
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vmid mid 0 dc {vdd/2} pwl(0 0 10u {vdd/2})

* FILTER AT REST
X1 vdd iref c4 c3 c2 c1 c0 inp inn out cm filter_bench
Ep inp 0 cm 0 1
En inn 0 cm 0 1
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

.control
* From all nodes at zero, so no operating point is solved
tran 20n 40u 30u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt all
.endc
