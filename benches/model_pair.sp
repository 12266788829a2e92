model_pair: ohmic_pair conductances and cross term at every code's gate levels, both pairs, for the behavioural model
.include ../cells/ohmic_pair.spice
* The runner includes model_pair_levels.inc: the lists gate1 and gate2 of the VG1 and VG2 levels,
* pair A at codes 0 to 31 and then pair B at codes 0 to 31, and the list cm of cm_ref's VCMO at each
* setting's code, where the filter holds the pair's P and Y

* GATES
* Stepped by the control block
Vg1 g1 0 0
Vg2 g2 0 0

* CHANNEL DRIVE
* u = V_P - V_X and c = (V_P + V_X)/2 - VCMO, the channel's difference and common mode
Vcm vcmo 0 0
Vu u 0 0
Vc c 0 0
Bp p 0 V = v(vcmo) + v(c) + 0.5*v(u)
Bx x 0 V = v(vcmo) + v(c) - 0.5*v(u)
* X1 and X2 each step on their own source, which also reads the current into each X
Vs1 x1 x 0
Vs2 x2 x 0

XDUT p x1 x2 g1 g2 0 ohmic_pair

.control
* One line a gate setting: index, g1 and g2 in S, h in A/V2
* g1 = -dI(X1)/dV(X1) and g2 likewise, by 10 mV steps of each X node with P at VCMO
* h = d2(I(X1) - I(X2))/du dc, the coefficient of u c in I(X1) - I(X2),
* from the pair's conductance at c = -0.1 V and +0.1 V
let settings = 64
let k = 1
while k <= settings
  alter Vg1 dc = $gate1[$&k]
  alter Vg2 dc = $gate2[$&k]
  alter Vcm dc = $cm[$&k]
  * Each analysis opens a new plot, so results pass on as variables
  dc vs1 -0.01 0.01 0.01
  let g_one = -(i(vs1)[2] - i(vs1)[0])/0.02
  let points = length(i(vs1))
  set g_one = "$&g_one"
  set points_one = "$&points"
  dc vs2 -0.01 0.01 0.01
  let g_two = -(i(vs2)[2] - i(vs2)[0])/0.02
  let points = length(i(vs2))
  set g_two = "$&g_two"
  set points_two = "$&points"
  dc vu -0.02 0.02 0.02 vc -0.1 0.1 0.1
  let difference = i(vs1) - i(vs2)
  let points = length(difference)
  let g_low = (difference[2] - difference[0])/0.04
  let g_high = (difference[8] - difference[6])/0.04
  let cross = (g_high - g_low)/0.2
  if $points_one = 3 & $points_two = 3 & points = 9
    echo "$&k $g_one $g_two $&cross" >> model_pair.txt
  else
    echo "model_pair: sweep incomplete at setting $&k"
  end
  destroy all
  let k = k + 1
end
.endc
.end
