# Ripple at ff_hot, attempt 3: C1 700 pF, C2 45 pF, R1 1.8 kOhm

## Change

Starting from the filter of attempt 1's starting point (R1 1.8 kOhm, C1 500 pF, C2 40 pF), both capacitors grew: C1 to 389 units (700 pF) and C2 to 25 units (45 pF), with R1 unchanged. zeta rises as the square root of C1, so ff_hot reaches 0.91, and the sampled-loop estimate keeps at least 45.7 degrees of phase margin at every corner and N, because the crossover comes down.

## Figures

Scratch runs of the lock bench on a copy of the tree:

| Case | lock_cycles | ripple_mv |
|---|---|---|
| ff_hot, N = 50 | 34 | 1.96 |
| ss_hot, N = 50 | 56 | 1.25 |

## Outcome

Kept, since it meets the row at both cases that failed with the other filters and keeps the plan's phase margin. It costs 100,000 um2 more MIM (about 373,000 um2 for the filter) and slows every lock: ff_hot at N = 50 went from 19 to 34 cycles, and ss_hot at N = 50, the slowest case, from 53 to 56. Lock from 0 V, already over 80 cycles at the slow corners with 540 pF, takes longer still with 745 pF. The every-corner figures with this filter are in the README.
