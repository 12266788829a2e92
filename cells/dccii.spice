.subckt dccii Y X1 X2 ZA ZB IX IB VDD VSS

* BIAS INPUT
XMbias IB IB VDD VDD sg13_hv_pmos w=10u l=2u ng=1 $ IB diode, 20 uA
XMreplica_load BA IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ 8 uA
XMreplica BA BA RB VSS sg13_hv_nmos w=4u l=1u ng=1 $ replica of XMgate1 and XMgate2
XRreplica RB VSS VSS rppd w=1u l=154u b=0 $ 0.32 V at 8 uA, mirror input drains above the degeneration

* X BIAS
XRix_diode VDD RIX VSS rppd w=1u l=60u b=0 $ 0.6 V at IX/4
XMix_diode IX IX RIX VDD sg13_hv_pmos w=8.5u l=1u ng=1 $ IX pin diode, quarter of IX
XRix1 VDD RIX1 VSS rppd w=4u l=60u b=0 $ 0.6 V at IX
XMix1 X1 IX RIX1 VDD sg13_hv_pmos w=34u l=1u ng=4 $ IX into X1, short drain for the X pole
XRix2 VDD RIX2 VSS rppd w=4u l=60u b=0 $ equal to XRix1
XMix2 X2 IX RIX2 VDD sg13_hv_pmos w=34u l=1u ng=4 $ IX into X2, same gate line

* FOLLOWER X1
XMtail1 T1 IB VDD VDD sg13_hv_pmos w=40u l=2u ng=5 $ 80 uA tail, lower X impedance at f0
XMfy1 F1 Y T1 T1 sg13_hv_pmos w=40u l=0.5u ng=4 $ Y input, near weak inversion for gm
XMfx1 D1 X1 T1 T1 sg13_hv_pmos w=40u l=0.5u ng=4 $ X1 input
XMfd1 D1 D1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ load diode, pole above 300 MHz
XMfo1 F1 D1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ load mirror

* FOLLOWER X2
XMtail2 T2 IB VDD VDD sg13_hv_pmos w=40u l=2u ng=5 $ 80 uA tail, lower X impedance at f0
XMfy2 F2 Y T2 T2 sg13_hv_pmos w=40u l=0.5u ng=4 $ Y input, near weak inversion for gm
XMfx2 D2 X2 T2 T2 sg13_hv_pmos w=40u l=0.5u ng=4 $ X2 input
XMfd2 D2 D2 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ load diode, pole above 300 MHz
XMfo2 F2 D2 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ load mirror

* X STAGE 1
* The sense current runs into the mirror input, whose drain the common-gate
* amplifier holds low, so the stack fits 0.64 V at ss_cold.
XMsense1 X1 F1 S1 VSS sg13_hv_nmos w=60u l=0.5u ng=6 $ sense device, vdsat 0.21 V at 2.2 IX, ss_cold
XMinput1 S1 G1 DI1 VSS sg13_hv_nmos w=80u l=0.6u ng=8 $ mirror input, vdsat 0.20 V at 2.2 IX, ss_cold
XRinput1 DI1 VSS VSS rppd w=8u l=4.15u b=0 $ 135 ohm, 270 ohm clipped the X stage at ss_cold
XMgate1 G1 BA S1 VSS sg13_hv_nmos w=4u l=1u ng=1 $ common-gate amplifier, holds S1 at 0.32 V
XMgate_load1 G1 IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ 8 uA
XCgate1 G1 S1 cap_cmim w=16u l=16u $ diode-like above the loop bandwidth

* X STAGE 2
XMsense2 X2 F2 S2 VSS sg13_hv_nmos w=60u l=0.5u ng=6 $ sense device, vdsat 0.21 V at 2.2 IX, ss_cold
XMinput2 S2 G2 DI2 VSS sg13_hv_nmos w=80u l=0.6u ng=8 $ mirror input, vdsat 0.20 V at 2.2 IX, ss_cold
XRinput2 DI2 VSS VSS rppd w=8u l=4.15u b=0 $ 135 ohm, 270 ohm clipped the X stage at ss_cold
XMgate2 G2 BA S2 VSS sg13_hv_nmos w=4u l=1u ng=1 $ common-gate amplifier, holds S2 at 0.32 V
XMgate_load2 G2 IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ 8 uA
XCgate2 G2 S2 cap_cmim w=16u l=16u $ diode-like above the loop bandwidth

* FOLD OF BRANCH 1
* NMOS cascodes take the follower output as gate, so each copy drain tracks
* its mirror input drain at every current.
XMcopy_fold N1 G1 DF VSS sg13_hv_nmos w=80u l=0.6u ng=8 $ copy of XMinput1
XRcopy_fold DF VSS VSS rppd w=8u l=4.15u b=0 $ equal to XRinput1
XMcascode_fold PCAS F1 N1 VSS sg13_hv_nmos w=60u l=0.5u ng=6 $ same gate as XMsense1, drain matched
XRfold VDD RF VSS rppd w=4u l=15.4u b=0 $ 0.16 V at IX
XMfold FQ FOLD RF VDD sg13_hv_pmos w=32u l=0.4u ng=4 $ fold diode through its cascode, short for a fast mirror
XMfold_cascode FOLD PCASG FQ FQ sg13_hv_pmos w=48u l=0.4u ng=4 $ own well, no body effect
XRfold_cascode FOLD PCAS VSS rppd w=4u l=12.3u b=0 $ cascode gate 800 ohm times I below the mirror gate
* The drop above falls to nothing at the least branch current, where the copies
* then sat in triode. A divider to N1 adds about 0.15 V below PCAS. Its current
* returns through XMcopy_fold, so the fold diode still carries exactly the copy.
XRshift PCAS PCASG VSS rhigh w=0.5u l=59u b=0 $ 160 kohm, 0.08 of PCAS - N1
XRshift_return PCASG N1 VSS rhigh w=0.5u l=677u b=0 $ 1.84 Mohm, about 1 uA, below the least branch current
XCshift PCAS PCASG cap_cmim w=37u l=37u $ 2 pF, the cascode gates follow PCAS at f0

* Z LEG A
XRza VDD RZA VSS rppd w=4u l=15.4u b=0 $ 0.16 V at IX
XMpza QA FOLD RZA VDD sg13_hv_pmos w=32u l=0.4u ng=4 $ PMOS copy of branch 1, equal to XMfold
XMpcza ZA PCASG QA QA sg13_hv_pmos w=48u l=0.4u ng=4 $ equal to XMfold_cascode
XMcza NA G2 DZA VSS sg13_hv_nmos w=80u l=0.6u ng=8 $ NMOS copy of branch 2
XRcza DZA VSS VSS rppd w=8u l=4.15u b=0 $ equal to XRinput2
XMccza ZA F2 NA VSS sg13_hv_nmos w=60u l=0.5u ng=6 $ same gate as XMsense2, drain matched

* Z LEG B
XRzb VDD RZB VSS rppd w=4u l=15.4u b=0 $ 0.16 V at IX
XMpzb QB FOLD RZB VDD sg13_hv_pmos w=32u l=0.4u ng=4 $ PMOS copy of branch 1, equal to XMfold
XMpczb ZB PCASG QB QB sg13_hv_pmos w=48u l=0.4u ng=4 $ equal to XMfold_cascode
XMczb NB G2 DZB VSS sg13_hv_nmos w=80u l=0.6u ng=8 $ NMOS copy of branch 2
XRczb DZB VSS VSS rppd w=8u l=4.15u b=0 $ equal to XRinput2
XMcczb ZB F2 NB VSS sg13_hv_nmos w=60u l=0.5u ng=6 $ same gate as XMsense2, drain matched
.ends
