Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete cases by hand
with the kit's model parameters and ran no simulation. A second reading of the changed plan added R11 to R15,
and a later reading added S1 to S3. Each finding below keeps its failing case, the change made, and the test
or run that covers it, with its result where it has been run. Results name the bench and the corner; all of
them come from the schematic (no block is drawn yet), from the run of ``.ci/run`` on commit 0d295b1 on
2026-12-25 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R1
     - Class-A X stage clips at ff_cold, mid code: the VG1 device carried 206 uA peak against a fixed 150 uA bias.
     - blocker
     - The channel window hangs from VG2 through a replica, and IX comes from a pair-sized replica, so IX scales with K.
     - thd bench prints ``sense_min_ua`` (least sense-device current over a period, above zero) at every corner. At tt the least sense current is 8.9 uA (own row sense_current). At ss_cold, ss_hot and ff_cold it is 4.0, 1.9 and 22.4 uA. In one of the 20 mismatch samples at tt it falls to 0.05 nA, so the X stage nearly cuts off (design notes, THD).
   * - R2
     - Mobility reduction leaves HD2 in pair A, about -33 dB at OUT with a 1.2 V mean overdrive.
     - blocker
     - Pairs run at the lowest overdrive that keeps triode, about 0.5 V at VCMO.
     - pair_dc bench prints the cross term at every corner. thd bench prints ``hd2_dbc``. The cross term is +3.3 uA/V2 at tt against a K of 647 uA/V2. HD2 is -35.8 dBc at tt, and the thd row is pending with its cause in the design notes.
   * - R3
     - The output noise budget did not close bottom-up (28 to 48 nA, DR 53 to 56 dB).
     - blocker
     - Bottom-up noise table, follower tails of 40 uA, degenerated PMOS copies, C1 and C2 raised to 15.4 and 12.6 pF in the plan, 13.9 pF each in the first cut for Q.
     - dynamic_range bench prints the noise of each group. At tt the output noise is 62 nA: copies of B 43, conveyor A 31, followers of B 28, pair B 13, pair A 6 and references 6 nA. The dynamic_range rows are pending.
   * - R4
     - The conveyor bench held Z at 0 V, which leaves the NMOS copy at zero VDS and reads a gain of 0.5.
     - blocker
     - Z outputs held at their operating voltages, Y at VCMO, the pair on at mid-code gates, P driven through 25 ohm.
     - conveyor bench prints both single-path gains and the least Z-leg margin. At tt the least Z-leg margin is 0.091 V and the single-path gains are 0.998 and 1.002 (own row z_leg_margin).
   * - R5
     - A state with both X stages cut off gives zero output and no restoring force, and VG1 lagged VG2 at power-up.
     - major
     - VG2 is driven by a buffer matched to VG1's. Start-up clamps pull V1 and V2 back from either rail (S1). The function bench starts from a supply ramp at every corner.
     - function_corners. A run from forced node voltages at ff_cold. The function bench now starts four filters at every corner: a supply ramp, a reference arriving 5 us after the supply ramp ends, and V1 and V2 let go from VDD and from VSS with the supply up. At tt all four give 12.97 dB, at ss_cold and ss_hot 12.99 dB, at ff_cold 12.84 dB, so function_corners is met at every corner. Before the low-side clamps the start from VSS gave 2.5 dB at ff_cold (S1).
   * - R6
     - Gate coupling of pair A's channel charge into VG1 and VG2 gives HD2 of -52 to -46 dB.
     - major
     - Matched buffers for VG1 and VG2, equal isolation and decoupling, a tie of at least 10 pF.
     - thd bench prints the f0 component of v(VG1) - v(VG2). At tt the f0 component of v(VG1) - v(VG2) is 0.084 mV at 0.5 Vpp.
   * - R7
     - A 50 ohm source gives -49 dB of HD2 and moves f0 by -5 to -9%.
     - major
     - At most 25 ohm per pin, and every bench uses 25 ohm. X impedance at most 10 ohm at f0.
     - thd at ss_cold and ff_cold, tuning at every corner. THD is -31.7 dB at ss_cold and -31.4 dB at ff_cold, pending with the thd row. Tuning and q_mid are met at every corner. The X impedance is 11.3, 10.0 and 15.6 ohm at tt, ss_cold and ss_hot against the 10 ohm budget, pending.
   * - R8
     - The tuning span was 3.3, not 2.5, so f0 at code 0 reached 0.80 MHz at ff_cold.
     - major
     - DAC ratio of 9.5 (code 0 at 0.0158 VDD), pair W/L chosen to balance the two ends.
     - tuning at ff_cold and ss_hot. At tt f0 runs from 0.376 MHz (code 0) to 3.66 MHz (code 31). At ff_cold it runs from 0.688 to 7.10 MHz and at ss_hot from 0.222 to 2.14 MHz, against 0.8 and 1.8 MHz. The code sweep (bench codes at the four corners, ``make codes_corners``, commit f116d04) finds f0 rising with every code at every corner, from 0.408 to 4.14 MHz at ss_cold as well, with Q from 0.91 to 1.04. At the crossings the tuning bench gives 0.249 to 2.50 MHz with ff devices, wcs passives, 85 C and 3.0 V, and 0.501 to 5.09 MHz with ss devices, bcs passives and -40 C (C3).
   * - R9
     - The X impedance lags each device's current, so Q reached 1.26 to 1.34 at ff_cold.
     - major
     - Conveyor bandwidth 50 MHz at ss, follower 100 MHz, X impedance 10 ohm, design Q 0.90.
     - q_mid at every corner, conveyor bench with the pair on. Q is 0.985 at tt. Q is 0.991 at ss_cold, 0.983 at ss_hot and 0.994 at ff_cold, and the conveyor bandwidth is 150 to 183 MHz.
   * - R10
     - function_typical needs Q of at least 0.91 at tt. A pair device wider than 10 um leaves the model's range.
     - minor
     - Design Q rises to about 1.0 with the conveyor phase. Pair devices use two fingers.
     - function at tt. function_typical is 12.97 dB at tt against 12 dB.
   * - R11
     - No headroom for the X and Z stacks at the lowest V2 at ss_cold (the ZB leg cut at 0.24 V of input).
     - blocker
     - VBOT is a replica of the stack at its peak current, series sensing, VG1 at the top code raised to VDD - 0.1 V.
     - thd bench prints the least vds - vdsat of the X-stage and Z-leg devices over a period. At tt the least vds - vdsat is -0.039 V, in the Z-leg PMOS copies, and the largest |v(X1) - v(X2)| is 2.1 mV. Own row stack_headroom, pending.
   * - R12
     - A resistor drop for the half-window followed the resistor corner, so V2 passed VTOP at ff_cold.
     - major
     - VCMO from VTOP and VBOT through a ratio of equal resistors.
     - cm_ref_dc bench prints VTOP, VBOT and VCMO at every corner. At tt VTOP, VBOT and VCMO are 1.560, 0.741 and 1.242 V. At ss_cold they are 1.268, 0.721 and 0.952 V, at ss_hot 1.372, 0.710 and 1.074 V, and at ff_cold 1.752, 0.788 and 1.415 V. VCMO - 0.33 V lies 0.099 V below VBOT at ss_cold (own row window_bottom, pending).
   * - R13
     - The body effect between VTOP and VCMO makes r about 3, not 2.5, so the noise rose to 25 nA.
     - major
     - Noise and IX recomputed with r about 3. DR recorded as the tightest row.
     - pair_dc bench prints g1, g2 and r at every corner, and r = g2/G is held to at most 3 (own row pair_r_ratio). r is 2.06 at tt, 1.95 at ss_cold, 2.63 at ss_hot and 1.55 at ff_cold (signoff sim of pair_dc at the four corners, commit fa5bfc4). It reaches 3.003 with ff devices at 85 C and 3.0 V (C4).
   * - R14
     - At code 31 the peak channel current exceeded a K-only IX, so the X stages cut off at the top code.
     - major
     - IX from a replica with its gate at VG1 and the half-window across its channel.
     - thd bench ``sense_min_ua``. A large-signal run at code 31 at tt and ff_cold. sense_min_ua as for R1. At code 31 and 0.5 Vpp at f0 (bench thd_code31, ``make code31``, commit deb64d4) the least sense current is 22.7 uA at tt (f0 3.66 MHz) and 43.1 uA at ff_cold (7.10 MHz), so the X stages do not cut off at the top code. THD there is -44.2 dB at tt and -37.6 dB at ff_cold, and the least stack margin -0.032 and -0.003 V, from the Z-leg PMOS copies in triode as at mid code (stack_headroom, pending). At mid code the output collapses at 0.4 V peak differential (design notes).
   * - R15
     - Two buffers at 3 mV offset sigma move f0 at code 0 by 7.5% at 3.6 V.
     - minor
     - Each buffer's offset is budgeted at 1.9 mV sigma.
     - Tuning at ff_cold, code 0, over 20 seeds (tuning bench, ``make code0``, commit deb64d4). f0 at code 0 is 0.688 MHz without mismatch. Over the 20 samples its mean is 0.666 MHz and its sigma 0.097 MHz (14.5%), and the worst sample gives 0.790 MHz against 0.8 MHz, so tuning_low holds in every sample. VG1 - VG2 at mid code spreads only 1.7 mV sigma over the same samples, so the buffers keep to their budget and the spread comes from elsewhere (C2). The buffer offset sigma of the first cut is 1.27 mV from a quick mismatch run outside the benches.
   * - S1
     - With V1 and V2 near VDD (late IREF, or the end of an overload) both X stages are cut off and the loop can stay dead.
     - major
     - A PMOS clamp from each of V1 and V2 to VSS with its gate at VCMO, which conducts only about |VTP| above VCMO, so it pulls a node back into the window and leaks 0.2 pA in normal operation. The mirror case, V1 and V2 near VSS, floors both X stages and held the filter dead at ff_cold, so an NMOS clamp from VDD into each node, gated by the window top VTOP, conducts only about VTN below VTOP. The function figure is the worst of four starts, two of them with V1 and V2 let go from a rail and one with a late reference.
     - Fixed. Without the clamps the first whole-filter operating point found the dead state with V1 and V2 near 3.25 V. With the high-side clamps alone the start from VSS gave 2.5 dB at ff_cold. With both pairs all four starts give 12.97 dB at tt, 12.99 dB at ss_cold and ss_hot, and 12.84 dB at ff_cold.
   * - S2
     - The drawn core is held only to its 20 MHz bandwidth, so a layout that halves the conveyor bandwidth lifts Q at ff_cold to about 1.36 unseen.
     - major
     - The drawn core's gain row joins its configuration, and the filter benches run with the extracted core.
     - Not built yet: the core is not drawn. Listed as pending.
   * - S3
     - A VCMO midpoint between VTOP and VBOT widens the window with supply, so IX breaks the power row or the THD row.
     - major
     - The half-window is 3/16 of VDD - VTOP, from a ratio of equal rhigh units that an amplifier hangs from VTOP, and the IX replica sees the same voltage across its channel. VBOT stays a headroom check (own row window_bottom).
     - Fixed. At tt the half-window is 0.318 V, IX is 32 uA per pin and the filter draws 6.02 mW against 7.2 mW. At ss_cold, ss_hot and ff_cold the half-window is 0.316, 0.298 and 0.337 V and IX is 38.5, 20.3 and 53.5 uA per pin. IX over the peak channel current is 1.15 to 1.18 at every corner.
   * - C1
     - ff_cold, code sweep: the start-up ramp at code 15 stopped near 1.4 V of supply with 'timestep too small' at IREF, and Newton from code 16's settled state failed through gmin and source stepping, so no sweep covered every code.
     - major
     - The solution at that step is NaN. IREF is named only because it is the first node that ngspice checks, and with the nodes numbered in another order the same runs stop at the same instant at the input pin. With 20 ns steps 4 of 32 codes stopped at ff_cold, 3 without the 10 Mohm reference impedance and 2 with a plain reference diode. The start-up ramp now takes steps of at most 10 ns, and the sweep starts each code from its own ramp (design notes, Records and crossings).
     - Fixed. Bench codes at the four corners (``make codes_corners``, commit f116d04): 0 of 32 codes failed at each corner. With 10 ns and with 5 ns steps no code stopped at ff_cold (start-up deck alone).
   * - C2
     - ff_cold, code 0, 20 fixed-seed samples: f0 spreads with a sigma of 14.5%, twice what R15 allowed for the buffers, and the worst sample comes within 1.3% of the 0.8 MHz limit. A normal fit puts about 8% of parts above it.
     - major
     - None yet. At code 0 each pair device conducts about ten times G, so the mismatch between the two devices of a pair and between the X1 and X2 copies of its conveyor acts about ten times over on G, as an offset in the effective gate difference. Larger pair devices, or a code 0 tap about one sigma lower, are the candidates.
     - Tuning bench at ff_cold over 20 samples (``make code0``, commit deb64d4): worst 0.790 MHz, mean 0.666 MHz. f0 at mid code follows f0 at code 0 with a correlation of 0.94.
   * - C3
     - Crossings: ss devices with bcs passives at -40 and 85 C, ff devices with wcs passives at 3.6 V and -40 C and at 3.0 V and 85 C, ff devices at 85 C and 3.0 V, and ss_cold. The X impedance is 14.3 to 15.1 ohm at the three hot crossings and the window bottom -0.102 V with ss devices and bcs passives, cold.
     - major
     - None here. Both are the pending rows x_impedance and window_bottom, with their causes unchanged by the crossings. Every block works at every crossing, and every other row of the block benches and the tuning bench is met there.
     - Block benches and tuning at each crossing (``make crossings``, commit fa5bfc4), table in the records.
   * - C4
     - ff devices at 85 C and 3.0 V, with either passive corner: r of the pair is 3.003 against the own row's 3.
     - minor
     - None. The pair_dc bench centres its channels at 0.833 VDD - 1.6 V (0.90 V at 3.0 V), while cm_ref gives 1.19 V at that crossing, and r falls as the channel voltage rises, so the bench overstates r there. A pair bench on cm_ref's own VCMO would settle it.
     - pair_dc at the crossings (``make crossings``, commit fa5bfc4). At the four corners pair_r_ratio is met (1.55 to 2.63).
