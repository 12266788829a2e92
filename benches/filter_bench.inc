* FILTER WITH ITS BENCH IMPEDANCES
* C4 to C0 are the code levels, IREF the reference current's node
.subckt filter_bench VDD IREF C4 C3 C2 C1 C0 IN_P IN_N OUT VCMO
X1 INP INN OUT VCMO IREF D4 D3 D2 D1 D0 VDD 0 tavdcc

* SOURCE IMPEDANCE
Rsp IN_P INP 25
Rsn IN_N INN 25

* CODE PINS
Rd4 C4 D4 1k
Rd3 C3 D3 1k
Rd2 C2 D2 1k
Rd1 C1 D1 1k
Rd0 C0 D0 1k

* REFERENCE SOURCE IMPEDANCE
Rref VDD IREF 10meg
.ends
