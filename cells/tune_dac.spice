.subckt tune_dac D4 D3 D2 D1 D0 VG1 VG2 IB1 IB2 VDD VSS
* Children dac_string and dac_buffer come from the deck

* STRING
Xstring D4 D3 D2 D1 D0 TAP VG2T VDD VSS dac_string
XWtap TAP VSS cparasitic c=20f
XWfixed VG2T VSS cparasitic c=20f

* BUFFERS
* VG2 gets its own buffer matched to VG1's, so the two gates rise together at power-up
Xbuffer1 TAP DRIVE1 DRIVE1 IB1 VDD VSS dac_buffer
Xbuffer2 VG2T DRIVE2 DRIVE2 IB2 VDD VSS dac_buffer
XWdrive1 DRIVE1 VSS cparasitic c=20f
XWdrive2 DRIVE2 VSS cparasitic c=20f

* ISOLATION
XRiso1 DRIVE1 VG1 VSS rppd w=1u l=80u b=0      $ about 21 kohm, hides the decoupling from the buffer
XRiso2 DRIVE2 VG2 VSS rppd w=1u l=80u b=0      $ matched to XRiso1

* DECOUPLING
XCdec1 VG1 VSS cap_cmim w=73u l=73u            $ 8 pF, low gate impedance at f0
XCdec2 VG2 VSS cap_cmim w=73u l=73u            $ matched to XCdec1
XCtie VG1 VG2 cap_cmim w=82u l=82u             $ 10 pF, shorts gate coupling out of VG1 - VG2
.ends
