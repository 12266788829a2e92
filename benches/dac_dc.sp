DC levels of tune_dac at codes 0, 16 and 31

.include ../cells/tune_dac.spice

Vsupply VDD 0 {vdd}
Xdac D4 D3 D2 D1 D0 VG1 VG2 VGM VG1A VG2A VG1B VG2B IB1 IB2 VDD 0 tune_dac

* BIAS
Ibias1 IB1 0 10u
Rbias1 IB1 0 10meg
Ibias2 IB2 0 10u
Rbias2 IB2 0 10meg

* CODE PINS
* Mid code to start with, the control block moves the levels
Vcode4 LEVEL4 0 {vdd}
Vcode3 LEVEL3 0 0
Vcode2 LEVEL2 0 0
Vcode1 LEVEL1 0 0
Vcode0 LEVEL0 0 0
Rcode4 LEVEL4 D4 1k
Rcode3 LEVEL3 D3 1k
Rcode2 LEVEL2 D2 1k
Rcode1 LEVEL1 D1 1k
Rcode0 LEVEL0 D0 1k

* Plain Newton from zero drives the string's resistor models far out of range and floods the log
* with warnings, so the operating point starts from gmin stepping
.option noopiter

.control
* Each op opens a new plot, so results are carried in shell variables
let valid = 1

* MID CODE
op
let supply = v(VDD)
let dvg = v(VG1) - v(VG2)
let vg2 = v(VG2)
let idd = -i(Vsupply)
set supply = "$&supply"
set dvg16 = "$&dvg"
set vg2 = "$&vg2"
set idd = "$&idd"
* Each pair's own gates, shifted from the string's levels with VG1 - VG2 kept
let shift_a = 1000 * (v(VG2A) - v(VG2))
let shift_b = 1000 * (v(VG2) - v(VG2B))
let pair_skew = 1000 * ((v(VG1A) - v(VG2A)) - (v(VG1B) - v(VG2B)))
set shift_a = "$&shift_a"
set shift_b = "$&shift_b"
set pair_skew = "$&pair_skew"

* CODE 0
alter Vcode4 dc = 0
op
let dvg = v(VG1) - v(VG2)
set dvg0 = "$&dvg"

* CODE 31
alter Vcode4 dc = $supply
alter Vcode3 dc = $supply
alter Vcode2 dc = $supply
alter Vcode1 dc = $supply
alter Vcode0 dc = $supply
op
let dvg = v(VG1) - v(VG2)
let vg1 = v(VG1)
set dvg31 = "$&dvg"
set vg131 = "$&vg1"

* FIGURES
* Ideal taps sit 0.0158 VDD plus code times 0.1342/31 VDD above VG2
let supply = $supply
let dvg0 = $dvg0
let dvg16 = $dvg16
let dvg31 = $dvg31
let vg2 = $vg2
let vg131 = $vg131
let idd = $idd
let error0 = 100 * abs(dvg0 / (0.0158 * supply) - 1)
let error16 = 100 * abs(dvg16 / ((0.0158 + 16 * 0.1342 / 31) * supply) - 1)
let error31 = 100 * abs(dvg31 / (0.15 * supply) - 1)
let errormax = max(max(error0, error16), error31)

* A failed op leaves the string off its ratios, so nothing is printed then
if abs(vg2 / supply - 0.817) > 0.01
  let valid = 0
end
if dvg0 <= 0
  let valid = 0
end
if errormax > 20
  let valid = 0
end

if valid > 0
  let dvg0mv = 1000 * dvg0
  let dvg16mv = 1000 * dvg16
  let dvg31mv = 1000 * dvg31
  let ratio = dvg31 / dvg0
  let iddua = 1e6 * idd
  echo "dvg_code0_mv = $&dvg0mv"
  echo "dvg_code16_mv = $&dvg16mv"
  echo "dvg_code31_mv = $&dvg31mv"
  echo "vg2_v = $&vg2"
  echo "vg1_code31_v = $&vg131"
  echo "ratio_31_0 = $&ratio"
  echo "error_max_pct = $&errormax"
  echo "idd_ua = $&iddua"
  echo "shift_a_mv = $shift_a"
  echo "shift_b_mv = $shift_b"
  echo "pair_skew_mv = $pair_skew"
else
  echo "dac_dc: operating point out of range, no figures printed"
end
.endc

.end
