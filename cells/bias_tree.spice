.subckt bias_tree IREF IB_A IB_B IB_DAC1 IB_DAC2 IB_CM VDD VSS

* REFERENCE
* Self-cascode diode, five 10 uA units. The lower device sits near 0.3 V at
* the triode edge, so the copies hold down to 0.6 V with no cascode bias branch.
XMrt IREF IREF rmid VSS sg13_hv_nmos w=40u l=1u ng=5 $ five upper units
XMrb rmid IREF VSS VSS sg13_hv_nmos w=10u l=3u ng=5 $ five lower units
* The supply and reference ramp at start-up stopped with 'timestep too small' at
* IREF, whose only capacitance was its wire load. 1 pF lets it rise smoothly.
XCref IREF VSS cap_cmim w=26u l=26u $ 1 pF

* CONVEYOR BIAS
XMat IB_A IREF amid VSS sg13_hv_nmos w=16u l=1u ng=2 $ 20 uA, two units
XMab amid IREF VSS VSS sg13_hv_nmos w=4u l=3u ng=2 $ 20 uA, two units
XMbt IB_B IREF bmid VSS sg13_hv_nmos w=16u l=1u ng=2 $ 20 uA, two units
XMbb bmid IREF VSS VSS sg13_hv_nmos w=4u l=3u ng=2 $ 20 uA, two units

* DAC BUFFER BIAS
XMd1t IB_DAC1 IREF d1mid VSS sg13_hv_nmos w=8u l=1u ng=1 $ 10 uA unit
XMd1b d1mid IREF VSS VSS sg13_hv_nmos w=2u l=3u ng=1 $ 10 uA unit
XMd2t IB_DAC2 IREF d2mid VSS sg13_hv_nmos w=8u l=1u ng=1 $ 10 uA unit
XMd2b d2mid IREF VSS VSS sg13_hv_nmos w=2u l=3u ng=1 $ 10 uA unit

* CM_REF BIAS
XMct IB_CM IREF cmid VSS sg13_hv_nmos w=8u l=1u ng=1 $ 10 uA unit
XMcb cmid IREF VSS VSS sg13_hv_nmos w=2u l=3u ng=1 $ 10 uA unit

* WIRE LOADS
XW1 IREF VSS cparasitic c=40f
.ends
