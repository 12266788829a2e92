pair_dc: ohmic_pair with X1 = X2 forced, cross term and conductances at mid code
.include ../cells/ohmic_pair.spice

* Window centre from the supply, about cm_ref's VCMO: 1.15 V at 3.3 V, 0.90 V at 3.0 V, 1.40 V at 3.6 V
.param vcmo = {0.8333*vdd - 1.6}
.param vg2 = {0.817*vdd}
.param vg1 = {vg2 + 0.0851*vdd}

* GATES AT MID CODE
Vg1 g1 0 {vg1}
Vg2 g2 0 {vg2}

* CHANNEL DRIVE
* u = V_P - V_X and w = V_P + V_X - 2 vcmo
Vu u 0 0
Vw w 0 0
Bp p 0 V = {vcmo} + 0.5*v(w) + 0.5*v(u)
Bx x 0 V = {vcmo} + 0.5*v(w) - 0.5*v(u)
Vs1 x1 x 0
Vs2 x2 x 0

XDUT p x1 x2 g1 g2 0 ohmic_pair

.control
save i(vs1) i(vs2) g1 g2
let count = 0
* inner sweep u (3 points), outer sweep w (3 points)
dc vu -0.02 0.02 0.02 vw -0.2 0.2 0.2
let difference = i(vs1) - i(vs2)
let count = length(difference)
let du = 0.04
let dw = 0.4
if count = 9
  let g_low = (difference[2] - difference[0])/du
  let g_mid = (difference[5] - difference[3])/du
  let g_high = (difference[8] - difference[6])/du
  let g_one = (i(vs1)[5] - i(vs1)[3])/du
  let g_two = (i(vs2)[5] - i(vs2)[3])/du
  let cross = (g_high - g_low)/dw
  let k = g_mid/(v(g1)[4] - v(g2)[4])
  if g_mid > 0
    let g_pair_us = g_mid*1e6
    let g1_us = g_one*1e6
    let g2_us = g_two*1e6
    let r_ratio = g_two/g_mid
    let k_ua_v2 = k*1e6
    let cross_term_ua_v2 = cross*1e6
    echo "cross_term_ua_v2 = $&cross_term_ua_v2"
    echo "g_pair_us = $&g_pair_us"
    echo "g1_us = $&g1_us"
    echo "g2_us = $&g2_us"
    echo "r_ratio = $&r_ratio"
    echo "k_ua_v2 = $&k_ua_v2"
  else
    echo "pair_dc: no positive conductance, figures withheld"
  end
else
  echo "pair_dc: sweep incomplete, figures withheld"
end
.endc
.end
