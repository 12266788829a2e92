.subckt tune_dac D4 D3 D2 D1 D0 VG1 VG2 VGM VG1A VG2A VG1B VG2B IB1 IB2 VDD VSS
* Children dac_string and dac_buffer come from the deck

* STRING
Xstring D4 D3 D2 D1 D0 TAP VG2T VGM VDD VSS dac_string
XWtap TAP VSS cparasitic c=20f
XWfixed VG2T VSS cparasitic c=20f

* MID-CODE TAP
* VGM holds the gate of cm_ref's IX replica. The cap keeps IX about 1 us behind the supply
* ramp; on the bare tap the start-up ramp stopped in mismatch samples at ff_cold.
XCmid VGM VSS cap_cmim w=73u l=73u             $ 8 pF on the tap's 125 kohm

* BUFFERS
* VG2 gets its own buffer matched to VG1's, so the two gates rise together at power-up
Xbuffer1 TAP DRIVE1 DRIVE1 IB1 VDD VSS dac_buffer
Xbuffer2 VG2T DRIVE2 DRIVE2 IB2 VDD VSS dac_buffer
XWdrive1 DRIVE1 VSS cparasitic c=20f
XWdrive2 DRIVE2 VSS cparasitic c=20f

* REFERENCE GATES
* VG1 and VG2 sit at the string's levels. VG2 sets the window in cm_ref, and
* VG1 gives buffer 1 the same load as buffer 2.
XRiso1 DRIVE1 VG1 VSS rppd w=1u l=80u b=0      $ about 21 kohm, hides the decoupling from the buffer
XRiso2 DRIVE2 VG2 VSS rppd w=1u l=80u b=0      $ matched to XRiso1
XCdec1 VG1 VSS cap_cmim w=73u l=73u            $ 8 pF
XCdec2 VG2 VSS cap_cmim w=73u l=73u            $ matched to XCdec1
XCtie VG1 VG2 cap_cmim w=82u l=82u             $ 10 pF

* PAIR A GATES
* Pair A's channel swings 1.12 |vd| above VCMO, so both its gates sit about
* 0.1 V above the string's levels, with the same VG1 - VG2. Equal currents
* pushed back through equal isolation resistors give the shift.
XRiso1a DRIVE1 VG1A VSS rppd w=1u l=80u b=0    $ matched to XRiso1
XRiso2a DRIVE2 VG2A VSS rppd w=1u l=80u b=0    $ matched to XRiso1
XCdec1a VG1A VSS cap_cmim w=73u l=73u          $ 8 pF, low gate impedance at f0
XCdec2a VG2A VSS cap_cmim w=73u l=73u          $ matched to XCdec1a
XCtiea VG1A VG2A cap_cmim w=82u l=82u          $ 10 pF, shorts gate coupling out of VG1A - VG2A

* PAIR B GATES
* Pair B's channel swings only 0.5 |vd| above VCMO, so its gates sit about
* 0.1 V below the string's levels, which lowers its branch currents.
XRiso1b DRIVE1 VG1B VSS rppd w=1u l=80u b=0    $ matched to XRiso1
XRiso2b DRIVE2 VG2B VSS rppd w=1u l=80u b=0    $ matched to XRiso1
XCdec1b VG1B VSS cap_cmim w=73u l=73u          $ 8 pF, low gate impedance at f0
XCdec2b VG2B VSS cap_cmim w=73u l=73u          $ matched to XCdec1b
XCtieb VG1B VG2B cap_cmim w=82u l=82u          $ 10 pF, shorts gate coupling out of VG1B - VG2B

* OFFSET CURRENTS
* From buffer 2's bias line. The sinks carry 0.3 V of degeneration for matching.
* The sources sit in weak inversion, because VG1A comes within 0.2 V of VDD at
* mid code and 3.0 V. Near the top code they run out of room and pair A's shift shrinks.
XMoffset_copy NOFF IB2 VDD VDD sg13_hv_pmos w=4u l=4u ng=1              $ 5 uA from the 10 uA bias diode
XMoffset_diode NOFF NOFF SOFF VSS sg13_hv_nmos w=4u l=4u ng=1           $ sink diode
XRoffset_diode SOFF VSS VSS rppd w=1u l=230u b=0                        $ 60 kohm, 0.3 V at 5 uA
XMsink1b VG1B NOFF SINK1B VSS sg13_hv_nmos w=4u l=4u ng=1               $ 5 uA, 0.1 V across XRiso1b
XRsink1b SINK1B VSS VSS rppd w=1u l=230u b=0                            $ equal to XRoffset_diode
XMsink2b VG2B NOFF SINK2B VSS sg13_hv_nmos w=4u l=4u ng=1               $ matched to XMsink1b
XRsink2b SINK2B VSS VSS rppd w=1u l=230u b=0                            $ equal to XRoffset_diode
XMoffset_pull PSRC NOFF SPULL VSS sg13_hv_nmos w=4u l=4u ng=1           $ 5 uA into the source diode
XRoffset_pull SPULL VSS VSS rppd w=1u l=230u b=0                        $ equal to XRoffset_diode
XMsource_diode PSRC PSRC VDD VDD sg13_hv_pmos w=40u l=4u ng=4           $ weak inversion, vdsat near 0.1 V
XMsource1a VG1A PSRC VDD VDD sg13_hv_pmos w=40u l=4u ng=4               $ 5 uA, 0.1 V across XRiso1a
XMsource2a VG2A PSRC VDD VDD sg13_hv_pmos w=40u l=4u ng=4               $ matched to XMsource1a
XWoffset NOFF VSS cparasitic c=20f
XWsource PSRC VSS cparasitic c=20f
.ends
