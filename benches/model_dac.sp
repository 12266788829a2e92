model_dac: tune_dac levels at every code 0 to 31, for the behavioural model
.include ../cells/tune_dac.spice

Vsupply VDD 0 {vdd}
Xdac D4 D3 D2 D1 D0 VG1 VG2 VGM VG1A VG2A VG1B VG2B IB1 IB2 VDD 0 tune_dac

* BIAS
* The bias tree's two 10 uA DAC buffer copies
Ibias1 IB1 0 10u
Rbias1 IB1 0 10meg
Ibias2 IB2 0 10u
Rbias2 IB2 0 10meg

* CODE PINS
* Each pin follows VDD by a gain of 1 or 0, which the control block steps
Ecode4 LEVEL4 0 VDD 0 0
Ecode3 LEVEL3 0 VDD 0 0
Ecode2 LEVEL2 0 VDD 0 0
Ecode1 LEVEL1 0 VDD 0 0
Ecode0 LEVEL0 0 VDD 0 0
Rcode4 LEVEL4 D4 1k
Rcode3 LEVEL3 D3 1k
Rcode2 LEVEL2 D2 1k
Rcode1 LEVEL1 D1 1k
Rcode0 LEVEL0 D0 1k

* Plain Newton from zero drives the string's resistor models far out of range, as in dac_dc
.option noopiter

.control
* One line a code: code VG1 VG2 VG1A VG2A VG1B VG2B, in volts
* Each op opens a new plot, which is destroyed once its line is written
let code = 0
while code < 32
  let rest = code
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  alter Ecode4 gain = $&b4
  alter Ecode3 gain = $&b3
  alter Ecode2 gain = $&b2
  alter Ecode1 gain = $&b1
  alter Ecode0 gain = $&b0
  op
  let vg1 = v(VG1)
  let vg2 = v(VG2)
  let vg1a = v(VG1A)
  let vg2a = v(VG2A)
  let vg1b = v(VG1B)
  let vg2b = v(VG2B)
  echo "$&code $&vg1 $&vg2 $&vg1a $&vg2a $&vg1b $&vg2b" >> model_dac.txt
  destroy all
  let code = code + 1
end
.endc

.end
