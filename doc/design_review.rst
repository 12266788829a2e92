Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete cases by hand
with the kit's model parameters and ran no simulation. A second reading of the changed plan added R11 to R15,
and a later reading added S1 to S3. The review of the first cut added C1 to C6, the crossings among them, and
the two reviews of the plan's section on THD and DR after the first cut added F1 to F5 and G1 to G5. H1 to
H3 came from runs of the landed design at every code and away from the sign-off corners. Each
finding below keeps its failing case, the change made, and the test or run that covers it, with its result
where it has been run. Results name the bench and the corner. Unless a row says otherwise they come from the
run of ``.ci/run`` on commit d94201f on 2026-12-25, in which every filter bench and the conveyor bench
simulated the drawn core, extracted, in both conveyors, and the other blocks as schematics; the block benches
pair_dc, cm_ref_dc, dac_dc, bias_dc and buffer_loop simulate schematics only.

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
     - thd bench prints ``sense_min_ua`` (least sense-device current over a period, above zero) at every corner (own row sense_current). It is 25.8, 27.9, 14.8 and 47.2 uA at tt, ss_cold, ss_hot and ff_cold, and at least 8.7 uA over the 20 mismatch samples at tt. The first cut gave 8.9 uA at tt and 0.05 nA in one sample.
   * - R2
     - Mobility reduction leaves HD2 in pair A, about -33 dB at OUT with a 1.2 V mean overdrive.
     - blocker
     - Pairs run at the lowest overdrive that keeps triode, about 0.5 V at VCMO.
     - pair_dc bench prints the cross term at every corner. thd bench prints ``hd2_dbc``. The cross term is +3.3 uA/V2 at tt against a K of 647 uA/V2. HD2 is -59.9, -64.3, -60.6 and -43.2 dBc at tt, ss_cold, ss_hot and ff_cold (-35.8 dBc at tt in the first cut); the thd row is pending at ff_cold and ss_cold with its cause in the design notes.
   * - R3
     - The output noise budget did not close bottom-up (28 to 48 nA, DR 53 to 56 dB).
     - blocker
     - Bottom-up noise table, follower tails of 40 uA, degenerated PMOS copies, C1 and C2 raised to 15.4 and 12.6 pF in the plan, 13.9 pF each in the first cut for Q.
     - dynamic_range bench prints the noise of each group. At tt the output noise is 53.7 nA: copies of B 38.5, conveyor A 29.3, followers of B 19.1, pair B 11.6, pair A 6.7 and references 2.2 nA (62 nA in the first cut). The dynamic_range row is pending at tt and ss_hot (F1).
   * - R4
     - The conveyor bench held Z at 0 V, which leaves the NMOS copy at zero VDS and reads a gain of 0.5.
     - blocker
     - Z outputs held at their operating voltages, Y at VCMO, the pair on at mid-code gates, P driven through 25 ohm.
     - conveyor bench prints both single-path gains and the least Z-leg margin. The least Z-leg margin is 0.132, 0.180, 0.139 and 0.125 V at tt, ss_cold, ss_hot and ff_cold (own row z_leg_margin), and the single-path gains at tt are 0.998 and 1.000.
   * - R5
     - A state with both X stages cut off gives zero output and no restoring force, and VG1 lagged VG2 at power-up.
     - major
     - VG2 is driven by a buffer matched to VG1's. Start-up clamps pull V1 and V2 back from either rail (S1). The function bench starts from a supply ramp at every corner.
     - function_corners. A run from forced node voltages at ff_cold. The function bench starts four filters at every corner, one a run: a supply ramp with the code set late, a reference arriving 5 us after the supply ramp ends, and V1 and V2 held at VDD and at VSS for 3 us by bench switches and let go. All four give 13.35, 13.33, 13.28 and 13.39 dB at tt, ss_cold, ss_hot and ff_cold, so function_corners is met at every corner. Before the low-side clamps the start from VSS gave 2.5 dB at ff_cold (S1).
   * - R6
     - Gate coupling of pair A's channel charge into VG1 and VG2 gives HD2 of -52 to -46 dB.
     - major
     - Matched buffers for VG1 and VG2, equal isolation and decoupling, a tie of at least 10 pF.
     - thd bench prints the f0 component of v(VG1) - v(VG2). At 0.5 Vpp it is 0.029, 0.019, 0.071 and 0.025 mV at tt, ss_cold, ss_hot and ff_cold.
   * - R7
     - A 50 ohm source gives -49 dB of HD2 and moves f0 by -5 to -9%.
     - major
     - At most 25 ohm per pin, and every bench uses 25 ohm. X impedance at most 10 ohm at f0.
     - thd at ss_cold and ff_cold, tuning at every corner. THD is -45.96 dB at ss_cold and -42.9 dB at ff_cold, pending with the thd row. Tuning and q_mid are met at every corner. The X impedance (own row x_impedance) is 8.9, 8.3, 14.8 and 6.8 ohm at tt, ss_cold, ss_hot and ff_cold, pending at ss_hot.
   * - R8
     - The tuning span was 3.3, not 2.5, so f0 at code 0 reached 0.80 MHz at ff_cold.
     - major
     - DAC ratio of 9.5 (code 0 at 0.0158 VDD), pair W/L chosen to balance the two ends.
     - tuning at ff_cold and ss_hot. At tt f0 runs from 0.376 MHz (code 0) to 3.66 MHz (code 31). At ff_cold it runs from 0.688 to 7.10 MHz and at ss_hot from 0.222 to 2.14 MHz, against 0.8 and 1.8 MHz. The code sweep (bench codes at the four corners, ``make codes_corners``, commit f116d04) finds f0 rising with every code at every corner, from 0.408 to 4.14 MHz at ss_cold as well, with Q from 0.91 to 1.04. At the crossings the tuning bench gives 0.249 to 2.50 MHz with ff devices, wcs passives, 85 C and 3.0 V, and 0.501 to 5.09 MHz with ss devices, bcs passives and -40 C (C3).
   * - R9
     - The X impedance lags each device's current, so Q reached 1.26 to 1.34 at ff_cold.
     - major
     - Conveyor bandwidth 50 MHz at ss, follower 100 MHz, X impedance 10 ohm, design Q 0.90.
     - q_mid at every corner, conveyor bench with the pair on. Q is 1.003, 0.998, 1.002 and 1.003 at tt, ss_cold, ss_hot and ff_cold, and the conveyor bandwidth of the extracted core is 281 to 300 MHz.
   * - R10
     - function_typical needs Q of at least 0.91 at tt. A pair device wider than 10 um leaves the model's range.
     - minor
     - Design Q rises to about 1.0 with the conveyor phase. Pair devices use two fingers.
     - function at tt. function_typical is 13.35 dB at tt against 12 dB.
   * - R11
     - No headroom for the X and Z stacks at the lowest V2 at ss_cold (the ZB leg cut at 0.24 V of input).
     - blocker
     - VBOT is a replica of the stack at its peak current, series sensing, VG1 at the top code raised to VDD - 0.1 V.
     - thd bench prints the least vds - vdsat of the X-stage and Z-leg devices over a period, and names the device and the instant. It is 0.074, 0.073, 0.056 and 0.014 V at tt, ss_cold, ss_hot and ff_cold (own row stack_headroom, met), and at least 0.064 V over the 20 mismatch samples at tt. The first cut gave -0.039 V at tt.
   * - R12
     - A resistor drop for the half-window followed the resistor corner, so V2 passed VTOP at ff_cold.
     - major
     - VCMO from VTOP and VBOT through a ratio of equal resistors.
     - cm_ref_dc bench prints VTOP, VBOT and VCMO at every corner, VBOT from a replica of the conveyor's own Z-leg stack. At ss_cold VTOP, VBOT and VCMO are 1.268, 0.559 and 0.952 V, and at ff_cold 1.752, 0.607 and 1.415 V. The window bottom's margin is 0.346, 0.063, 0.197 and 0.478 V at tt, ss_cold, ss_hot and ff_cold (own row window_bottom, met). The first cut's stale replica gave -0.099 V at ss_cold (design notes, window bottom from a stale replica).
   * - R13
     - The body effect between VTOP and VCMO makes r about 3, not 2.5, so the noise rose to 25 nA.
     - major
     - Noise and IX recomputed with r about 3. DR recorded as the tightest row.
     - pair_dc bench prints g1, g2 and r at every corner, and r = g2/G is held to at most 3 (own row pair_r_ratio). r is 2.06 at tt, 1.95 at ss_cold, 2.63 at ss_hot and 1.55 at ff_cold (signoff sim of pair_dc at the four corners, commit fa5bfc4). It reaches 3.003 with ff devices at 85 C and 3.0 V (C4).
   * - R14
     - At code 31 the peak channel current exceeded a K-only IX, so the X stages cut off at the top code.
     - major
     - IX from a replica with its gate at VG1 and the half-window across its channel.
     - thd bench ``sense_min_ua``. A large-signal run at code 31 at tt and ff_cold. sense_min_ua as for R1. At code 31 and 0.5 Vpp at f0 (bench thd_code31, ``make code31``, extracted core, commit d94201f) the least sense current is 41.2 uA at tt (f0 3.36 MHz) and 74.8 uA at ff_cold (6.55 MHz), so the X stages do not cut off at the top code. THD there is -38.4 dB at tt and -37.5 dB at ff_cold, nearly all HD2, and the least stack margin is 0.030 V at tt and -0.049 V at ff_cold, both in conveyor A's X-stage input device XMinput1: with pair A's gates 0.1 V above the string's levels (G5), pair A's VG1 reaches 3.25 V at code 31 and tt, and its channel and X stage lose the room they had (after the first THD attempt, commit deb64d4, the same run gave -44.2 and -37.6 dB). No row bounds THD at code 31; the datasheet gives it. The isolbox with pair A's bulk on P, which the plan names for this case, is not built. The model (``make model_records``, commit 741e711) puts the class-A clip at 494, 282 and 205 mV peak differential at codes 0, 16 and 31 at tt, about 10% under the transistor filter's at mid code.
   * - R15
     - Two buffers at 3 mV offset sigma move f0 at code 0 by 7.5% at 3.6 V.
     - minor
     - Each buffer's offset is budgeted at 1.9 mV sigma.
     - Tuning at ff_cold, code 0, over 20 seeds (tuning bench, ``make code0``, extracted core, commit d94201f). f0 at code 0 is 0.6675 MHz without mismatch. Over the 18 samples that ran its mean is 0.655 MHz and its sigma 0.046 MHz (7.0%), and the worst sample gives 0.746 MHz against 0.8 MHz. Two samples (7 and 9) failed their run: the operating point at code 31, solved from mid code's state inside the tuning deck, fell back to ngspice's transient operating point (C7). After the first THD attempt (commit deb64d4) the same run gave a sigma of 14.5% and a worst of 0.790 MHz. The buffer offset sigma of the first cut is 1.27 mV from a quick mismatch run outside the benches.
   * - S1
     - With V1 and V2 near VDD (late IREF, or the end of an overload) both X stages are cut off and the loop can stay dead.
     - major
     - A PMOS clamp from each of V1 and V2 to VSS with its gate at VCMO, which conducts only about one PMOS threshold above VCMO, so it pulls a node back into the window and leaks 0.2 pA in normal operation. The mirror case, V1 and V2 near VSS, floors both X stages and held the filter dead at ff_cold, so an NMOS clamp from VDD into each node, gated by the window top VTOP, conducts only about VTN below VTOP. The function figure is the worst of four starts, two of them with V1 and V2 let go from a rail and one with a late reference.
     - Fixed. Without the clamps the first whole-filter operating point found the dead state with V1 and V2 near 3.25 V. With the high-side clamps alone the start from VSS gave 2.5 dB at ff_cold. With both pairs all four starts give 12.97 dB at tt, 12.99 dB at ss_cold and ss_hot, and 12.84 dB at ff_cold.
   * - S2
     - The drawn core is held only to its 20 MHz bandwidth, so a layout that halves the conveyor bandwidth lifts Q at ff_cold to about 1.36 unseen.
     - major
     - The drawn core's gain row joins its configuration, and the filter benches run with the extracted core.
     - Built. ``signoff/dccii_core.toml`` holds the core's own conveyor_bandwidth (281 to 300 MHz extracted), and every filter bench and conveyor_gain in ``signoff/tavdcc.toml`` simulate the extracted core in both conveyors. Q at ff_cold is 1.003.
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
     - Tuning bench at ff_cold over 20 samples (``make code0``, commit deb64d4): worst 0.790 MHz, mean 0.666 MHz. f0 at mid code follows f0 at code 0 with a correlation of 0.94. On the present design (extracted core, commit d94201f) the spread has halved to 7.0% and the worst of 18 samples is 0.746 MHz (R15); no change was made for it, and the model gives the buffers' share at their 1.9 mV budget as 4.9% at ff_cold (``make model_records``, commit 741e711).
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
   * - C5
     - dynamic_range at tt, first cut: the fixed steps jumped from 0.25 V to 0.4 V across the class-A clip and interpolated towards the collapsed output of the larger step, so the figure landed about 1.2 dB below the output at 1% THD.
     - major
     - The steps now rise through 0.15, 0.25, 0.4 and 0.6 V and stop at the first over 1%, and three bisections then halve the bracket; where the output falls across the last bracket the output of the step under 1% is taken.
     - tests/test_measurements.py: a smooth curve that crosses 1% between two steps (bisected to 30 uA within 0.5%), a curve whose larger step collapses (the clip found at 32 to 34 uA against 25 uA from the fixed steps alone), steps that never cross, a first step already over 1%, a step that left no run. In CI the last bisection step lies at 0.306, 0.269, 0.306 and 0.306 V peak differential at tt, ss_cold, ss_hot and ff_cold.
   * - C6
     - pair_dc, dac_dc and bias_dc ran in no CI run, since signoff runs only the benches that a row uses, yet the review table quoted them as from CI.
     - minor
     - Each has an own row with a plain pass condition: pair_r_ratio (r = g2/G at most 3), dac_tap_error (at most 1%), bias_copy_error (at most 2%); cm_ref_dc has window_bottom and buffer_loop buffer_stability.
     - In CI: pair_r_ratio 2.06, 1.95, 2.63 and 1.55; dac_tap_error 0.425% at every corner; bias_copy_error 1.10, 0.83, 0.77 and 1.44% at tt, ss_cold, ss_hot and ff_cold.
   * - F1
     - ss_hot, mid code: IX follows K, so the class-A clip and the 1% point fall to about 32 uA peak, and a noise target of 40 nA set at tt gives 55 dB there.
     - blocker
     - The noise target is set at each corner as the rms 1% current over 891 (59 dB). Each DR attempt records its noise by group and its 1% current at tt and ss_hot.
     - dynamic_range bench at every corner prints the noise by group and the 1% current. The extracted core's targets, noise and DR are in the record "Dynamic range, attempt 3"; the noise exceeds the target at tt, ss_cold and ss_hot, and the row is pending at tt and ss_hot.
   * - F2
     - tt and ss_hot: moving the sensing to the PMOS side still folds one branch into an NMOS sink, and 27 nA of the first cut's groups survive it.
     - major
     - Not attempted: the move of the sensing to the PMOS side was dropped (G2, G4), so the NMOS copies of B stay and were degenerated by 135 ohm instead.
     - dynamic_range groups after each attempt (records "Dynamic range, attempt 1" and "attempt 3"): the copies of B are the largest group, and at ss_hot they alone exceed the target for the whole.
   * - F3
     - ss_cold at the 1% point: the PMOS stack with degeneration in series sensing needs 2.07 V.
     - major
     - The PMOS sensing that made this stack was dropped with F2. stack_headroom covers every X-stage and Z-leg stack, NMOS and PMOS, at its own peak.
     - thd bench stack_headroom at every corner: 0.074, 0.073, 0.056 and 0.014 V, met; dynamic_range at ss_cold 58.2 dB.
   * - F4
     - ss_cold: pair A's gate drive with its channel common mode has no headroom and must be one wideband driver.
     - major
     - Dropped: an ideal drive on a scratch copy made HD2 worse by 2.7 to 8.6 dB at tt.
     - None, the measure was dropped. The short conveyor bench splits pair A's residual and A's copy term, which covers what replaced it.
   * - F5
     - Eight HD2 mechanisms at -56 dBc each sum to -37.9 dB in phase, so a per-term budget alone does not hold the row.
     - major
     - The phasor sum of the loop model, with HD3, at most -49 dB at every corner; each of the four remaining terms at most -56 dBc.
     - conveyor_hd (``make conveyor_hd CORNER=ff_cold``, schematic, attempt 3, commit e239224): A's copy, X node and pair -51.3, -57.9 and -52.2 dBc at OUT, B's -51.5, -51.6 and -49.9 dBc, so the budget is not met at ff_cold; the thd bench gives the sum, -42.9 dB at ff_cold (pending).
   * - G1
     - Conveyor A's ZA NMOS copy peaks at about 1.8 IX when V1 is at VCMO, so 0.3 to 0.4 V of degeneration does not fit at ss_cold.
     - major
     - Degeneration of 135 ohm under every NMOS mirror device, about 0.1 V at IX, sized from the worst stack; the window bottom uses the conveyor's own Z-leg stack with it (R12).
     - thd bench stack_headroom names the device and the instant of the worst margin: A's XMinput1 at tt and ff_cold, A's XMpzb at ss_cold and ss_hot, all positive. window_bottom met at every corner.
   * - G2
     - A mirror that both branches pass also lags with its current; a sense mirror three times wider would give about -39 dBc.
     - major
     - Every mirror in a branch budgeted as its own term. The fold mirror that only branch 1 passes went to L 0.4 um at the same W/L; the shared NMOS mirror kept its length; no sense mirror moved to the PMOS side.
     - conveyor_hd's copy terms at ff_cold (schematic): -47.6 dBc (A) and -48.0 dBc (B) with the fast fold of attempt 1, -51.3 and -51.5 dBc after attempt 3 (design notes, THD and dynamic range attempts).
   * - G3
     - A short NMOS mirror loses gain, linearity and matching: 1.6 to 2.4% of static error and 0.67% of length mismatch at 0.45 um.
     - major
     - Each mirror diode shares its drain voltage with its copies through a cascoded diode on the same bias; the NMOS mirrors keep their lengths.
     - conveyor_gain at every corner on the extracted core, 0.9971 to 0.9987, and the own row conveyor_gain_mismatch over 20 samples at tt, 0.9931 to 1.013, both met.
   * - G4
     - Class AB fails thd_mismatch from the N and P halves' length mismatch and gives back the room at the window bottom.
     - blocker
     - Class AB is not an attempt; DR stays class A and its analysis is in the design notes.
     - None for a dropped fallback. The DR attempts record their noise by group and 1% current.
   * - G5
     - Lowering the window raises every branch current, IX, the noise power and every copy term, and with more IX in A the power reaches 7.4 to 7.8 mW.
     - major
     - Only the pair that needs it moves: pair A's gates about 0.1 V up, pair B's about 0.1 V down from tune_dac with the same VG1 - VG2, IX_A 11 units and IX_B 9.
     - power at tt 7.10 mW against 7.2 mW; the dynamic_range groups above (F1); dac_dc at tt: pair A's gates 106.9 mV up, pair B's 107.2 mV down, VG1 - VG2 of the two pairs within 0.35 mV.
   * - C7
     - ff_cold, 20 fixed-seed samples, tuning bench (``make code0``, commit d94201f): in samples 7 and 9 the operating point at code 31, which the tuning deck solves from mid code's settled state after altering the code pins, failed through gmin and source stepping (a singular node in the string's switch tree) and fell back to ngspice's transient operating point, which the runner rejects.
     - major
     - Each code of the tuning bench, and of the model bench's transistor filter, starts from its own start-up ramp, as the code sweep does (C1).
     - tuning and model at every corner in CI.
   * - H1
     - Power at tt rose with the code to 9.50 mW at code 31: cm_ref's IX replica took VG1.
     - major
     - Replica gate on the string's mid-code tap; the power bench takes codes 0, 16 and 31.
     - power in CI; ``make power_codes``.
   * - H2
     - Mismatch THD ran at tt only; at the other three corners and at 3.0 V, -40 C the worst of 20 samples exceeds -40 dB.
     - major
     - None kept after three attempts; the rows are pending.
     - thd_mismatch_corners in CI; ``make crossings_thd``.
   * - H3
     - The thd pending entry gave -42.9 dB at ff_cold as the worst; 3.0 V, -40 C with ff or tt devices is worse.
     - minor
     - The pending entry and datasheet name those points and ss, 3.6 V, 85 C.
     - ``make crossings_thd``.
