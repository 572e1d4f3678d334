# Ripple at ff_hot, attempt 2: R1 2.2 kOhm

## Change

Starting from the same filter as attempt 1 (R1 1.8 kOhm, C1 500 pF, C2 40 pF), R1 alone went to 2.2 kOhm (segments at L = 17.36 um), which raises zeta at ff_hot from 0.76 to 0.93 without touching the capacitors.

## Figure

ff_hot, N = 50, scratch run of the lock bench on a copy of the tree: lock_cycles 28, ripple_mv 2.30 mV, pulse_ps 270.

## Why it fell short

The row is met at the failing case, but the sampled-loop estimate falls further than in attempt 1: 39.0 degrees at ss_cold, N = 40, and 42.7 to 43.3 degrees at ff_cold, against the 45-degree budget. The other corners were not run with this filter.
