cm_ref_dc: window, VCMO and X-stage bias of cm_ref at mid code

* SUPPLIES
* The cell has its own supply so that its current is read alone
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* GATES AT MID CODE
Vg2 g2source 0 {0.817*vdd}
Vg1 g1source 0 {0.9021*vdd}
Rg2 g2source g2 1k
Rg1 g1source g1 1k

* BIAS
Ib ib 0 10u
Rb ib 0 10meg

X1 g1 g2 vcmo vtop ixa ixb ib vdd 0 cm_ref

* CONVEYOR INPUTS
* Each IX pin lands on a PMOS diode, as in the conveyor
Vsa loada ixa 0
Vsb loadb ixb 0
XMla loada loada vload vload sg13_hv_pmos w=5u l=1u ng=1
XMlb loadb loadb vload vload sg13_hv_pmos w=5u l=1u ng=1

* WINDOW BOTTOM
* An NMOS stack at the peak X current, 2.2 IX, copied from the IX_A diode.
* Its devices are the conveyor's Z-leg copy, its cascode and its degeneration.
XMcopy stack loada vload vload sg13_hv_pmos w=44u l=1u ng=9
XMcascode stack stack middle 0 sg13_hv_nmos w=60u l=0.5u ng=6 $ as XMccza
XMmain middle middle degen 0 sg13_hv_nmos w=80u l=0.6u ng=8 $ as XMcza
XRdegen degen 0 0 rppd w=8u l=4.15u b=0 $ as XRcza

* LOADED COPY
* A second cell with 100 kohm from VCMO to ground
X2 g1 g2 vcmo2 vtop2 ixa2 ixb2 ib2 vload 0 cm_ref
Ib2 ib2 0 10u
Rb2 ib2 0 10meg
Rvcmo vcmo2 0 100k
XMla2 ixa2 ixa2 vload vload sg13_hv_pmos w=5u l=1u ng=1
XMlb2 ixb2 ixb2 vload vload sg13_hv_pmos w=5u l=1u ng=1

.control
save v(vdd) v(vcmo) v(vcmo2) v(vtop) i(vsa) i(vsb) i(vdd) @n.x1.xmix.nsg13_hv_nmos[ids] @n.xmmain.nsg13_hv_nmos[vdss] @n.xmcascode.nsg13_hv_nmos[vdss] v(degen)
op
let supply = v(vdd)
let vtop = v(vtop)
let vcmo = v(vcmo)
let window = vtop - vcmo
let vbot = @n.xmmain.nsg13_hv_nmos[vdss] + @n.xmcascode.nsg13_hv_nmos[vdss] + v(degen) + 0.1
let ixa = i(vsa)*1e6
let ixb = i(vsb)*1e6
let idd = -i(vdd)*1e6
let peak = 8*@n.x1.xmix.nsg13_hv_nmos[ids]*1e6
let ratio = 4*ixa/peak
let loaded = (v(vcmo) - v(vcmo2))*1e3
let margin = vcmo - 0.33 - vbot
if supply > 2.9
  if vtop > 0.8 & vtop < supply - 1
    echo "vtop_v = $&vtop"
  end
  if vbot > 0.2 & vbot < 1.5
    echo "vbot_v = $&vbot"
    echo "bottom_margin_v = $&margin"
  end
  if vcmo > 0.5 & vcmo < vtop
    echo "vcmo_v = $&vcmo"
    echo "half_window_v = $&window"
  end
  if ixa > 5 & ixa < 200
    echo "ix_a_ua = $&ixa"
  end
  if ixb > 5 & ixb < 200
    echo "ix_b_ua = $&ixb"
  end
  if idd > 1 & idd < 500
    echo "idd_ua = $&idd"
  end
  if peak > 10 & peak < 1000
    echo "peak_ua = $&peak"
    echo "ix_over_peak = $&ratio"
  end
  if abs(loaded) < 500
    echo "vcmo_load_mv = $&loaded"
  end
end
.endc
.end
