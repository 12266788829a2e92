Design notes
============

Each note is a design failure, with its cause and the fix. A note's figures come from the run that it
names. Where a note names none, they come from the schematic at tt, from the run of ``.ci/run`` on commit
0d295b1 on 2026-12-25 (the first cut). The present design's figures, with the drawn core extracted in both
conveyors, are those of the README, from the run of ``.ci/run`` on commit d94201f; the section "THD and
dynamic range attempts" ends with them.

Reference and window
--------------------

- **VCMO at the window midpoint.** With VCMO halfway between VTOP and VBOT, the window widened with the
  supply, because VTOP follows VG2 and VBOT does not. The IX replica then ran at about 230 uA at tt
  against a budget of 155 uA. The half-window is now held at 3/16 of VDD - VTOP with a ratio of equal
  rhigh units that an amplifier hangs from VTOP, and the same voltage lies across the IX replica. The
  cm_ref_dc bench gives VTOP, VBOT and VCMO of 1.560, 0.741 and 1.242 V at tt.
- **Half-window from a resistor drop.** A fixed current into one rppd gave a half-window that followed
  the resistor corner by about 11%. The ratio of equal units above removes it.
- **VCMO follows the IX load.** VCMO moves 39 to 52 mV into 100 kohm. Nothing in the filter loads it
  with DC current, so the follower stays at 8 uA.
- **Supply power rising with the code.** The IX replica XMix had its gate on VG1, so the sense current,
  IX_A and IX_B rose with the code, and each conveyor draws several times IX from VDD (both X stages, the
  fold and the Z legs). The power bench measured mid code only and gave 7.10 mW at tt, while code 31
  drew 9.50 mW and codes 17 to 31 were above 7.2 mW (power bench at codes 0, 16 and 31, commit 391850f).
  The replica's gate now sits on the string's mid-code tap TAP16 at every code, so IX, VCMO and the power
  hold their mid-code values, and the power bench takes the largest of codes 0, 16 and 31, each from its
  own ramp: 7.08, 7.11 and 7.11 mW at tt (commit 0fe4348; every code in ``records/power.md``). Above mid
  code the X stages' class-A margin shrinks as the pair's branch currents grow, and at code 31 a 0.5 Vpp
  input now cuts conveyor B's X stage off: THD -25.8 dB at tt and -21.2 dB at ff_cold, against -38.4 and
  -37.5 dB before (``make code31``, commit 570b47e). Holding 0.5 Vpp there would need IX to follow the
  code, which the power row does not allow. At code 0 the larger IX lowers the X impedance, and f0 at
  ff_cold rose from 0.668 to 0.703 MHz (tuning bench).
- **Start-up ramp with IX on the bare tap.** With the replica's gate on the string's mid-code tap, IX
  rose with the supply instead of waiting for the DAC buffers, and the start-up ramp stopped with
  'timestep too small' at IREF near 3.8 us in 6 of 20 mismatch samples at ff_cold (thd_mismatch_corners,
  CI run of commit 570b47e, and ``make code0`` on commit 62deafc, the same seeds), and in 4 and 2 of 20 at
  3.0 V and -40 C with ff and tt devices. Commit 391850f, before the change, started all 20 at ff_cold. An
  8 pF cap_cmim on the tap (its source is the string's 125 kohm) keeps IX about 1 us behind the supply
  and started all 20 at ff_cold; 1 pF still lost 2 (start-up ramps on scratch copies). In the CI run of
  commit de75749 all 84 thd runs started; at 3.0 V and -40 C it started 39 of the 40 samples, and
  sample 9 with tt devices still stops.

Tuning path
-----------

- **Buffer phase margin.** The first DAC buffer had 53 degrees with its real load. A Miller capacitor of
  3 pF with an rppd zero resistor of about 13 kohm gives 77 to 90 degrees at every corner (buffer_loop).
- **VG1 lagging VG2 at power-up.** VG2 came from the string top directly while VG1 waited for its buffer,
  so for a while VG1 sat below VG2 and the pair conducted the wrong way. VG2 now has its own buffer,
  matched to VG1's, with equal isolation and decoupling.

Conveyor
--------

- **Z-leg PMOS copies in triode.** The thd bench showed XMpza and XMpzb of both conveyors 20 to 40 mV
  into triode (``margin_min_v`` = -0.039 V at tt in the first cut). The bench now names the worst device
  and its instant, and the worst instant is the least branch current (29 uA at tt), not the peak. Their
  cascode gate sat 800 ohm times the current below the mirror gate, and that drop vanishes at low current,
  where the cascode's VSG is within 0.07 V of the copy's. Fix: a rhigh divider from PCAS to N1 puts the
  cascode gates (PCASG) 0.08 of PCAS - N1, about 0.15 V, lower. Its 1 uA returns through XMcopy_fold, so
  the fold diode still carries exactly the copy, and a 2 pF tie keeps PCASG on PCAS at f0. Without the tie
  the gates lagged and ss_cold fell to -0.077 V. stack_headroom is now 0.071, 0.063, 0.050 and 0.011 V at
  tt, ss_cold, ss_hot and ff_cold (thd bench on commit e239224, schematic).
- **Degenerated follower loads.** 10 kohm under each follower load mirror (0.2 V at 20 uA) lowered the
  followers' noise at ss_hot from 21 to 18 nA but moved the follower's mirror pole down. THD at ss_hot
  went from -40.6 to -37.1 dB and the 1% point from 29.0 to 24.4 uA (dynamic_range 51.5 dB). Not kept.
- **NMOS mirror degeneration against the window.** 270 ohm under every NMOS mirror device (35 mV at IX at
  tt) with the mirror drains lifted to 0.37 V cut conveyor A's sense current at ss_cold to 0.35 uA, and
  THD there fell to -33.2 dB with HD3 at -38.4 dBc. 135 ohm with the drains at 0.32 V fits every corner
  and is kept; more needs room that the 3.0 V window does not have at ss_cold.
- **Wider follower inputs.** PMOS follower inputs of 160 um by 1 um brought the X impedance at ss_hot to
  8.3 ohm, but the follower response peaked by 15 to 20 dB at every corner (conveyor bench). The follower
  loop has no compensation for a higher gain-bandwidth, so only the tail current was raised.

Whole filter
------------

- **Dead state.** The first operating point of the whole filter had V1 and V2 near 3.25 V with both
  conveyors cut off, and the loop held it. Fix: a PMOS clamp from each of V1 and V2 to VSS, gated by
  VCMO, which turns on only about one PMOS threshold above VCMO. A 1 um by 4 um clamp lost to conveyor B's Z output
  (49 uA). 20 um by 1 um, two fingers, wins and leaks 0.2 pA in normal operation.
- **Dead state from VSS at ff_cold.** With V1 and V2 let go from VSS, the X stages of both conveyors
  floor near 0.57 V, each sinks its largest current, and the Z outputs again carry nearly zero minus
  zero. At tt, ss_cold and ss_hot the loop left this state by itself; at ff_cold it stayed there with V1
  near 0.3 V, and the function bench passed the high tone as well as f0 (rejection 2.5 dB). Fix: an
  NMOS clamp from VDD into each of V1 and V2, gated by the window top VTOP, which cm_ref now brings out
  as a pin. It turns on only below VTOP - VTN, about 0.6 V under VCMO. A 10 um by 1 um clamp lifted V1
  to 0.65 V but V2 only to 0.44 V, since conveyor B, working again, sank more than the clamp gave, and
  the filter stayed dead. 40 um by 1 um, four fingers, lifts both past the floor and the filter
  recovers within 1 us (a forced-start run at ff_cold outside the benches); it passes 18 nA at the
  window bottom at tt.
- **Feedthrough above the band at code 0.** At ss_hot, code 0, the response rises again from 10 MHz
  and reaches 20.3 uA/V at 50 MHz against a band peak of 20.25 uA/V at 0.222 MHz (tuning bench, run of
  the low-side clamps, which add 0.5% there). At code 0 each pair device conducts about ten times G, and
  the conveyors' finite bandwidth lets their difference through. The tuning measurement took that edge
  for the peak and failed. It now seeks the band peak below 20 MHz and prints the worst ratio of the
  response above 20 MHz to the band peak as ``feedthrough_db``. A first search to 10 MHz cut off the
  upper edge of code 31 at ff_cold, where f0 is 7.06 MHz. No row bounds the feedthrough; a design fix
  waits for the conveyor bandwidth work.
- **Q below target.** With C1 = 15.4 pF and C2 = 12.6 pF the tuning bench measured Q = 0.89 at tt,
  marginal for the function row. C1 = C2 = 13.9 pF (design Q 1.0) gives 0.985.
- **Operating point by Newton.** Newton's method from zero fails on the whole filter at several corners,
  codes and mismatch samples, with NaN in the string resistors. ngspice then falls back to a transient
  operating point that reported success with wrong states (VCMO at 1.68 V and at 5 mV against 1.24 V).
  Its supply ramp leaves current sources at full value, which is not a power-up. The whole-filter benches
  now first simulate a supply and reference ramp at the same corner and sample, settle it, and take its
  final node voltages as .nodeset lines. A run whose log shows the transient fallback fails.
- **Reference pin without a nodeset.** The first nodesets covered only the nodes inside the filter.
  At ff_cold, and in two of the 20 mismatch samples at tt, Newton's method then started the bench's
  IREF node at zero with 50 uA forced into a diode that was still off, and ended in NaN. The reference
  and VCMO pins now get nodesets too, and every corner and sample converges.
- **Start-up ramp stops at the reference pin.** Small changes in the conveyor (a shorter fold mirror, a
  larger cascode drop, a 1 pF tie) made the supply and reference ramp of the start-up deck stop with
  'timestep too small' at IREF, at one corner or another (4.0 us at ff_cold, 4.3 us at tt, 5.3 us at
  ss_cold). The same deck passes with a 1 ns step limit, so the fault is in the step control, not the
  circuit. A 1 pF cap_cmim on IREF in the bias tree and a 2 pF tie on PCASG pass at every corner. A step
  limit in the start-up deck would remove the hazard.
- **Forced start at ss_cold without an operating point.** With the follower tails at 80 uA in four
  fingers of 10 um, Newton's method failed on the function bench's forced start at ss_cold (V1 and V2 held
  at VSS), with a singular matrix in the DAC string and buffer of that filter, and ngspice fell back to a
  transient operating point, which the runner rejects. The same operating point converged with 40 uA
  tails and with 80 uA in five fingers of 8 um, and failed with 60 and 70 uA. Like the start-up ramp, it
  is a fragile solve rather than a circuit fault. The tails are now five fingers, which converges at every
  corner. Any change of the netlist, the removal of estimated wire loads among them, should be followed by
  the function bench at every corner.
- **Nodesets under uic.** ngspice takes .nodeset values as the state at time zero of a transient with
  uic, so a power-up from zero cannot share a deck with them. The function bench finds f0 in a deck of
  its own (function_f0) and then starts from zero.

- **Bench time past the CI budget.** With the extracted core the function bench took 19 minutes at tt
  and the dynamic_range bench 17 (signoff sim, one corner, commit f528843). Two filters in one transient
  share every time step that either one's wake-up needs: the two starts from zero took 7.6 minutes
  together and 2.9 and 3.0 minutes each alone, and the two forced starts about 10 minutes together. The
  dynamic_range bench's 0.6 V step, past the class-A clip, took 8 minutes alone and lies above the
  bracket that the bisection refines. Each start of the function bench is now a deck of one filter, and
  the two of each kind run side by side, one thread each; the dynamic_range steps run one by one and end
  at the first over 1%. The function bench now takes 7 minutes at tt and the dynamic_range bench 8.5, with the same figures.
  Alone, the start from VDD at ss_cold failed its operating point (a singular node inside conveyor B in
  the forced state, then the transient fallback that the runner rejects; CI run of commit 79f0255), as
  the note above warns. The forced starts now solve no forced state: each begins at the settled
  operating point, bench switches of 100 ohm hold V1 and V2 at the rail for 3 us and open, and the
  filter has 30 us to settle from there. The held voltages are printed: 2.95 V and 0.09 V at ss_cold,
  where the filter then gives 13.33 dB from both rails (signoff sim of function at ss_cold). In CI
  (commit d94201f) both forced starts gave the ramp's figure to the last digit at every corner, so
  the settling after the switches open is now 20 us, which takes 10 us of fine steps off the longest
  run of CI (the function bench at ff_cold, 16 minutes).
  The two pairs of runs side by side broke the rule of one ngspice at a time for each bench command,
  since signoff already spreads corners and samples over the cores. The four runs now go one after
  another: 22 minutes at ff_cold alone, with the same rejection of 13.385 dB (signoff sim of function
  at ff_cold with the runner that runs them in turn), so the bench's time-out is 45 minutes.

- **VCMO loaded by the input driver.** A first function bench referred its drivers' negative
  terminals to VCMO, so the input currents, the integrator current of C1 and C2 among them, returned
  through VCMO's follower, which sinks only 8 uA. The common mode then oscillated between 0.9 and
  1.9 V with a period near 10 us, with and without the start-up clamps and with a 40 uA sink. The
  drivers now only read VCMO, as the plan's benches do, and the README says that VCMO is a reference.

Linearity and noise
-------------------

- **THD.** The thd bench gives -35.5 dB at tt (the specification's limit is -46 dB), with HD2 at
  -35.8 dBc and HD3 at -55.0 dBc. The mismatch run spreads it from -27.7 to -44.6 dB over 20 samples at
  tt, and in one sample the least sense current falls to 0.05 nA, so the X stage nearly cuts off. Each pair device carries a branch current of up to 280 uA for a 46 uA output, because
  both devices sit at about 0.4 V overdrive, so any even-order error in the X followers or in the copy
  paths (the PMOS copies in triode above) is a large share of the output. The next attempt lowers the
  common overdrive of the pairs and fixes the Z-leg cascode bias.
- **Dynamic range.** The output noise at tt is 62 nA from 0.1 to 10 MHz with the load left out, against
  a budget of 25 nA at ss_hot. By group: copies of conveyor B 43 nA, conveyor A 31 nA, followers of
  conveyor B 28 nA, pair B 13 nA, pair A 6 nA, references 6 nA. Conveyor A's devices reach OUT far
  less shaped than the budget assumed. With 1% THD near 30 uA peak this gives 50.6 dB against 58 dB
  at tt, and 48.1 dB at ss_cold, where 1% THD comes at 23 uA.
- **Large-signal collapse.** At 0.4 V peak differential the output at f0 falls from 46 to 32 uA with
  -11.5 dB of THD, and at 0.6 V to 10 uA. The dynamic_range measure first sorted its steps by output
  amplitude and so took the collapsed step for a small one. It now takes the steps in input order.
- **Fixed steps across the class-A clip.** The dynamic_range bench stepped the input through six fixed
  amplitudes and interpolated the 1% point between the last step under 1% THD and the first over it.
  Where the clip falls between 0.25 V and 0.4 V the upper step has already collapsed, and the
  interpolation ran towards its small output, about 1.2 dB below the output at 1% THD. The bench now
  halves the bracket three times with one more transient each (benches/dynamic_range_step.sp), and
  where the output falls across the last bracket it takes the output of the step under 1%. On the first
  cut at tt the bracket closed at 0.1625 to 0.175 V and the figure moved from 50.60 to 50.65 dB
  (``signoff sim`` of dynamic_range at tt, schematic), because there the crossing is smooth.

Model
-----

The behavioural model (``tavdcc/model.py``) solves the filter's node equations at INP, INN, V1 and V2
with parameters from block runs at the same corner (bench model).

- **f0 low at the upper codes.** The first model took each conveyor's gain from a differential drive at
  1 MHz, as one real number, folded the 25 ohm sources and the X impedance into each pair's G, and ran
  every code's pair at mid code's VCMO. It missed the transistor f0 by up to 3.9% at ff_cold (low at codes
  16 and 31, high at code 0; model bench, schematic blocks with the extracted core). Three causes: the
  X1 path (PMOS fold) and the X2 path (NMOS copy) have different gains and phases (1.0003 - 0.0155j and
  0.9996 - 0.0040j at tt, 2 MHz), and since each pair's channel sum is 4 to 20 times its difference the
  filter's G is k1 g1 - k2 g2, and A's lag at ZB acts as about -0.5 pF on C2; VCMO follows the code (1.311
  V at code 0, 1.242 V at 16, 1.196 V at 31, tt), which moves G through the pair's cross term; and the X
  impedance table, measured with the pair attached, counted the pair's own loading twice. The model now
  carries each path's complex gain and X impedance (measured with the pairs off), each code at its own
  VCMO, and INP and INN as nodes behind the source resistors. It meets the transistor f0 within 0.24,
  0.53, 0.37 and 0.63% at tt, ss_cold, ss_hot and ff_cold (model bench, one corner a run).
- **X bias taken at the pin.** The first model records put the class-A clip at 70 mV peak differential at
  mid code and tt, while the transistor filter passes 0.3 V. The table held cm_ref's IX pin current, and
  the conveyor's X stage runs at four times it (XMix1 over the pin diode XMix_diode). The model bench now
  reads that ratio from the conveyor's schematic and writes the X stage's bias; the clip moved to 282 mV
  (``make model_records``, commit 741e711). No row used the figure.
- **What the model leaves out.** Its THD holds only the pairs' own HD2 (the copy paths, the X-node error
  and HD3 are not in it), so it reads -65.6 dB at tt against the transistor's -54.2 dB; its noise treats
  the two Z outputs of a conveyor as uncorrelated and reads 15 to 35% above the transistor figure. Both
  are printed beside the transistor figures and bound no row.

Layout
------

The core is drawn by a short script from the kit's PCells in hand-placed rows: the ohmic pair as a
common-centroid row of single fingers (dummy, XM1, XM2, XM2, XM1, dummy), every branch 1 device of the
conveyor mirrored about the centre line by its branch 2 twin, every NMOS group beside its own substrate
tie, every PMOS group in a well of its body's net, each degeneration resistor beside its mirror device.
Each terminal rises on Metal4 to a Metal3 track of its net above its row, and the tracks of one net
join on a Metal5 spine at the edge on the side where most of its terminals lie. Long resistors are
drawn as an odd number of straight segments in series.

- **Well tie enclosure in thick oxide.** The first wells held their n+ ties by 0.35 um, and the kit's
  deck asks 0.62 um inside ThickGateOx (NW.e1, 18 places). The wells now hold them by 0.7 um.
- **Tie contacts past the Activ end.** The contact row of a tie strip was counted from the strip's
  length less 0.3 um, so its last contact sat 0.01 um past the Activ end (Cnt.c). It now leaves
  0.23 um at each end.
- **Vias off the grid.** Rows that began at a centre less half their width started off the 5 nm grid,
  and snapping each corner of a via on its own gave Via1 of 0.185 and 0.195 um (V1.a, 11 places). Row
  starts and via centres are now snapped before the sizes are added.
- **Device probes on the extracted netlist.** Magic renumbers the devices of the extracted core and
  draws each finger and resistor segment as a device of its own, so the conveyor and thd benches'
  probes of named devices voided the whole run there, and the row conveyor_bandwidth gave no value at
  any corner. A first fix generated a conveyor bench less its probes for the drawn core, which lost the
  Z-leg margin. The runner now matches every device of the netlist to its schematic device by its nets
  (series segments joined, dummies set aside), and hands each deck the list of fingers to probe and the
  noise groups the map back to schematic names. The same decks then serve the schematic and the
  extracted core in both configurations.
- **Follower peaking from the wire on D1 and D2.** With the follower loads (XMfd, XMfo) two rows below
  their followers, the extracted core of the first netlist peaked by 2.9 dB at tt and 3.4 dB at ss_hot,
  against the 2 dB of the row conveyor_stability, while its schematic with the estimated wire loads
  peaked by 1.2 and 1.6 dB. Leaving out the wire capacitance of one net at a time showed the X2
  follower's response peaking, and the load diode's drain D2 as its most sensitive node (27 fF of wire,
  about 0.03 dB a femtofarad at ss_hot). The estimated loads had none on D1 or D2. The follower loads
  now sit in the follower row beside their followers, so D1 and D2 stay within one channel, and the
  right side of each row is drawn as the mirror image of the left, so that branch 2 nets are as short
  as branch 1's. That layout gave 1.5 dB at tt and 1.8 dB at ss_hot on the first netlist.
- **Twins off the mirror axis.** The first rows were centred as a whole, so a branch 1 device and its
  branch 2 twin sat up to 0.4 um off mirror places when the two sides held different groups. The parts
  beside each row's centre part now start at mirror places about the centre line.

The figures below are of the netlist of commit e239224 (fast fold mirror, shifted cascode gates,
mirror degeneration, follower tails at 80 uA in five fingers), from ``signoff run
signoff/dccii_core.toml`` on commit abeccfc, on the extracted layout (capacitance only).

- Area 35,678 um2 (161.0 by 221.6 um), 1,254 fF of wiring capacitance in all.
- The kit's KLayout deck finds no DRC error, and LVS matches the netlists uniquely (68 devices, 44 nets).
- The project's rule script finds every N+ area within 20 um of a substrate tie and no spacing fault
  beside wide lines.
- The planted fault (one XM1 finger drawn on X2) fails LVS.

=========  ========  ========  ===========  ========  ========
corner     gain      gain ZA   bandwidth    peaking   Zx
=========  ========  ========  ===========  ========  ========
tt         0.9987    0.9976    299.9 MHz    1.01 dB   8.9 ohm
ss_cold    0.9975    0.9966    297.2 MHz    0.66 dB   8.3 ohm
ss_hot     0.9971    0.9958    281.0 MHz    1.36 dB   14.8 ohm
ff_cold    0.9987    0.9979    294.4 MHz    0.53 dB   6.8 ohm
=========  ========  ========  ===========  ========  ========

The gains are at 1 MHz, ZB and ZA per unit differential X current, and Zx is the impedance at X1 at
2 MHz. The bandwidth row asks at least 20 MHz. The same bench on the schematic, which no longer holds
wire loads (``signoff sim signoff/dccii_core.toml conveyor --schematic`` at the four corners, same
commit), gives 328 to 349 MHz, 0.78 to 1.58 dB of peaking, and an X impedance 0.1 to 0.3 ohm below the
extracted one. The extracted X impedance is above the plan's 10 ohm at ss_hot only.

Records and crossings
---------------------

The records below are make targets that CI does not run. Their tables are typed out by
``tavdcc/records.py`` into ``records/``, each naming its bench and the commit it ran on, and every figure
is from the schematic.

- **Start-up ramp stopping at ff_cold.** A sweep of all 32 codes at ff_cold found no operating point at
  code 15. The start-up ramp there stopped at 3.73 us, with 1.34 V of supply, with 'timestep too small'
  at IREF. ngspice's debug output shows that the solution at that step is NaN, and IREF is named only
  because it is the first node after VDD that ngspice checks. With the bench's lines in another order
  the same runs stop at the same instants and the input pin is named instead. The reference is not the
  cause. Over the 32 codes at ff_cold the ramp with steps of up to 20 ns stopped at four codes (15, 21,
  26 and 27), each between 3.63 and 3.97 us (1.31 to 1.43 V of supply), where the DAC buffers and the X
  stages turn on. Without the bench's 10 Mohm reference source impedance three codes stopped, with a
  plain diode in place of the self-cascode reference two, and with 0.15 pF more at IREF one. Which code stops is chance, since a one-line change of the deck moves the
  failure. With steps of at most 10 ns no code stopped at ff_cold, nor at 5 ns (the start-up deck alone,
  32 codes each), so the start-up deck now takes 10 ns steps, which costs about 6 s a ramp. The code sweep then found every operating point at every corner (below).
  The variant with more IX in one conveyor stopped the same way, which fits the same cause.
- **Tuning bench from mid code's state.** The tuning deck solved codes 31 and 0 from mid code's settled
  state after altering the code pins. Once IX stopped following the code, the operating point at code 31
  failed at ss_cold through gmin and source stepping and fell back to the transient operating point,
  which the runner rejects (``signoff sim`` of tuning, commit 0fe4348), as it had in two mismatch samples
  at ff_cold before. Each code of the tuning bench, and of the model bench's transistor filter, now
  starts from its own ramp, at two more ramps a run.
- **Newton from a neighbouring code.** Code 16's settled state given as nodesets at code 15 (all five
  bits change) failed through gmin and source stepping, with a singular matrix at the string top and the
  zero resistor of the VG1 buffer far outside its model's range, because every tree switch, the tap and
  the buffers start at the other code. The code sweep therefore starts each code from its own ramp.
- **Power bench ramp.** The power bench ramps from zero with 10 ns steps, as the start-up deck does, once
  for each of codes 0, 16 and 31.
- **Code sweep.** With each code from its own ramp, f0 rises with every code at all four corners (bench
  codes, ``make codes_corners``, commit f116d04): 0.376 to 3.66 MHz at tt, 0.408 to 4.14 MHz at
  ss_cold, 0.222 to 2.14 MHz at ss_hot and 0.688 to 7.10 MHz at ff_cold. The first step is 28% at every
  corner and the last 2.9%, since the steps are equal in VG1 - VG2. Q rises with the code from 0.91 to
  1.04. The band from 0.8 to 1.8 MHz takes codes 5 to 13 at tt but codes 10 to 25 at ss_hot and codes 1
  to 5 at ff_cold.
- **Code 31 at 0.5 Vpp.** At the top code (bench thd_code31, ``make code31``, commit deb64d4) the least
  sense current was 22.7 uA at tt and 43.1 uA at ff_cold, with THD of -44.2 dB and -37.6 dB, while IX
  still followed the code. Since IX holds its mid-code value (Reference and window, supply power), the
  X stages cut off at code 31 and 0.5 Vpp: THD -25.8 dB at tt (3.38 MHz, 83 uA peak out) and -21.2 dB at
  ff_cold (6.55 MHz, 147 uA), least sense current below 0.1 nA, and conveyor B's XMczb 0.11 and 0.09 V
  into triode (commit 570b47e, extracted core). No row bounds THD at code 31; the datasheet gives the
  largest input against the code from the model.
- **f0 at code 0 over the mismatch samples.** At ff_cold (tuning bench, 20 fixed-seed samples, ``make
  code0``, commit deb64d4) f0 at code 0 has a mean of 0.666 MHz and a sigma of 0.097 MHz (14.5%), against
  0.688 MHz without mismatch. The worst sample gives 0.790 MHz against the specification's 0.8 MHz, so
  the row holds in every sample, but a normal fit puts about 8% of parts above it. The buffers are not
  the cause, since VG1 - VG2 at mid code spreads only 1.7 mV sigma over the same samples. f0 at mid code
  follows f0 at code 0 (correlation 0.94) with a quarter of its relative spread, which is how an offset in
  the pairs' effective gate difference behaves. At code 0 each pair device conducts about ten times G,
  so the mismatch between the two devices of a pair, and between its conveyor's X1 and X2 copies, acts
  about ten times over on G. Larger pair devices, or a code 0 tap about one sigma lower, would buy the
  margin; neither is in this change. On the present design (``make code0``, commit de75749) the mean is
  0.672 MHz, the sigma 9.1% and the worst of 18 samples 0.771 MHz against 0.8 MHz: IX at mid code's value
  raised f0 at code 0 by about 5% (Reference and window). Two samples stopped in their code 31 start-up
  ramp with 'timestep too small' at IREF near 4.0 us, since each code of the tuning bench now starts from
  its own ramp.
- **Crossings.** The block benches and the tuning bench ran once at the crossings (``make crossings``,
  commit fa5bfc4): ss devices with bcs passives at 3.0 V, -40 and 85 C, ff devices with wcs passives at
  3.6 V and -40 C and at 3.0 V and 85 C, ff_cold moved to 85 C and 3.0 V, and ss_cold. Every block
  works at every crossing. Three rows miss there. x_impedance reaches 14.3 to 15.1 ohm at the three hot
  crossings and window_bottom -0.102 V with ss devices and bcs passives, cold; both are pending at the
  corners with the same causes, and their fixes are in the conveyor and cm_ref. pair_r_ratio reaches
  3.003 with ff devices at 85 C and 3.0 V, because the pair_dc bench centres its channels at 0.90 V
  there while cm_ref gives 1.19 V, so the bench overstates r. Tuning holds everywhere, with 0.249 to
  2.50 MHz with ff devices, wcs passives, 85 C and 3.0 V, the narrowest span seen. Above the band the
  response comes within 0.4 to 1.0 dB of the band peak at the hot crossings (``feedthrough_db``).

THD and dynamic range attempts
------------------------------

Three changes of the circuit were made against THD and DR, in the order of the measured causes. Every
figure of the three attempts is from the schematic, from ``signoff sim`` of the named bench on the named
commit, one corner a run, without mismatch samples unless a line says so. Each attempt's output noise
(by group too), 1% current and DR stand in its record (records, "Dynamic range, attempt 1" to
"Dynamic range, attempt 3"), with the dynamic_range bench's method of that time; the third record also
holds the extracted core's figures with the bisected 1% point. The first cut (CI run of commit
0d295b1) had THD of -35.5, -31.7, -36.4 and -31.4 dB at tt, ss_cold, ss_hot and ff_cold, DR of 50.6 dB at
tt and 48.1 dB at ss_cold, 62 nA of output noise at tt and 6.02 mW.

**The short conveyor bench.** conveyor_hd drives the two parts of one dccii_core in each orientation with
the fundamentals that the thd run gave at P and Y at the same corner, Z held at its operating voltage, and
0 V sense sources between the pair and X1, X2 (the kit's MOS model reports the channel current only by
magnitude). A copy of each pair with both channels forced to Y gives the pair's own residual. The second
harmonic at each Z pin is split into that residual, the X-node error (the real pair less the ideal one)
and the copy paths (Z less the pair), and a linear model of the loop at 2 f0, built from the bench's own
Y-to-Z transfers and one cap_cmim unit, carries each term to OUT. The drive levels come from
``python3 -m tavdcc.conveyor_hd drive`` on a thd run folder and are committed as generated includes
beside the bench. A run takes about 7 s. Where HD2 is large the model meets the filter within 0.9 dB
(every corner of attempt 1, ff_cold of attempts 2 and 3). Where the terms cancel and HD2 falls below
about -50 dBc it misses by 3 to 8 dB, because the small sum depends on phases that the open-loop drive
does not hold exactly. The terms are then still good, the sum is not.

**Attempt 1, inside dccii_core (commit 601a9dc).** The PMOS fold mirror that only branch 1 passes (diode,
copies, cascodes) went from L 1 um to 0.4 um at the same W/L, with its drain-tracking cascode kept. The
cascode gates moved to PCASG below the fold line (conveyor note above). 135 ohm of degeneration went under
every NMOS mirror device, with the mirror drains lifted from 0.26 to 0.32 V. A 1 pF cap on IREF keeps the
start-up ramp running and also lowers the references' noise.

.. list-table::
   :header-rows: 1

   * - figure, attempt 1
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - THD, dB (thd)
     - -40.2
     - -37.1
     - -40.6
     - -35.9
   * - A: copy, X node, pair, dBc at OUT (conveyor_hd)
     - -50.2, -60.3, -46.0
     - -49.9, -45.4, -37.2
     - -51.7, -56.3, -45.6
     - -47.6, -53.7, -39.0
   * - B: copy, X node, pair, dBc at OUT (conveyor_hd)
     - -51.6, -44.9, -62.9
     - -51.2, -42.0, -51.9
     - -58.0, -44.7, -64.2
     - -48.0, -41.7, -52.6
   * - model against filter HD2, dBc
     - -39.8 / -40.6
     - -37.0 / -37.9
     - -40.7 / -41.3
     - -35.3 / -36.1
   * - stack_headroom, V
     - 0.086
     - 0.064
     - 0.051
     - 0.029

Power 6.02 mW at tt; DR, noise and 1% current in the record "Dynamic range, attempt 1". The
attempt is kept: pair A's residual and B's X-node error were then the largest terms.

**Attempt 2, outside dccii_core (commit f259802).** tune_dac now gives each pair its own gates from the
same two buffers. Pair A's gates take 5 uA from matched weak-inversion PMOS sources back through their
isolation resistors, 0.10 to 0.12 V above the string's levels, and pair B's gates give 5 uA to matched
degenerated NMOS sinks, the same amount below, so VG1 - VG2 is the same for both pairs (within 2.3 mV at
ss_hot, where pair A's VG1 source nears its edge). The reference gates VG1 and VG2 keep the string's levels
and set the window and IX in cm_ref as before. IX_A went from 9 to 11 units and IX_B stays at 9. The
plan's IX_B of 0.87 (8 units) clipped conveyor B: with B's gates 0.1 V lower THD was -46.7 dB at tt
against -49.5 dB with 9 units, and lowering B by only 0.07 or 0.05 V with 8 units cut the least sense
current to 3.0 and 0.006 uA at ss_cold. B lowered by 0.13 V gave no gain.

.. list-table::
   :header-rows: 1

   * - figure, attempt 2
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - THD, dB; HD2, HD3, dBc (thd)
     - -51.6; -53.8, -57.2
     - -44.0; -56.6, -44.8
     - -49.6; -52.5, -53.4
     - -42.7; -43.0, -57.2
   * - A: copy, X node, pair, dBc at OUT (conveyor_hd)
     - -52.6, -61.8, -49.7
     - -55.6, -43.2, -60.1
     - -53.7, -55.6, -49.0
     - -51.3, -54.7, -52.4
   * - B: copy, X node, pair, dBc at OUT (conveyor_hd)
     - -54.4, -52.6, -54.6
     - -53.2, -52.5, -46.9
     - -56.8, -56.1, -55.2
     - -51.0, -48.1, -49.1

Power 6.57 mW at tt; DR, noise and 1% current in the record "Dynamic range, attempt 2". The cm_ref_dc
bench's window_bottom, whose replica stack runs at 2.2 times IX_A,
fell from -0.099 to -0.141 V at ss_cold and from 0.034 to -0.011 V at ss_hot (commit 620a13a), while the
thd bench's stack_headroom of the conveyors themselves stays positive. At ss_cold the THD is now HD3: conveyor A's Z carries HD3 of -33.7 dBc, against
-40.9 dBc from the pair with ideal X and -34.8 dBc from the real pair, so A's X node makes most of it. In
the first cut A's and B's HD3 partly cancelled at OUT; B's HD3 has since fallen by 13 dB. The attempt is
kept.

**Attempt 3, X impedance (commit 620a13a, then e239224).** The follower tails went from 40 to 80 uA in both
conveyors, a size change only, then from four fingers to five (Whole filter, forced start at ss_cold). The
figures below are from commit e239224 and differ from 620a13a's by at most 0.01 dB. The X impedance at 2 MHz fell from 11.4 to 9.1 ohm at tt and from 16.8 to 14.8 ohm at
ss_hot (conveyor bench, which biases IX at its tt value). A faster NMOS mirror loop (16 uA in the
common-gate amplifiers) with 60 uA tails gave ff_cold -43.2 dB but 7.15 mW and 4 mV of headroom at ff_cold,
and 12 units of IX_A gave ff_cold -44.0 dB but ss_cold -43.0 dB; neither was kept.

.. list-table::
   :header-rows: 1

   * - figure, attempt 3
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - THD, dB; HD2, HD3, dBc (thd)
     - -52.8; -56.3, -56.1
     - -46.25; -60.2, -46.8
     - -52.7; -57.7, -54.8
     - -42.7; -43.0, -55.9
   * - A: copy, X node, pair, dBc at OUT (conveyor_hd)
     - -52.6, -63.7, -50.0
     - -55.0, -46.7, -58.7
     - -53.6, -62.9, -49.5
     - -51.3, -57.9, -52.2
   * - B: copy, X node, pair, dBc at OUT (conveyor_hd)
     - -54.7, -55.8, -55.0
     - -53.7, -55.8, -47.8
     - -57.1, -58.6, -55.9
     - -51.5, -51.6, -49.9
   * - stack_headroom, V
     - 0.071
     - 0.063
     - 0.050
     - 0.011

Power 7.10 mW at tt, against 7.2 mW; DR, noise and 1% current in the record "Dynamic range, attempt 3".
The 20 fixed-seed mismatch samples at tt give THD from -54.2 to -38.4 dB, one of them (sample 15) above
-40 dB. The attempt is kept.

**Where THD and DR stood on the schematic.** THD met -46 dB at tt, ss_cold (by 0.25 dB) and ss_hot, and the worst
of the 20 mismatch samples missed -40 dB by 1.6 dB. At ff_cold it was -42.7 dB:
five terms lie between -48 and -52 dBc at OUT (B's pair, B's X node, both copy paths, A's pair) and add
nearly in phase, and none of the levers tried moves more than one of them. ff_cold has the largest K, so
every branch current is largest there. DR met 58 dB only at ff_cold. At ss_hot the 1% point is conveyor
B's class-A clip at about 30 uA peak (21 uA rms), so 58 dB needs 27 nA of noise, and B's copies alone give
34 nA. Their noise falls only as the square root of IX while the clip rises with IX, so DR grows as
10 log of IX: 4.4 dB needs 2.8 times the IX, about 8 mW more at tt. Degeneration of the NMOS mirrors,
the other lever, is capped by the window at ss_cold (270 ohm already clipped conveyor A there). DR at
ss_hot therefore stays short at 7.2 mW and 3.0 V with class A, and both rows stay pending.

**With the extracted core (CI run of commit d94201f).** The same circuit as attempt 3, with the drawn core
extracted in both conveyors and the dynamic_range bench's 1% point bisected:

.. list-table::
   :header-rows: 1

   * - figure, extracted core
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - THD, dB; HD2, HD3, dBc (thd)
     - -54.2; -59.9, -56.6
     - -45.96; -64.3, -46.4
     - -53.5; -60.6, -54.9
     - -42.9; -43.2, -56.6
   * - stack_headroom, V; device, instant
     - 0.074; A's XMinput1, 8.4 us
     - 0.073; A's XMpzb, 7.8 us
     - 0.056; A's XMpzb, 14.8 us
     - 0.014; A's XMinput1, 4.4 us

DR, noise and 1% current of this run are in the record "Dynamic range, attempt 3". Power 7.10 mW at
tt. The 20 fixed-seed
mismatch samples at tt give THD from -55.5 to -41.2 dB, so thd_mismatch is met. THD misses -46 dB at
ff_cold by 3.1 dB and at ss_cold by 0.04 dB, where HD3 from conveyor A's X node sets it; DR misses 58 dB at
tt and ss_hot. Both rows stay pending, for the causes above. Against attempt 3's schematic figures,
THD moved by 1.4 dB or less.

**Window bottom from a stale replica.** The cm_ref_dc bench checks the window's bottom against a replica of
the conveyor's Z-leg NMOS stack at the peak X current. Its devices were still the first cut's (36/0.5 um
cascode over an 18/1 um diode, no degeneration), so after attempt 1 it gave -0.141 V at ss_cold and
-0.011 V at ss_hot while the thd bench's stack_headroom of the conveyors themselves stayed positive. The
replica now uses the conveyor's own copy, cascode and 135 ohm degeneration, and VBOT counts the drop
across the degeneration. The bench then gives margins of 0.346, 0.063, 0.197 and 0.478 V at tt, ss_cold,
ss_hot and ff_cold (signoff sim, one corner each, schematic, no mismatch), close to the thd bench's
0.071, 0.063 and 0.050 V at the first three.

THD over mismatch at every corner
---------------------------------

The linearity row's 20-sample set binds at the worst corner, like every row of the specification, and
CI ran it at tt only. It now also runs at ss_cold, ss_hot and ff_cold (row thd_mismatch_corners), and
the crossings configuration holds THD at mid code and its 20 samples at 3.0 V and -40 C with fast and
typical devices (rows thd_low_cold and thd_mismatch_low_cold, ``make crossings_thd``). The present
design misses the mismatch row at ss_cold, ss_hot and ff_cold, and both crossing rows:

.. list-table::
   :header-rows: 1

   * - point
     - THD, dB
     - worst of 20 samples, dB
     - samples above -40 dB
   * - tt
     - -54.3
     - -41.1 (seed 4)
     - none
   * - ss_cold
     - -46.0
     - -27.9 (seed 7)
     - 8
   * - ss_hot
     - -53.5
     - -38.9 (seed 18)
     - 3
   * - ff_cold
     - -42.9
     - -37.5 (seed 4)
     - 3
   * - ff, 3.0 V, -40 C
     - -35.0
     - -31.1 (seed 4)
     - 16, and 4 stopped
   * - tt, 3.0 V, -40 C
     - -39.5
     - -34.7 (seed 9)
     - 9, and 2 stopped

The corners come from the CI run of commit de75749 and the crossings from ``make crossings_thd`` on commit
510ef7a, on the extracted core; the circuit differs only by the 8 pF on the mid-code tap (Reference and
window), which moves no operating point. The crossings' runs that stopped did so in the start-up ramp with
'timestep too small' at IREF near 4.3 us, and count as misses. At ss_cold the worst samples' offsets move V2
towards the window bottom: conveyor A's ZB cascode XMcczb keeps 0.013 V of margin in the worst sample
(0.073 V without mismatch), and THD falls as the margin does (-31.7 dB at 0.042 V). The other corners keep
at least 0.05 V, except ff_cold at -0.004 V in one sample.

**Where the HD2 comes from there.** The short conveyor bench at ff, 3.0 V, -40 C (drive from the thd run
there, present circuit) puts pair A's own residual at -38.9 dBc at OUT, pair B's at -45.3 dBc, the copy
paths at -51.4 (A) and -50.7 dBc (B) and the X nodes at -56.7 and -52.4 dBc; at tt, 3.0 V, -40 C pair A's
residual is -44.7 dBc, against -50.1 dBc at tt. Pair A alone, its channels driven with the thd run's
levels through the 25 ohm source, has a sharp null in its HD2 against a common shift of its gates, 6 to
15 dB deep within 25 mV (a pair bench in a scratch folder, the kit's models at each corner). The null lies
at a gate-to-VCMO voltage that hardly depends on the process: 1.59, 1.61 and 1.65 V at -40 C with ff, tt
and ss devices, 1.49 V at 27 C and 1.39 V at 85 C, an overdrive of its VG2 device at VCMO of about 0.62 V
at -40 C, 0.59 V at 27 C and 0.56 V at 85 C (threshold extrapolated from the same device's DC sweep).
By the same estimate the window gives pair A about 0.60 V at the four corners but about 0.57 and 0.52 V
at 3.0 V and -40 C with typical and fast devices, so its residual grows there. At the
sign-off corners the filter's null is not pair A's own: its residual cancels against the copy terms, and
the overdrive at which they cancel differs from corner to corner (mid code at tt, ss_cold and ss_hot,
code 20 at ff_cold).

**Where the mismatch comes from.** Over the 20 samples at tt the short conveyor bench (schematic core,
drive of the tt thd run, commit c96e386) spreads the copy-path terms from -54.7 to a worst -43.4 dBc (A)
and from -54.9 to -43.8 dBc (B), while the pair terms move by 0.7 and 0.3 dB sigma. A gain difference
between the X1 and X2 copy paths of a conveyor lets the branches' common even-order current through, and
the branch currents are two to three times the output. This sets a worst sample near -41 dB at tt, where
the nominal THD is -54 dB, and it does not depend on where the nominal null lies.

**Three attempts.** Each ran on a scratch copy of commit 2413eea, whose circuit is the present one, with
pair A's and pair B's level shifts as ideal sources and IX_A's units as a parameter, for the experiment
only, and ``signoff sim`` of the thd bench at each point, on the extracted core (attempt 3 on the
schematic core, since its mirrors are not drawn), no mismatch unless a line says so. Pair B stays 0.1 V below the string in each. ffL and ttL are ff and tt at 3.0 V and -40 C.

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ffL
     - ttL
   * - present design: THD, dB
     - -54.3
     - -46.0
     - -53.5
     - -42.9
     - -35.0
     - -39.5
   * - 1: pair A at its own null at each point (0.05, 0.11, 0.05, 0.125, 0.225 and 0.16 V above the string), THD, dB
     - -47.9
     - -46.3
     - -47.5
     - -45.2
     - -37.3
     - -43.4
   * - 2: pair A 0.15 V above the string, IX_A 12 units, THD, dB
     - -49.6
     - -42.9
     - -49.5
     - -49.7
     - -37.8
     - -44.5
   * - 3: attempt 2 with the NMOS copy mirrors at twice the area (schematic core), THD, dB
     - -44.4
     - -42.3
     - -45.1
     - -43.2
     - -37.1
     - -42.2

- Attempt 1 loses 6 dB at tt and ss_hot, where pair A's residual was cancelling the copy terms, and at
  ffL conveyor A's least sense current falls to 0.2 uA, since IX_A does not follow pair A's higher gates.
  Its 20-sample sets were not run.
- Attempt 2 meets -46 dB at ff_cold, but its worst of 20 samples there is -38.9 dB (seed 19, the only
  sample above -40 dB), ss_cold falls to -42.9 dB, and the twelfth unit of IX_A costs 0.24 mW at tt
  (power bench in the scratch copy, 7.28 against 7.04 mW without the shift sources), so the power row
  fails. At the crossings alone 0.2 V with 14 units gave -43.0 dB (ffL) and -50.0 dB (ttL), and the
  worst of 20 at ffL was still -34.9 dB (seed 19).
- Attempt 3 aims at the mismatch: the short conveyor bench's worst of 20 at tt fell from -38.8 to
  -41.8 dBc and A's copy term from -43.4 to -47.9 dBc, but the larger mirrors are slower, every corner
  lost 3 to 6 dB nominally, and the stack margin at ff_cold went to -0.011 V. Its 20-sample sets were
  not run.

No attempt is kept. The rows need three things at once: a pair A overdrive that follows its null over
process, supply and temperature while the sign-off corners keep their cancellation, copy paths between
X1 and X2 that match several times better without a slower mirror (a change of the drawn core), and at
ss_cold more room under V2 than the offsets of a mismatched filter take.
thd_mismatch_corners, thd_low_cold and thd_mismatch_low_cold stay on the pending list with these figures.
