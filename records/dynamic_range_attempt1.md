# Dynamic range, attempt 1

Hand-written from the runs named here. Figures are from the schematic, without mismatch.

- Commit: 601a9dc.
- Change, inside dccii_core: the PMOS fold mirror (diode, copies, cascodes) from L 1 um to 0.4 um at
  the same W/L, its drain-tracking cascode kept; the cascode gates moved to PCASG below the fold line;
  135 ohm of degeneration under every NMOS mirror device, with the mirror drains lifted from 0.26 to
  0.32 V; 1 pF on IREF.
- Bench: dynamic_range at mid code. Output noise is the .noise of the output current from 0.1 to
  10 MHz with the load's own noise left out. The 1% current comes from six fixed steps of peak
  differential input, 0.05, 0.1, 0.15, 0.25, 0.4 and 0.6 V, at the band peak; it is interpolated in
  log output amplitude between the last step below -40 dB THD and the first above. DR is the 1%
  current's rms over the output noise.
- Corners: tt, ss_cold, ss_hot and ff_cold, one `signoff sim` run each. The tt and ss_hot runs were
  made on a copy of the same cells before their comments were finished, with the same netlist.

| corner | output noise (nA) | 1% current (uA peak) | DR (dB) |
| --- | --- | --- | --- |
| tt | 57.9 | 45.5 | 54.9 |
| ss_cold | 58.8 | 38.0 | 53.2 |
| ss_hot | 46.9 | 29.0 | 52.8 |
| ff_cold | 72.6 | 52.9 | 54.2 |

Output noise by group (nA):

| corner | copies of B | conveyor A | followers of B | pair B | pair A | references |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 39.5 | 28.7 | 27.7 | 12.8 | 6.1 | 1.8 |
| ss_hot | 34.4 | 20.4 | 21.3 | 11.1 | 4.3 | 1.4 |

- DR misses 58 dB at every corner. The 1 pF on IREF took the references' noise at tt from 6.4 to
  1.8 nA.
