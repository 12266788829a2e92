.subckt filter_bench VDD HIGH IN_P IN_N OUT VCMO params: code=16
X1 INP INN OUT VCMO IREF D4 D3 D2 D1 D0 VDD 0 tavdcc

* SOURCE IMPEDANCE
Rsp IN_P INP 25
Rsn IN_N INN 25

* CODE PINS
* HIGH is the logic level, a supply or an edge of the bench
Ed4 c4 0 HIGH 0 {floor(code/16) - 2*floor(code/32)}
Ed3 c3 0 HIGH 0 {floor(code/8) - 2*floor(code/16)}
Ed2 c2 0 HIGH 0 {floor(code/4) - 2*floor(code/8)}
Ed1 c1 0 HIGH 0 {floor(code/2) - 2*floor(code/4)}
Ed0 c0 0 HIGH 0 {code - 2*floor(code/2)}
Rd4 c4 D4 1k
Rd3 c3 D3 1k
Rd2 c2 D2 1k
Rd1 c1 D1 1k
Rd0 c0 D0 1k

* REFERENCE CURRENT
Iref VDD IREF 50u
Rref VDD IREF 10meg
.ends
