conveyor: dccii_core AC with the pair on at mid code, current gain, bandwidth, peaking, X impedance
* The conveyor bench less its device probes, which the extracted netlist of the drawn core cannot serve
* because it names no device. Keep it equal to the conveyor bench otherwise.

* Window centre from the supply, about cm_ref's VCMO: 1.15 V at 3.3 V, 0.90 V at 3.0 V, 1.40 V at 3.6 V
.param vcmo = {0.8333*vdd - 1.6}
.param vg2 = {0.817*vdd}
.param vg1 = {vg2 + 0.0851*vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* GATES AT MID CODE
Vg1 g1_source 0 {vg1}
Rg1 g1_source g1 1k
Vg2 g2_source 0 {vg2}
Rg2 g2_source g2 1k

* BIAS PINS
* first-guess pin currents, sunk as the bias tree and cm_ref do
Iix ix 0 39u
Rix ix 0 10meg
Iib ib 0 20u
Rib ib 0 10meg

* P AND Y AT VCMO
Vp p_source 0 {vcmo}
Rp p_source p 25
Vy y_source 0 dc {vcmo} ac 0
Ry y_source y 100

* Z OUTPUTS
* the sense sources read the current leaving each Z pin
Vsense_za za za_hold 0
Vza za_hold 0 dc {vcmo} ac 0
Vsense_zb zb zb_hold 0
Vzb zb_hold 0 dc {vdd/2} ac 0

* TEST CURRENTS
* +i/2 into X1 and -i/2 into X2, so that I(X1) - I(X2) = i = 1
Iin1 0 x1 dc 0 ac 0.5
Iin2 x2 0 dc 0 ac 0.5

XDUT p y x1 x2 za zb g1 g2 ix ib vdd 0 dccii_core

.control
save all

* Results pass between analyses as variables, because each analysis opens a new plot
set op_ok = 0
set differential_ok = 0
set single_ok = 0
set follower_ok = 0

* OPERATING POINT
op
let offset1 = v(x1) - v(y)
let offset2 = v(x2) - v(y)
if abs(offset1) < 0.05
  if abs(offset2) < 0.05
    set op_ok = 1
  end
end
let idd_ma = -i(vdd)*1e3
let offset_za_ua = i(vsense_za)*1e6
let offset_zb_ua = i(vsense_zb)*1e6
print offset1 offset2 idd_ma offset_za_ua offset_zb_ua
if $op_ok = 0
  echo "conveyor: X1 or X2 not held at Y in the operating point, figures withheld"
end

* DIFFERENTIAL CURRENT RESPONSE
ac dec 50 100k 2g
let size = length(frequency)
let index_1m = -1
let k = 0
while k < size
  if index_1m < 0
    if real(frequency[k]) >= 1e6*0.9999
      let index_1m = k
    end
  end
  let k = k + 1
end
let magnitude = mag(i(vsense_zb))
let reference = magnitude[index_1m]
let sign_zb = 1
if real(i(vsense_zb)[index_1m]) < 0
  let sign_zb = -1
end
let sign_za = 1
if real(i(vsense_za)[index_1m]) < 0
  let sign_za = -1
end
let gain_1m = reference*sign_zb
let gain_za_1m = mag(i(vsense_za)[index_1m])*sign_za
let bandwidth = -1
let threshold = reference/sqrt(2)
let k = index_1m
while k < size
  if bandwidth < 0
    if magnitude[k] < threshold
      let bandwidth = real(frequency[k-1]) + (real(frequency[k]) - real(frequency[k-1]))*(magnitude[k-1] - threshold)/(magnitude[k-1] - magnitude[k])
    end
  end
  let k = k + 1
end
let current_peak = vecmax(magnitude)/reference
set gain_1m = "$&gain_1m"
set gain_za_1m = "$&gain_za_1m"
set bandwidth = "$&bandwidth"
set current_peak = "$&current_peak"
if index_1m >= 0
  set differential_ok = 1
end

* SINGLE PATHS AND X IMPEDANCE
alter Iin2 ac = 0
alter Iin1 ac = 1
ac lin 1 1meg 1meg
let path1 = mag(i(vsense_zb))
set path1 = "$&path1"
ac lin 1 2meg 2meg
let impedance = mag(v(x1))
set impedance = "$&impedance"
alter Iin1 ac = 0
alter Iin2 ac = 1
ac lin 1 1meg 1meg
let path2 = mag(i(vsense_zb))
set path2 = "$&path2"
set single_ok = 1

* Z OUTPUT RESISTANCE
alter Iin2 ac = 0
alter Vza ac = 1
ac lin 1 100k 100k
let resistance_za = 1/mag(i(vsense_za))
set resistance_za = "$&resistance_za"
alter Vza ac = 0
alter Vzb ac = 1
ac lin 1 100k 100k
let resistance_zb = 1/mag(i(vsense_zb))
set resistance_zb = "$&resistance_zb"
alter Vzb ac = 0

* FOLLOWER RESPONSE
alter Vy ac = 1
ac dec 50 100k 2g
let follower1 = mag(v(x1)/v(y))
let follower2 = mag(v(x2)/v(y))
let follower_size = length(frequency)
let index_f = -1
let k = 0
while k < follower_size
  if index_f < 0
    if real(frequency[k]) >= 1e6*0.9999
      let index_f = k
    end
  end
  let k = k + 1
end
let peak1 = vecmax(follower1)/follower1[index_f]
let peak2 = vecmax(follower2)/follower2[index_f]
let follower_peak = peak1
if peak2 > peak1
  let follower_peak = peak2
end
set follower_peak = "$&follower_peak"
if index_f >= 0
  set follower_ok = 1
end

* FIGURES
if $op_ok = 1
  if $differential_ok = 1
    if $gain_1m > 0.5
      echo "gain_1mhz = $gain_1m"
    else
      echo "conveyor: gain_1mhz = $gain_1m is not a conveyor gain, withheld"
    end
    if $gain_za_1m > 0.5
      echo "gain_za_1mhz = $gain_za_1m"
    else
      echo "conveyor: gain_za_1mhz = $gain_za_1m is not a conveyor gain, withheld"
    end
    if $bandwidth > 0
      let bw_mhz = $bandwidth/1e6
      echo "bw_mhz = $&bw_mhz"
    else
      echo "conveyor: no -3 dB point below 2 GHz, bw_mhz withheld"
    end
    if $follower_ok = 1
      let peaking = $current_peak
      if $follower_peak > $current_peak
        let peaking = $follower_peak
      end
      let peaking_db = 20*log10(peaking)
      if peaking_db < 0
        let peaking_db = 0
      end
      echo "peaking_db = $&peaking_db"
    end
  end
  if $single_ok = 1
    if $path1 > 0.5
      echo "gain_x1 = $path1"
    end
    if $path2 > 0.5
      echo "gain_x2 = $path2"
    end
    if $impedance > 0
      echo "zx_ohm = $impedance"
    end
  end
  let rz = $resistance_za
  if $resistance_zb < $resistance_za
    let rz = $resistance_zb
  end
  let rz_min_mohm = rz/1e6
  if rz_min_mohm > 0
    echo "rz_min_mohm = $&rz_min_mohm"
  end
end
.endc
.end
