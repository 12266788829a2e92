model_cm_ref: VCMO, VTOP and the X bias of cm_ref at the DAC's levels of every code, for the behavioural model
* The runner includes model_gates.inc, which sets the lists vg1 and vg2 of codes 0 to 31 from the tune_dac run.
* The IX replica's gate sits on the string's mid-code tap at every code, taken here as VG1 at code 16.

* SUPPLY
Vdd vdd 0 {vdd}

* GATES
* Through the DAC's 21 kohm isolation, as in tune_dac; stepped by the control block
Vg1 g1source 0 0
Vg2 g2source 0 0
Rg1 g1source g1 21k
Rg2 g2source g2 21k

* BIAS
* The bias tree's 10 uA copy
Ib ib 0 10u
Rb ib 0 10meg

X1 g1 g2 vcmo vtop ixa ixb ib vdd 0 cm_ref

* CONVEYOR INPUTS
* Each IX pin lands on the conveyor's own IX diode and its degeneration
Vsa loada ixa 0
Vsb loadb ixb 0
XMla loada loada ra vdd sg13_hv_pmos w=8.5u l=1u ng=1 $ as the conveyor's IX pin diode
XRla vdd ra 0 rppd w=1u l=60u b=0 $ as its degeneration
XMlb loadb loadb rb vdd sg13_hv_pmos w=8.5u l=1u ng=1 $ as XMla
XRlb vdd rb 0 rppd w=1u l=60u b=0 $ as XRla

.control
* One line a code: code, VCMO and VTOP in volts, IX_A and IX_B in amperes
let code = 0
while code < 32
  let k = code + 1
  alter Vg1 dc = $vg1[17]
  alter Vg2 dc = $vg2[$&k]
  op
  let vcmo = v(vcmo)
  let vtop = v(vtop)
  let ixa = i(vsa)
  let ixb = i(vsb)
  echo "$&code $&vcmo $&vtop $&ixa $&ixb" >> model_cm_ref.txt
  destroy all
  let code = code + 1
end
.endc
.end
