Design notes
============

Each note is a design failure met in the first cut, with its cause and the fix. Figures come from the
schematic at tt unless a note says otherwise, from the bench it names. Figures of the present design come
from the run of ``.ci/run`` on commit 0d295b1 on 2026-12-25; figures of an attempt that failed come from the
run of that attempt.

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

Tuning path
-----------

- **Buffer phase margin.** The first DAC buffer had 53 degrees with its real load. A Miller capacitor of
  3 pF with an rppd zero resistor of about 13 kohm gives 77 to 90 degrees at every corner (buffer_loop).
- **VG1 lagging VG2 at power-up.** VG2 came from the string top directly while VG1 waited for its buffer,
  so for a while VG1 sat below VG2 and the pair conducted the wrong way. VG2 now has its own buffer,
  matched to VG1's, with equal isolation and decoupling.

Conveyor
--------

- **Z-leg PMOS copies in triode.** The thd bench shows XMpza and XMpzb of both conveyors 20 to 40 mV
  into triode at the peaks of a 0.5 Vpp input (``margin_min_v`` = -0.039 V). Their cascode gate sits an
  800 ohm drop below the mirror gate, which is too little at the 280 uA peak branch current. Not fixed
  yet. A larger drop costs the ZB cascode its headroom at 3.0 V, so this needs a fixed cascode bias.

Whole filter
------------

- **Dead state.** The first operating point of the whole filter had V1 and V2 near 3.25 V with both
  conveyors cut off, and the loop held it. Fix: a PMOS clamp from each of V1 and V2 to VSS, gated by
  VCMO, which turns on only about |VTP| above VCMO. A 1 um by 4 um clamp lost to conveyor B's Z output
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
- **Nodesets under uic.** ngspice takes .nodeset values as the state at time zero of a transient with
  uic, so a power-up from zero cannot share a deck with them. The function bench finds f0 in a deck of
  its own (function_f0) and then starts from zero.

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
- **Device probes on the extracted netlist.** Magic renumbers the devices of the extracted core, so the
  conveyor bench's probes of the Z-leg and fold devices void the whole run there, and the row
  conveyor_bandwidth gave no value at any corner. The core's own configuration runs the conveyor bench
  less those probes, generated from it on each build and compared with the committed copy. The Z-leg
  margin and the other device figures still need the schematic.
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
signoff/dccii_core.toml`` on commit abeccfc, on the extracted layout (capacitance only, the conveyor
bench less its device probes).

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
