# Dynamic range, attempt 2

Hand-written from the runs named here. Figures are from the schematic, without mismatch.

- Commit: f259802.
- Change, outside dccii_core: tune_dac gives each pair its own gate levels from the same two buffers,
  pair A's 0.10 to 0.12 V above the string's levels and pair B's the same amount below, so VG1 - VG2
  is the same for both pairs. IX of conveyor A went from 9 to 11 units; IX of B stays at 9.
- Bench: dynamic_range at mid code, as in attempt 1: output noise from 0.1 to 10 MHz without the
  load's own noise, and the 1% current interpolated between six fixed input steps of 0.05 to 0.6 V
  peak differential.
- Corners: tt, ss_cold, ss_hot and ff_cold, one `signoff sim` run each.

| corner | output noise (nA) | 1% current (uA peak) | DR (dB) |
| --- | --- | --- | --- |
| tt | 56.9 | 50.1 | 55.9 |
| ss_cold | 57.1 | 53.3 | 56.4 |
| ss_hot | 45.8 | 29.3 | 53.1 |
| ff_cold | 71.5 | 80.1 | 58.0 |

- DR meets 58 dB only at ff_cold.
