tuning: AC of tavdcc at codes 0, 16 and 31
.include ../cells/tavdcc.spice
.include filter_bench.inc

* SUPPLY AND LOAD
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* CODE 0
X0 vdd vdd p0 n0 o0 cm0 filter_bench code=0
E0p p0 cp0 cm0 0 1
E0n n0 cn0 cm0 0 1
V0p cp0 0 dc 0 ac 0.5
V0n cn0 0 dc 0 ac 0.5 180
Vs0 o0 l0 0
XL0 l0 mid 0 rppd w=2u l=15.4u

* CODE 16
X16 vdd vdd p16 n16 o16 cm16 filter_bench code=16
E16p p16 cp16 cm16 0 1
E16n n16 cn16 cm16 0 1
V16p cp16 0 dc 0 ac 0.5
V16n cn16 0 dc 0 ac 0.5 180
Vs16 o16 l16 0
XL16 l16 mid 0 rppd w=2u l=15.4u

* CODE 31
X31 vdd vdd p31 n31 o31 cm31 filter_bench code=31
E31p p31 cp31 cm31 0 1
E31n n31 cn31 cm31 0 1
V31p cp31 0 dc 0 ac 0.5
V31n cn31 0 dc 0 ac 0.5 180
Vs31 o31 l31 0
XL31 l31 mid 0 rppd w=2u l=15.4u

.control
save i(vs0) i(vs16) i(vs31) v(cm16)
op
echo "vcmo_v = $&v(cm16)"
ac dec 200 50k 50meg
wrdata tuning_ac.txt i(vs0) i(vs16) i(vs31)
.endc
