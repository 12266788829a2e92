Loop gain of dac_buffer as a follower with the gate network of tune_dac

Vsupply VDD 0 {vdd}

* BIAS
Ibias1 IB1 0 10u
Rbias1 IB1 0 10meg
Ibias2 IB2 0 10u
Rbias2 IB2 0 10meg

* TAPS
* Ideal string taps at mid code behind the string's own tap resistance
Vtap1 TAPSOURCE1 0 {0.9019 * vdd}
Rtap1 TAPSOURCE1 TAP1 200k
Vtap2 TAPSOURCE2 0 {0.8168 * vdd}
Rtap2 TAPSOURCE2 TAP2 200k

* BUFFER UNDER TEST
* The inductor closes the loop at DC and opens it for AC, where the source injects at INN
Xbuffer1 TAP1 SENSE1 DRIVE1 IB1 VDD 0 dac_buffer
Lbreak DRIVE1 SENSE1 1e6
Cinject SENSE1 INJECT 1
Vinject INJECT 0 dc 0 ac 1

* SECOND BUFFER
Xbuffer2 TAP2 DRIVE2 DRIVE2 IB2 VDD 0 dac_buffer

* GATE NETWORK
XRiso1 DRIVE1 VG1 0 rppd w=1u l=80u b=0
XRiso2 DRIVE2 VG2 0 rppd w=1u l=80u b=0
XCdec1 VG1 0 cap_cmim w=73u l=73u
XCdec2 VG2 0 cap_cmim w=73u l=73u
XCtie VG1 VG2 cap_cmim w=82u l=82u
XWdrive1 DRIVE1 0 cparasitic c=20f
XWdrive2 DRIVE2 0 cparasitic c=20f
XWgate1 VG1 0 cparasitic c=40f
XWgate2 VG2 0 cparasitic c=40f

* GATE LOAD
* Two pair gates and two replica gates on each net, channels near the input common mode
Vchannel CHANNELSOURCE 0 {0.35 * vdd}
Rchannel CHANNELSOURCE CHANNEL 25
XMgate1a CHANNEL VG1 CHANNEL 0 sg13_hv_nmos w=17.5u l=4u ng=2
XMgate1b CHANNEL VG1 CHANNEL 0 sg13_hv_nmos w=17.5u l=4u ng=2
XMgate1c CHANNEL VG1 CHANNEL 0 sg13_hv_nmos w=17.5u l=4u ng=2
XMgate1d CHANNEL VG1 CHANNEL 0 sg13_hv_nmos w=17.5u l=4u ng=2
XMgate2a CHANNEL VG2 CHANNEL 0 sg13_hv_nmos w=17.5u l=4u ng=2
XMgate2b CHANNEL VG2 CHANNEL 0 sg13_hv_nmos w=17.5u l=4u ng=2
XMgate2c CHANNEL VG2 CHANNEL 0 sg13_hv_nmos w=17.5u l=4u ng=2
XMgate2d CHANNEL VG2 CHANNEL 0 sg13_hv_nmos w=17.5u l=4u ng=2

.control
* Codes 0, 16 and 31, results carried across plots in shell variables
op
let supply = v(VDD)
set supply = "$&supply"
set codes = ( 16 0 31 )
foreach code $codes
  let tap = $supply * (0.8168 + 0.015868 + $code * 0.0043275)
  alter Vtap1 dc = $&tap
  ac dec 40 1 1g
  let loop = -v(DRIVE1) / v(SENSE1)
  let loopdb = db(loop)
  let loopphase = 180 / pi * cph(loop)
  let ugf = -1
  let phase = 0
  meas ac ugf when loopdb = 0 cross = 1
  meas ac phase find loopphase when loopdb = 0 cross = 1
  let gain = loopdb[0]
  let margin = 180 + phase
  if ugf > 0
    set ugf$code = "$&ugf"
  else
    set ugf$code = 0
  end
  set margin$code = "$&margin"
  set gain$code = "$&gain"
end

* FIGURES
let ugf16 = $ugf16
let ugf0 = $ugf0
let ugf31 = $ugf31
let margin16 = $margin16
let margin0 = $margin0
let margin31 = $margin31
let gain16 = $gain16
let gain0 = $gain0
let gain31 = $gain31
let lowest = min(min(margin16, margin0), margin31)
let ugfmhz = 1e-6 * ugf16
let ugfmin = 1e-6 * min(min(ugf16, ugf0), ugf31)

* A missed 0 dB crossing leaves the margin without meaning, so nothing is printed then
if ugf16 * ugf0 * ugf31 > 0
  echo "pm_deg = $&lowest"
  echo "pm_code0_deg = $&margin0"
  echo "pm_code16_deg = $&margin16"
  echo "pm_code31_deg = $&margin31"
  echo "ugf_mhz = $&ugfmhz"
  echo "ugf_min_mhz = $&ugfmin"
  echo "dc_gain_db = $&gain16"
  echo "dc_gain_code31_db = $&gain31"
else
  echo "buffer_loop: no unity-gain crossing, no figures printed"
end
.endc

.end
