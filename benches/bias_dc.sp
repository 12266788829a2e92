bias_dc: copies, output resistance and reference voltage of bias_tree

Vdd vdd 0 {vdd}

* HIGH OUTPUTS
Iref1 vdd iref1 50u
Rref1 vdd iref1 10meg
X1 iref1 a1 b1 d11 d21 c1 vdd 0 bias_tree
Va1 a1 0 {vdd-1}
Vb1 b1 0 {vdd-1}
Vd11 d11 0 {vdd-1}
Vd21 d21 0 {vdd-1}
Vc1 c1 0 {vdd-1}

* LOW OUTPUTS
Iref2 vdd iref2 50u
Rref2 vdd iref2 10meg
X2 iref2 a2 b2 d12 d22 c2 vdd 0 bias_tree
Va2 a2 0 1
Vb2 b2 0 1
Vd12 d12 0 1
Vd22 d22 0 1
Vc2 c2 0 1

.control
save v(vdd) v(iref1) i(va1) i(vb1) i(vd11) i(vd21) i(vc1) i(va2) i(vb2) i(vd12) i(vd22) i(vc2)
op
let supply = v(vdd)
let iref = v(iref1)
let ia = -i(va1)*1e6
let idac = -i(vd11)*1e6
let icm = -i(vc1)*1e6
let high = vector(5)
let low = vector(5)
let high[0] = -i(va1)/20u
let high[1] = -i(vb1)/20u
let high[2] = -i(vd11)/10u
let high[3] = -i(vd21)/10u
let high[4] = -i(vc1)/10u
let low[0] = -i(va2)/20u
let low[1] = -i(vb2)/20u
let low[2] = -i(vd12)/10u
let low[3] = -i(vd22)/10u
let low[4] = -i(vc2)/10u
let error = 100*max(vecmax(abs(high - 1)), vecmax(abs(low - 1)))
let rout = (supply - 2)/(i(va2) - i(va1))/1e6
if supply > 2.9
  if ia > 10 & ia < 40
    echo "ib_a_ua = $&ia"
  end
  if idac > 5 & idac < 20
    echo "ib_dac1_ua = $&idac"
  end
  if icm > 5 & icm < 20
    echo "ib_cm_ua = $&icm"
  end
  if error < 50
    echo "out_ratio_err_pct = $&error"
  end
  if rout > 0
    echo "rout_mohm = $&rout"
  end
  if iref > 0.3 & iref < supply
    echo "iref_v = $&iref"
  end
end
.endc
.end
