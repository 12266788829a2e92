startup: tavdcc from a supply and reference ramp at the code of code.inc, its settled state
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* RAMPS FROM ZERO
* Supply, reference and the code pins come up together in 10 us.
* The run includes code.inc, which sets bit4 to bit0 to one or zero.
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
* From all nodes at zero, so no operating point is solved.
* Steps of at most 10 ns: with 20 ns, 4 of 32 codes at ff_cold hit a NaN in a
* device evaluation as the DAC buffers and X stages wake near 1.4 V of supply,
* and ngspice then names IREF only because it is the first node it checks.
tran 10n 40u 30u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt all
.endc
