thd: tavdcc at f0, mid code, 0.5 Vpp differential, coherent FFT and headroom probes
.include ../cells/tune_dac.spice
.include ../cells/tavdcc.spice
.include filter_bench.inc

* SUPPLY, REFERENCE AND LOAD
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vmid mid 0 {vdd/2}
Vs out load 0
XL load mid 0 rppd w=2u l=15.4u

* MID CODE
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* BALANCED SOURCE AT VCMO
X1 vdd iref c4 c3 c2 c1 c0 inp inn out cm filter_bench
Ep inp sp cm 0 1
En inn sn cm 0 1
Vsp sp 0 dc 0 ac 0.5 sin(0 0.125 1meg)
Vsn sn 0 dc 0 ac 0.5 180 sin(0 -0.125 1meg)

.control
save i(vs) v(x1.x1.vg1) v(x1.x1.vg2) v(x1.x1.vg1a) v(x1.x1.vg2a) v(x1.x1.vg1b) v(x1.x1.vg2b) v(x1.x1.xa1) v(x1.x1.xa2) v(x1.x1.xb1) v(x1.x1.xb2)
save v(x1.inp) v(x1.inn) v(x1.x1.v1) v(x1.x1.v2) v(out) v(cm) v(sp)
save @n.x1.x1.xcm.xmoac.nsg13_hv_nmos[ids] @n.x1.x1.xcm.xmobc.nsg13_hv_nmos[ids]
save @n.x1.x1.xbias.xmat.nsg13_hv_nmos[ids] @n.x1.x1.xbias.xmbt.nsg13_hv_nmos[ids]

* PROBES
* X stage and Z legs of both conveyors, for vds - vdsat and the sense currents.
* The runner lists each device's fingers, since the drawn core names them its own way.
foreach finger $headroom_nmos
  save @n.{$finger}.nsg13_hv_nmos[vds] @n.{$finger}.nsg13_hv_nmos[vdss]
end
foreach finger $headroom_pmos
  save @n.{$finger}.nsg13_hv_pmos[vds] @n.{$finger}.nsg13_hv_pmos[vdss]
end
foreach finger $sense_a1 $sense_a2 $sense_b1 $sense_b2
  save @n.{$finger}.nsg13_hv_nmos[ids]
end

* CENTRE FREQUENCY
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
echo "$fin_text" > thd_fin.txt

* TRANSIENT
* 10 periods to settle, then the 8 that are kept, with half a period to spare
let step = 1/(fin*256)
let stop = 18/fin
let start = 9.5/fin
alter @vsp[sin] = [ 0 0.125 $&fin ]
alter @vsn[sin] = [ 0 -0.125 $&fin ]
tran $&step $&stop $&start $&step
wrdata thd_tran.txt i(vs)
* The larger of the two pairs' gate differences at f0 is the figure
let gates_a = v(x1.x1.vg1a) - v(x1.x1.vg2a)
let gates_b = v(x1.x1.vg1b) - v(x1.x1.vg2b)
wrdata thd_gates.txt gates_a gates_b

* OPERATING STATE FOR THE SHORT CONVEYOR BENCH
* Source, pins, loop nodes, gates, and the IX and IB currents of conveyors A and B
let ix_a = @n.x1.x1.xcm.xmoac.nsg13_hv_nmos[ids]
let ix_b = @n.x1.x1.xcm.xmobc.nsg13_hv_nmos[ids]
let ib_a = @n.x1.x1.xbias.xmat.nsg13_hv_nmos[ids]
let ib_b = @n.x1.x1.xbias.xmbt.nsg13_hv_nmos[ids]
let out_current = i(vs)
set wr_singlescale
set wr_vecnames
wrdata thd_nodes.txt v(sp) v(x1.inp) v(x1.inn) v(x1.x1.v1) v(x1.x1.v2) v(out) v(cm) v(x1.x1.vg1a) v(x1.x1.vg2a) v(x1.x1.vg1b) v(x1.x1.vg2b) ix_a ix_b ib_a ib_b out_current
unset wr_singlescale
unset wr_vecnames

* HEADROOM
* Least vds - vdsat over the kept periods, PMOS by magnitude, with the device and instant
let worst = 10
set worst_device = none
let k = 1
foreach finger $headroom_nmos
  set label = $headroom_nmos_labels[$&k]
  let margin = @n.{$finger}.nsg13_hv_nmos[vds] - @n.{$finger}.nsg13_hv_nmos[vdss]
  let least_margin = vecmin(margin)
  echo "headroom $label $finger $&least_margin"
  if least_margin < worst
    let worst = least_margin
    let worst_margin = margin
    set worst_device = "$label"
  end
  let k = k + 1
end
let k = 1
foreach finger $headroom_pmos
  set label = $headroom_pmos_labels[$&k]
  let margin = abs(@n.{$finger}.nsg13_hv_pmos[vds]) - abs(@n.{$finger}.nsg13_hv_pmos[vdss])
  let least_margin = vecmin(margin)
  echo "headroom $label $finger $&least_margin"
  if least_margin < worst
    let worst = least_margin
    let worst_margin = margin
    set worst_device = "$label"
  end
  let k = k + 1
end
let k = 0
let worst_time = -1
while k < length(worst_margin)
  if worst_margin[k] = worst
    let worst_time = time[k]
  end
  let k = k + 1
end
echo "headroom worst $worst_device at $&worst_time s"
echo "margin_min_v = $&worst"

* SENSE CURRENTS
* Each sense device's fingers summed, then the least over the kept periods
let total_a1 = 0
foreach finger $sense_a1
  let total_a1 = total_a1 + @n.{$finger}.nsg13_hv_nmos[ids]
end
let total_a2 = 0
foreach finger $sense_a2
  let total_a2 = total_a2 + @n.{$finger}.nsg13_hv_nmos[ids]
end
let total_b1 = 0
foreach finger $sense_b1
  let total_b1 = total_b1 + @n.{$finger}.nsg13_hv_nmos[ids]
end
let total_b2 = 0
foreach finger $sense_b2
  let total_b2 = total_b2 + @n.{$finger}.nsg13_hv_nmos[ids]
end
let least = vecmin(total_a1)
if vecmin(total_a2) < least
  let least = vecmin(total_a2)
end
if vecmin(total_b1) < least
  let least = vecmin(total_b1)
end
if vecmin(total_b2) < least
  let least = vecmin(total_b2)
end
let least = least*1e6
echo "sense_min_ua = $&least"

* X SWING
let swing_a = vecmax(abs(v(x1.x1.xa1) - v(x1.x1.xa2)))
let swing_b = vecmax(abs(v(x1.x1.xb1) - v(x1.x1.xb2)))
let swing = swing_a
if swing_b > swing_a
  let swing = swing_b
end
echo "x_swing_max_v = $&swing"
.endc
