tavdcc datasheet
================

Tunable continuous-time bandpass biquad for an IF channel, IHP SG13G2, sg13_hv devices, 3.0 to 3.6 V.

Description
-----------

tavdcc takes a balanced input voltage between INP and INN and gives a bandpass output current at OUT.
A 5-bit code on D4 to D0 tunes the centre frequency f0 over at least 0.7 to 2.0 MHz at the typical
corner, with Q near 1.

The filter is a two-integrator loop of two second-generation differential current conveyors (DCCII)
around two cap_cmim integrators C1 and C2 (the plan, section "Signal path"). Each conveyor holds an
ohmic NMOS pair whose conductance G = K (VG1 - VG2) is set by the difference of its gate voltages.
Conveyor A integrates the input against V2 into C1 and C2; conveyor B, with its gates crossed, closes
the loop and gives the output current. With u = V - V_INN and vd = V_INP - V_INN:

- node V1: s C1 u1 = G1 (vd - u2)
- node V2: s C2 u2 = G2 u1 + G1 (vd - u2)
- output: I_OUT = G2 u1

so f0 = sqrt(G1 G2 / (C1 C2)) / 2 pi, Q = sqrt(G2 C2 / (G1 C1)), and the peak transconductance is
G2 C2 / C1. C1 and C2 are 13.9 pF each, four equal cap_cmim units a capacitor, and the two pairs are
equal, so the design Q is 1.0. The capacitors return to INN, so the filter sees only V_INP - V_INN.

Blocks
~~~~~~

=============  ==================================================================================
block          content
=============  ==================================================================================
dccii_core     one DCCII conveyor with its ohmic pair; the drawn block, two in the filter
tune_dac       a 5-bit rhigh string DAC with a PMOS switch tree and two matched Miller buffers;
               VG1 from the selected tap, VG2 from a fixed tap, and each pair's own copy of them
cm_ref         the input common mode VCMO and the conveyors' X bias IX_A and IX_B, from the
               window of the pair's own replica at mid code's gate level, so that neither
               follows the code
bias_tree      mirrors from the 50 uA reference to every block
tavdcc         the filter: both conveyors, C1, C2, the DAC, cm_ref, the bias tree and start-up
               clamps that pull V1 and V2 back from either rail
=============  ==================================================================================

Pair A's gates sit about 0.1 V above the DAC's levels, since its channels swing furthest, and pair B's
about 0.1 V below, with the same VG1 - VG2. The design notes keep each design failure with its cause and
fix.

Pins
----

==========  =========  ===========================================================================
pin         direction  function
==========  =========  ===========================================================================
INP, INN    input      balanced input voltage, common mode at VCMO; source impedance at most
                       25 ohm per pin
OUT         output     bandpass output current, into a load near VDD/2 (about 2 kohm in the benches)
VCMO        output     input common-mode reference; a reference only, it sinks at most 8 uA
IREF        input      50 uA reference current into the pin
D4 to D0    input      tuning code, D4 the most significant bit; static CMOS levels from VDD
VDD, VSS    supply     3.0 to 3.6 V
==========  =========  ===========================================================================

Mid code is 16 (D4 high, the others low); f0 rises with the code.

Operating conditions
--------------------

===============================  ====================================================================
condition                        range
===============================  ====================================================================
supply VDD - VSS                 3.0 to 3.6 V
temperature                      -40 to 85 C
reference current IREF           50 uA into the pin
source impedance at INP, INN     at most 25 ohm per pin
input common mode                VCMO, read by the input driver and not loaded by it
output                           into a load near VDD/2
code pins D4 to D0               CMOS levels from VDD, static
===============================  ====================================================================

The corners of the sign-off are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and
ff_cold (3.6 V, -40 C), with the kit's worst or best resistor, capacitor and HBT corners beside the
MOS corner.

VCMO must be read by the input driver, not loaded by it. A driver that returns its pin currents through
VCMO (the integrator current of C1 and C2 flows in INN) drives the common mode into a slow oscillation
between about 0.9 and 1.9 V (the design notes, section "Whole filter").

Results
-------

The table of every row at every corner is typed out by ``doc/results_table.py`` from the values and
netlists of one sign-off run. The column "from" says what each row's bench simulated: "extracted core"
means that the drawn dccii_core, extracted with its wiring capacitance, stood in both conveyors and the
other blocks were schematics with their estimated wire loads; "schematic" means a block bench with no
drawn block in it; "model" means the behavioural model of the filter built from block simulations. Rows
with one corner are bounded at tt only; thd_mismatch and conveyor_gain_mismatch hold 20 fixed-seed
mismatch samples at tt, and thd_mismatch_corners the same 20 at the other three corners. A missed row is on the pending list with its cause (section "Pending rows").

::

    tavdcc.toml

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

    dccii_core.toml

    | row | limit | unit | tt | ss_cold | ss_hot | ff_cold | from | model, tt | status |
    | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
    | conveyor_bandwidth | at least 20 | MHz | 299.87 | 297.18 | 280.96 | 294.39 | extracted core |  | met |

    model against transistor (build/signoff/tavdcc)

    | figure | unit | tt | ss_cold | ss_hot | ff_cold |
    | --- | --- | --- | --- | --- | --- |
    | f0 at code 0 | MHz | 0.3769 / 0.3783 | 0.4126 / 0.414 | 0.222 / 0.2234 | 0.7003 / 0.7027 |
    | f0 at code 16 | MHz | 2.023 / 2.022 | 2.25 / 2.247 | 1.183 / 1.185 | 3.824 / 3.823 |
    | f0 at code 31 | MHz | 3.372 / 3.373 | 3.723 / 3.721 | 1.933 / 1.938 | 6.571 / 6.563 |
    | Q at code 16 |  | 0.9985 / 1.003 | 0.9928 / 0.998 | 0.9995 / 1.002 | 0.9932 / 1.003 |
    | THD at 0.5 Vpp, code 16 | dB | -65.63 / -54.26 | -43.14 / -45.99 | -56.55 / -53.47 | -41.41 / -42.94 |
    | output noise, 0.1 to 10 MHz | nA | 67.51 / 53.73 | 69.48 / 53.68 | 52.19 / 43.76 | 89.94 / 66.36 |

The figures come from the run of ``.ci/run`` in a clean clone of commit de75749 on 2026-12-26:
``signoff run`` (signoff 1.6c) ended SIGNOFF PASS for ``signoff/dccii_core.toml`` and SIGNOFF OPEN for
``signoff/tavdcc.toml``, with every planted fault caught. The column "model, tt" is the behavioural
model's own figure at tt; the last table gives the model bench's figures, model / transistor, at each
corner. thd_mismatch_corners holds the 20 samples at ss_cold, ss_hot and ff_cold. The supply power at
tt lies between 7.082 and 7.107 mW over all 32 codes (``make power_codes``, ``records/power.md``), so the
power row holds at every code.

Plots
~~~~~

The plots are generated by ``doc/plots.py`` from the same run's folder
(``python3 doc/plots.py build/signoff/tavdcc doc/ --name "CI run of commit de75749"``), and each names
its run and what its bench simulated.

.. image:: tuning_response.png
   :alt: |I_OUT / vd| at codes 0, 16 and 31, tt, 10 kHz to 100 MHz

The bandpass response at codes 0, 16 and 31 at tt, with the input drive vd = 1 V. Above the band the
conveyors' finite bandwidth lets the input through each pair device, and at code 0 that feedthrough
rises again from about 10 MHz (the design notes, section "Whole filter"); no row bounds it.

.. image:: f0_codes.png
   :alt: f0 against code at the four corners, model

f0 against code at the four corners, from the behavioural model of each corner.

.. image:: thd_amplitude.png
   :alt: THD against input amplitude at mid code, four corners

THD against the peak differential input at mid code, at each step of the dynamic_range bench. The
dashed line is 1%, the level at which the bench takes the output for the dynamic range.

.. image:: output_noise.png
   :alt: output noise current density at tt, mid code

The output noise current density at tt, mid code, with the 25 ohm sources and the load in the bench;
the dynamic range integrates it from 0.1 to 10 MHz, with the load's own noise left out.

Model records
~~~~~~~~~~~~~

The behavioural model gives what CI does not run on transistors (``make model_records``, model bench at
the four corners on commit 570b47e, ``records/model.md``): f0 at every code, the largest peak
differential input at f0 before a conveyor's class-A X stage clips, and the spread of f0 at code 0 from
the two buffers' offsets at the plan's 1.9 mV sigma each. All figures are from the model:

::

    | corner | f0 code 0 (MHz) | f0 code 16 (MHz) | f0 code 31 (MHz) | rising steps | largest input code 0 (mV peak) | largest input code 16 (mV peak) | largest input code 31 (mV peak) | f0 sigma code 0 (%) |
    | --- | --- | --- | --- | --- | --- | --- | --- | --- |
    | tt | 0.3769 | 2.023 | 3.372 | 31 of 31 | 420 (A) | 281.9 (A) | 217 (A) | 5.162 |
    | ss_cold | 0.4126 | 2.25 | 3.722 | 31 of 31 | 385 (A) | 265 (A) | 203.4 (A) | 5.704 |
    | ss_hot | 0.222 | 1.183 | 1.933 | 31 of 31 | 382.6 (A) | 262.5 (A) | 204.6 (A) | 5.674 |
    | ff_cold | 0.7003 | 3.824 | 6.571 | 31 of 31 | 464.1 (A) | 297.8 (A) | 221.1 (A) | 4.76 |

f0 rises with every code at every corner. At mid code and tt the model puts the clip at 282 mV peak
differential in conveyor A; on transistors THD passes 1% between 0.288 and 0.306 V and jumps at 0.325 V
(dynamic_range bench, extracted core), so the model reads about 10% low there. IX holds its mid-code
value at every code, so the clip falls with the code, to about 220 mV at code 31, below the 250 mV peak
of a 0.5 Vpp input; on transistors the X stages cut off there (section "Pending rows").
On transistors, f0 at code 0 at ff_cold spreads 9.1% sigma over 18 mismatch samples, with the worst at
0.771 MHz against 0.8 MHz (``make code0``, commit de75749, ``records/code0.md``), of which the model gives
4.8% to the buffers.

Logic
-----

The IP has no synthesised logic. The code pins D4 to D0 drive, through code inverters, a PMOS switch
tree in the string DAC that selects one of its 32 taps, so the code path is a transistor circuit and
is simulated with the rest of the filter (tuning bench at codes 0, 16 and 31, dac_dc bench). There is
therefore no logic bench, no synthesis, and no digital flow.

Pending rows
------------

The sign-off lists each row that is not met, with its cause, in ``signoff/pending``. At the run of the
README these are:

- **thd**: THD at 0.5 Vpp, mid code, misses -46 dB at ff_cold and at ss_cold, and it also fails at
  supply and temperature points that are not sign-off corners. It is worst at 3.0 V with cold fast or
  typical devices (ff and tt, 3.0 V, -40 C: -35.0 and -39.5 dB, ``make crossings_thd`` on commit
  510ef7a), and it also fails at ss, 3.6 V, 85 C, with HD2 dominant in each. At ff_cold (-42.9 dB) five
  HD2 terms at OUT add nearly in phase where every branch current is largest; at ss_cold (-45.99 dB)
  HD3 comes from conveyor A's X node; at 3.0 V and -40 C pair A's own residual dominates (the design
  notes, sections "THD and dynamic range attempts" and "THD over mismatch at every corner").
- **thd_mismatch_corners**: the worst of the 20 mismatch samples is -27.9 dB at ss_cold, -38.9 dB at
  ss_hot and -37.5 dB at ff_cold against -40 dB after three attempts. At ss_cold the samples' offsets
  move V2 towards the window bottom; elsewhere the gain difference between each conveyor's X1 and X2 copy
  paths sets the spread.
- **thd_low_cold** and **thd_mismatch_low_cold** (crossings configuration): at 3.0 V and -40 C THD is
  -35.0 dB with ff and -39.5 dB with tt devices, and the worst of 20 samples -31.1 and -34.7 dB.
- **dynamic_range**: misses 58 dB at tt and ss_hot, and the locked limits mark it out of reach at ss_hot
  after three attempts. At ss_hot conveyor B's class-A clip sets the 1% point near 30 uA peak, and
  conveyor B's copies alone are noisier than the 58 dB asks; with class A the dynamic range grows only
  as 10 log IX, so the power limit does not reach it.
- **x_impedance**: the impedance at X1 at 2 MHz is above 10 ohm at ss_hot with 80 uA follower tails; a
  higher follower gain-bandwidth without compensation peaked the follower by 15 to 20 dB.

Besides these rows, THD at code 31 (not bounded by a row) is -25.8 dB at tt and -21.2 dB at ff_cold at
0.5 Vpp (``make code31``, commit 570b47e, extracted core), against -54.3 and -42.9 dB at mid code. IX holds
its mid-code value at every code, so that the supply power stays within 7.2 mW, and above mid code the
X stages' class-A range falls below 0.5 Vpp (section "Model records" gives the largest input against
the code).

Planted faults
~~~~~~~~~~~~~~

Each fault is planted by the sign-off in a copy of the project and must turn a passing row into a
failing one: the layout fault (one finger of the ohmic pair drawn on X2) fails LVS of the drawn core; a
DAC buffer output sink drawn a decade short fails buffer_stability; C2 wired one unit short moves the
filter's f0 by about 15% and is caught by model_agreement, since the model is built with four units a
capacitor.

Layout
------

.. image:: layout_dccii_core.png
   :alt: layout of dccii_core

The core of each conveyor, dccii_core (one DCCII with its ohmic pair), is drawn by a script from the
kit's PCells in hand-placed rows, extracted by Magic with its wiring capacitance, and simulated in both
conveyors of every filter bench. The kit's KLayout deck finds no DRC error, and LVS matches the layout to
its schematic (the design notes, section "Layout", gives its area and wiring capacitance). The other
blocks are schematics with estimated wire loads.
