# Ripple at ff_hot, attempt 1: R1 2.0 kOhm, C2 45 pF

## Starting point

With the extracted pump core and the shared ring wires in the loop, every lock and ripple case met its row except ff_hot at N = 50, where ripple_mv read 5.04 mV against at most 3 mV (`signoff sim signoff/lo_pll.toml lock`, every corner, N = 40 and 50). The run locked at cycle 19 while the phase error was still changing sign: the last acquisition pulses on dn (655 ps) were followed by up pulses of 500 to 990 ps that decayed over the next ten cycles. Over the ten locked cycles the mean of vctrl rose by about 3 mV, and each pump pulse added up to 2.2 mV on C2. At ff_hot R1 and C are both low, so zeta falls to 0.76, the lowest of the five corners apart from ss_hot at N = 50.

## Change

R1 from 1.8 to 2.0 kOhm (both res_high_po segments from L = 14.2 to 15.78 um) and C2 from 22 to 25 units (40 to 45 pF), to raise zeta and to take each pump pulse on more capacitance.

## Figures

Lock bench, scratch runs on copies of the tree:

| Case | lock_cycles | ripple_mv |
|---|---|---|
| ff_hot, N = 50 | 23 | 2.20 |
| ss_hot, N = 50 | 37 | 4.44 |
| ss_cold, N = 40 | 22 | 1.33 |
| tt, N = 40 / 50 | 34 / 23 | 1.95 / 1.55 |

## Why it fell short

It mended ff_hot, but ss_hot at N = 50 then failed. There the faster loop met the lock test at cycle 37 while vctrl was still drifting down toward its final level: over the ten locked cycles the mean fell by about 4 mV, with the phase error changing from 970 ps of up to 790 ps of dn. Kvco at that lock point is only 0.43 GHz/V, so a small frequency error is a large step of vctrl. The higher R1 also lifts the crossover, and the sampled-loop estimate drops to 40.4 degrees of phase margin at ss_cold, N = 40, against the 45 degrees that the loop is budgeted for.
