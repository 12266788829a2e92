# tavdcc

tavdcc is a tunable continuous-time bandpass biquad for an IF channel in IHP SG13G2 (sg13_hv devices,
3.0 to 3.6 V). It takes a balanced input voltage and gives an output current. A 5-bit code tunes the
centre frequency f0 over 0.7 to 2.0 MHz at the typical corner, with Q near 1.

Two second-generation differential current conveyors (DCCII) carry ohmic NMOS pairs whose conductance
G is set by the gate difference VG1 - VG2. Conveyor A integrates the input against V2 into C1 and C2,
and conveyor B closes the loop and gives the output current. A 5-bit rhigh string DAC with two matched
Miller buffers sets VG1 and VG2, and each pair takes its own copy of them: pair A's gates sit about
0.1 V higher, since its channel swings furthest, and pair B's about 0.1 V lower, with the same
VG1 - VG2. cm_ref sets the input common mode (VCMO) and the conveyors' X bias (IX) from the pair's own
window, at mid code's gate level whatever the code, so the supply power does not follow the code. A
mirror tree from a 50 uA reference biases every block. Start-up clamps, gated by VCMO and by the window
top VTOP, pull V1 and V2 back from either rail.

```
            +------------------- cm_ref -------------------+
            |  VCMO            IX_A, IX_B         VG1, VG2 |
            v                                              ^
 INP --+-> [P  dccii_core A  Y] <-- V2                     |
       |        ZA -> V1 (C1)   ZB -> V2 (C2)         tune_dac
 INN --+-> [P  dccii_core B  Y] <-- V1      (string, two buffers, gates of A and B)
                ZA -> V2        ZB -> OUT                  ^
                                                     D4..D0
 IREF --> bias_tree --> conveyors, DAC buffers, cm_ref
```

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the
device. The string DAC's netlist is typed out by `cells/dac_string.py` and says so. Device sizes come
from the project's gm/ID tables in `tables/`, which `make tables` writes from ngspice runs on the kit.

The core of each conveyor, `dccii_core` (one DCCII with its ohmic pair), is drawn by
`layout/dccii_core.py` from the kit's PCells. Every filter bench simulates its extracted netlist in
both conveyors.

`tavdcc/model.py` is the behavioural model of the filter: the node equations of the biquad at INP,
INN, V1 and V2, with each pair's conductances, each conveyor path's gain and X impedance, the Z output
resistances, the capacitors, VCMO and IX taken from block simulations at the same corner. It gives f0
and Q at every code, THD at mid code, the output noise, the largest input before the class-A clip and
the spread of f0 at code 0 from the buffers' offsets. `doc/datasheet.rst` is the datasheet.

## Results

The figures come from one run of `.ci/run` in a clean clone of commit de75749 on 2026-12-26, which ran
`signoff run` (signoff 1.6c) on both configurations: `dccii_core.toml` ended SIGNOFF PASS and
`tavdcc.toml` SIGNOFF OPEN, with all three planted faults caught. `doc/results_table.py` typed the
tables out of that run's values and netlists; typed out of the latest run, on a clean clone of commit
a7f74ac with every bench command at one ngspice at a time, they come out the same line for line. That
run of `.ci/run` took 61 minutes on 8 cores, against an aim of 30: most of it is the 80 mismatch runs
of the thd bench (each sample starts from its own ramp), and the function bench at ff_cold, whose four
filters run in turn, took 25 minutes of it. The column "from" says what each row's bench simulated: "extracted core" means that the drawn
`dccii_core`, extracted with its wiring capacitance, stood in both conveyors and the other blocks were
schematics with their estimated wire loads; "schematic" means a block bench with no drawn block in it;
"model and extracted core" is the model bench, which compares the model with the transistor filter. The
column "model, tt" is the behavioural model's own figure at tt for the rows that it predicts. The
specification's rows come first, then the project's own rows from the design review. A missed row is on
the pending list in `signoff/pending` with its cause. Rows with one corner are bounded at tt only.
thd_mismatch and conveyor_gain_mismatch hold 20 fixed-seed mismatch samples at tt, and
thd_mismatch_corners the same 20 at ss_cold, ss_hot and ff_cold.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | from | model, tt | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tuning_low | at most 0.8 | MHz | 0.37834 | 0.41404 | 0.22342 | 0.70271 | extracted core | 0.37688 | met |
| tuning_high | at least 1.8 | MHz | 3.3734 | 3.7206 | 1.938 | 6.5629 | extracted core | 3.3718 | met |
| tuning_low_typical | at most 0.7 | MHz | 0.37834 |  |  |  | extracted core | 0.37688 | met |
| tuning_high_typical | at least 2 | MHz | 3.3734 |  |  |  | extracted core | 3.3718 | met |
| q_mid | 0.85 to 1.2 |  | 1.0028 | 0.99795 | 1.0021 | 1.0027 | extracted core | 0.99853 | met |
| conveyor_gain | 0.97 to 1.03 |  | 0.99872 | 0.99754 | 0.99712 | 0.99874 | extracted core |  | met |
| conveyor_bandwidth | at least 20 | MHz | 299.87 | 297.18 | 280.96 | 294.39 | extracted core |  | met |
| conveyor_stability | at most 2 | dB | 1.0113 | 0.66011 | 1.3586 | 0.52502 | extracted core |  | met |
| buffer_stability | at least 45 | deg | 79.367 | 85.593 | 80.805 | 77.34 | schematic |  | met |
| thd | at most -46 | dB | -54.256 | -45.987 | -53.472 | -42.941 | extracted core | -65.627 | missed, pending |
| thd_mismatch | at most -40 | dB | -56.4 to -41.1 (20 samples) |  |  |  | extracted core |  | met |
| thd_mismatch_corners | at most -40 | dB |  | -46.66 to -27.94 (20 samples) | -54.03 to -38.87 (20 samples) | -55.21 to -37.49 (20 samples) | extracted core |  | missed, pending |
| hd3 | at most -60 | dBc | -56.645 |  |  |  | extracted core |  | stretch, missed |
| dynamic_range | at least 58 | dB | 57.562 | 58.163 | 55.485 | 60.026 | extracted core |  | missed, out of reach |
| dynamic_range_stretch | at least 64 | dB | 57.562 | 58.163 | 55.485 | 60.026 | extracted core |  | stretch, missed |
| power | at most 7.2 | mW | 7.1069 |  |  |  | extracted core |  | met |
| function_typical | at least 12 | dB | 13.345 |  |  |  | extracted core |  | met |
| function_corners | at least 10 | dB | 13.345 | 13.33 | 13.278 | 13.385 | extracted core |  | met |
| model_agreement | at most 3 | % | 0.38648 | 0.35882 | 0.62922 | 0.34906 | model and extracted core |  | met |
| sense_current | at least 0 | uA | 25.778 | 27.978 | 14.752 | 47.242 | extracted core |  | met |
| stack_headroom | at least 0 | V | 0.073953 | 0.072501 | 0.055835 | 0.013532 | extracted core |  | met |
| z_leg_margin | at least 0 | V | 0.13159 | 0.17957 | 0.13946 | 0.125 | extracted core |  | met |
| conveyor_gain_mismatch | 0.97 to 1.03 |  | 0.9931 to 1.013 (20 samples) |  |  |  | extracted core |  | met |
| x_impedance | at most 10 | ohm | 8.912 | 8.2996 | 14.773 | 6.7593 | extracted core |  | missed, pending |
| window_bottom | at least 0 | V | 0.34647 | 0.062599 | 0.19715 | 0.47801 | schematic |  | met |
| pair_r_ratio | at most 3 |  | 2.0556 | 1.9501 | 2.634 | 1.5514 | schematic |  | met |
| dac_tap_error | at most 1 | % | 0.42501 | 0.4249 | 0.4249 | 0.42511 | schematic |  | met |
| bias_copy_error | at most 2 | % | 1.0965 | 0.82507 | 0.77183 | 1.4392 | schematic |  | met |

The drawn core alone (`signoff/dccii_core.toml`, zero DRC errors, LVS matched, the planted layout fault
caught):

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | from | model, tt | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| conveyor_bandwidth | at least 20 | MHz | 299.87 | 297.18 | 280.96 | 294.39 | extracted core |  | met |

The model bench at each corner, model / transistor (same run). The model's THD holds only the pairs'
own second harmonic, and its noise treats a conveyor's two Z outputs as uncorrelated (design notes,
Model); neither bounds a row.

| figure | unit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| f0 at code 0 | MHz | 0.3769 / 0.3783 | 0.4126 / 0.414 | 0.222 / 0.2234 | 0.7003 / 0.7027 |
| f0 at code 16 | MHz | 2.023 / 2.022 | 2.25 / 2.247 | 1.183 / 1.185 | 3.824 / 3.823 |
| f0 at code 31 | MHz | 3.372 / 3.373 | 3.723 / 3.721 | 1.933 / 1.938 | 6.571 / 6.563 |
| Q at code 16 |  | 0.9985 / 1.003 | 0.9928 / 0.998 | 0.9995 / 1.002 | 0.9932 / 1.003 |
| THD at 0.5 Vpp, code 16 | dB | -65.63 / -54.26 | -43.14 / -45.99 | -56.55 / -53.47 | -41.41 / -42.94 |
| output noise, 0.1 to 10 MHz | nA | 67.51 / 53.73 | 69.48 / 53.68 | 52.19 / 43.76 | 89.94 / 66.36 |

THD at mid code at 3.0 V and -40 C misses both of the crossing rows (`make crossings_thd`, commit 510ef7a,
extracted core): -35.0 dB with ff devices and -39.5 dB with tt devices, and the worst of 20 samples -31.1
and -34.7 dB. The supply power at tt lies between 7.082 and 7.107 mW over all 32 codes (`make power_codes`).

![dccii_core layout](doc/layout_dccii_core.png)

## Pins

| pin | direction | function |
| --- | --- | --- |
| INP, INN | input | balanced input voltage, common mode at VCMO, source impedance at most 25 ohm per pin |
| OUT | output | output current, into a load near VDD/2 |
| VCMO | output | input common-mode reference; a reference only, it sinks at most 8 uA |
| IREF | input | 50 uA reference current into the pin |
| D4 to D0 | input | tuning code, D4 the most significant bit, CMOS levels from VDD |
| VDD, VSS | supply | 3.0 to 3.6 V |

VCMO must be read by the input driver, not loaded by it. A driver that returns its pin currents
through VCMO (the integrator current of C1 and C2 flows in INN) drives the common mode into a slow
oscillation between about 0.9 and 1.9 V.

## Use

The project needs ngspice 45 with the kit's compiled device models, the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout, Magic and netgen, Python 3 with NumPy, gdstk and pytest, and `signoff`, the
sign-off command of this workplace. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

The main job runs the whole-filter benches at the typical corner:

    make main

The tests build the tables and the drawn core, run `signoff run` on each configuration in `signoff/`
(`tavdcc.toml` for the filter, `dccii_core.toml` for the drawn core alone), and then the project's own
tests:

    make check

Three planted faults, patches in `tests/faults/` that `signoff run` applies to a copy, show that the
checks catch a designer's slip: one finger of the ohmic pair drawn on X2 (LVS of the drawn core), the DAC
buffer's output sink drawn a decade short (buffer_stability), and one cap_cmim unit of C2 left out of
the filter (model_agreement, since the model is built with four units a capacitor).

`.ci/run` installs what the tests need and runs `make check`. One bench at one corner runs as
`make thd CORNER=tt`. `make plots` draws the datasheet's curves from the last sign-off run in
`build/signoff/tavdcc` (it needs matplotlib, which CI does not install).

## Benches

Each bench is a plain ngspice deck in `benches/` that prints its figures as `name = value`. The
whole-filter benches (tuning, thd, dynamic_range, function) and the conveyor bench run through
`tavdcc/run.py`. For the filter it first simulates a supply and reference ramp at the same corner and
sample (`benches/startup.sp`) and hands its settled node voltages to the bench deck as .nodeset lines.
Newton's method from zero does not find the operating point of the whole filter at every corner, and
ngspice's fallback can end in a wrong state (see the design notes). The tuning bench starts each of codes 31, 0
and 16 from its own ramp. The power bench, a plain deck, ramps the filter from zero at codes 0, 16 and 31
and takes the largest supply power.

No deck names a device of the core. The extracted core draws each device as fingers and segments under
names of its own, so `tavdcc/probes.py` matches every device of the netlist to its schematic device by
its nets, and the runner hands each deck the list of fingers to probe (the thd bench's headroom and
sense currents, the conveyor bench's Z-leg margin) and the dynamic_range bench the map back to the
schematic's names for its noise groups.

The model bench (`tavdcc/model_bench.py`) simulates the blocks alone at the corner (the tuning DAC and
cm_ref at every code, the ohmic pair at each code's gate levels and VCMO, both conveyors path by path,
the capacitors), writes `model_blocks.json`, runs the model, and compares it with the transistor
filter's AC at codes 0, 16 and 31, its noise and its THD, from the same start-up. It prints
`f0_error_pct` for the row model_agreement and each figure labelled model or transistor.

The dynamic_range bench steps the input up through fixed amplitudes (0.15, 0.25, 0.4 and 0.6 V peak
differential), stops at the first whose THD passes 1%, and then halves the bracket of the 1% point
three times. The function bench starts four filters, one a run and one ngspice at a time: a supply
ramp with the code set late and a ramp with the reference late from zero, then, from the settled state,
V1 and V2 held at VDD or at VSS for 3 us by bench switches and let go. Every bench command runs one
ngspice at a time, since signoff spreads corners and samples over the cores. The measurement code in `tavdcc/` reads what the decks write, and `tests/`
holds its tests.

## Records

Runs too long for CI are make targets that write their tables into `records/`, failures too:

| target | run |
| --- | --- |
| `make model_records` | the model at the four corners: f0 against code, largest input before the clip, f0 spread at code 0 |
| `make codes_corners` | f0 and Q at all 32 codes at the four corners, each code from its own start-up |
| `make code31` | THD, least sense current and stack margin at code 31 and 0.5 Vpp, tt and ff_cold |
| `make code0` | f0 at code 0 over the 20 mismatch samples at ff_cold |
| `make power_codes` | the supply power at every code at tt, each code from its own ramp |
| `make crossings` | each block's shortest bench and the tuning bench at the crossings of the corners |
| `make crossings_thd` | THD at mid code and its 20 mismatch samples at 3.0 V and -40 C, fast and typical devices |
| `make conveyor_hd CORNER=ff_cold` | each conveyor's second harmonic by cause, carried to OUT by a loop model |

The crossings configuration (`crossings/`) and the records configuration (`records/`) lie outside
`signoff/`, so CI does not run them.

Three records are hand-written, one for each attempt at the dynamic range limit ("Dynamic range,
attempt 1" to "attempt 3"): each names its commit, change, bench and corners, and gives the output
noise, 1% current and dynamic range that its runs made. The locked limits cite them for the row's
release exception.

`doc/design_review.rst` is the review table, and `doc/design_notes.rst` keeps each design failure
with its cause and fix.
