thd: tavdcc at f0, mid code, 0.5 Vpp differential, coherent FFT
.include ../cells/tavdcc.spice
.include filter_bench.inc

* SUPPLY AND LOAD
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

* BALANCED SOURCE AT VCMO
X1 vdd vdd inp inn out cm filter_bench code=16
Ep inp sp cm 0 1
En inn sn cm 0 1
Vsp sp 0 dc 0 ac 0.5 sin(0 0.125 1meg)
Vsn sn 0 dc 0 ac 0.5 180 sin(0 -0.125 1meg)

.control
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
* Whole kilohertz, so that the frequency written out is exactly the one simulated
let fin = 1e3*floor(real(frequency[peak])/1e3 + 0.5)
set fin_text = "$&fin"
let step = 1/(fin*256)
let stop = 18/fin
alter @vsp[sin] = [ 0 0.125 $&fin ]
alter @vsn[sin] = [ 0 -0.125 $&fin ]
tran $&step $&stop 0 $&step
wrdata thd_tran.txt i(vs)
echo "$fin_text" > thd_fin.txt
.endc
