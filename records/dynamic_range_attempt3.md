# Dynamic range, attempt 3

Hand-written from the runs named here. The first tables are from the schematic with fixed steps,
the last from the extracted core with a bisected 1% point; none has mismatch.

- Commits: 620a13a, then e239224.
- Change: the follower tails of both conveyors from 40 to 80 uA (620a13a), a size change only, then in
  five fingers instead of four (e239224).
- Bench: dynamic_range at mid code. Output noise is from 0.1 to 10 MHz without the load's own noise.
- Corners: tt, ss_cold, ss_hot and ff_cold, one run each.

## Schematic, fixed steps

`signoff sim` of the bench on commit e239224; commit 620a13a's figures differ by at most 0.01 dB.
The 1% current is interpolated between six fixed input steps of 0.05 to 0.6 V peak differential,
as in attempts 1 and 2.

| corner | output noise (nA) | 1% current (uA peak) | DR (dB) |
| --- | --- | --- | --- |
| tt | 54.6 | 50.4 | 56.3 |
| ss_cold | 54.6 | 52.1 | 56.6 |
| ss_hot | 44.4 | 29.9 | 53.6 |
| ff_cold | 67.6 | 79.3 | 58.4 |

Output noise by group (nA):

| corner | copies of B | conveyor A | followers of B | pair B | pair A | references |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 39.4 | 29.8 | 19.2 | 11.6 | 6.6 | 2.0 |
| ss_hot | 34.4 | 21.6 | 14.3 | 9.9 | 4.7 | 1.5 |

## Extracted core, bisected 1% point

CI run of commit d94201f: the same circuit, with dccii_core drawn and extracted in both conveyors.
After the fixed steps the bench bisects the bracket of the 1% point three times. The noise target
is the rms 1% current over 891 (59 dB).

| corner | output noise (nA) | 1% current (uA peak) | DR (dB) | noise target (nA) |
| --- | --- | --- | --- | --- |
| tt | 53.7 | 57.4 | 57.6 | 45.5 |
| ss_cold | 53.7 | 61.4 | 58.2 | 48.7 |
| ss_hot | 43.8 | 36.8 | 55.5 | 29.2 |
| ff_cold | 66.4 | 94.0 | 60.0 | 74.6 |

Output noise by group (nA):

| corner | copies of B | conveyor A | followers of B | pair B | pair A | references |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 38.5 | 29.3 | 19.1 | 11.6 | 6.7 | 2.2 |
| ss_hot | 33.7 | 21.3 | 14.2 | 9.9 | 4.7 | 1.7 |

- DR misses 58 dB at tt and ss_hot in both sets. Against the schematic with fixed steps, DR rose by
  1.3 to 1.9 dB, from the bisection and the extracted core together; these runs do not separate them.
