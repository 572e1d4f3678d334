# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from `signoff sim` on the schematics (with wire loads) unless an entry says otherwise.

## Charge pump and bias

**Mismatch run out of limits.** The first down reference was one PMOS copy feeding one NMOS unit. A 30-sample run at tt gave a sigma of 1.96% and a 3-sigma low end of -6.49%, because each single unit carried its whole mismatch into Idn while the ten-unit sources averaged theirs. The down reference now uses four units on each side at 40 uA, and the sigma fell to 1.02%.

**Parked up cascode near the edge of saturation.** At ss_hot with out at 1.1 V and the up source parked, dum sat 67 mV above out, since the buffer was sinking 100 uA from a 140 uA native tail. The up cascode kept only 31 mV of margin. The native tail went to 200 uA (top sources 240 uA, PMOS tail 100 uA), and the PMOS cascode generator device was widened from 3 to 3.6 um to move drop from the source to the cascode. The least margin is now 63 mV.

**Down source margin.** With a 2/1 um generator device the NMOS units kept only 40 to 49 mV of margin. A 1.2/1 um device raised it to about 100 mV.

**iref compliance.** pfet_01v8 needs about 1.19 V of gate drive for 10 uA at ss_cold, so a cascode biased through a resistor would have left iref near 0.2 V, below the compliance of the lo_bias sink. The iref node is the PMOS diode itself, at 0.43 V at ss_cold and 1.08 V at ff_hot.

## VCO and LO buffers

**Stalled ring at ss_hot.** With keepers at one eighth of the input inverter, the ring sat still at vctrl = 0 with ph0 and ph2 at 1.04 V on both sides and ph1 and ph3 at 0.18 V. This is the alternate high/high and low/low state of an even ring. The keeper NMOS now outdrives the weak input PMOS about 7 to 1, so the state collapses, and the startup bench releases the ring from both polarities of it.

**Floor spread with strong keepers.** With keepers the size of the input inverters, one fixed stage current gave 252 MHz at ss_cold and 381 MHz at ff_cold, because keeper contention set much of the stage delay. Halving the keepers brought the spread to about 1.2 to 1.35:1.

**Ring too slow at ss_hot.** With regular-Vt inverters, f(1.1 V) at ss_hot stayed near 400 MHz whatever the current. The ring now uses LVT devices at twice the first widths and reaches 566 MHz there.

**I/Q error from the first buffers.** With 0.5/1 um first buffers the 30-sample run at tt had a sigma of 1.53 degrees and a 3-sigma low end of -4.98 degrees. Doubling the ring devices left the sigma at 1.41 degrees, so the ring was not the cause. The first buffers went to 2/4 um and the second stage to 4/8 um, and the sigma fell to about 0.4 degrees.

**Ceiling and Kvco not within budget.** The ring's frequency per unit of stage current at the ceiling is about 1.7 times higher at ff_cold than at ss_hot, so no flat ceiling current holds f(1.1 V) above 560 MHz at ss_hot and f(vdd) below 750 MHz at ff. Coverage was kept, since it is a locked row. f(vdd) is 813 MHz at tt and 992 MHz at ff_cold, and Kvco spreads from 0.63 to 1.48 GHz/V. The loop filter was redesigned for this spread (below), and the divchain bench counts through the prescaler at the ceiling.

**Ring node load differs between benches.** The vco, iq and startup benches put 3 fF of wire on every ring node beside the leaf's own 2 fF, while the top level adds none between lo_vco and lo_lobuf. The VCO therefore runs 2 to 6% faster in the lock and divchain benches than on the vco bench (850 against 813 MHz at tt and vctrl = vdd, 1022 against 992 MHz at ff_cold). This is still open: the two must be made the same, and the ring's real wire taken from the drawn VCO.

## PFD, prescaler and divider logic

**d_cosim run stopped with "Timestep too small".** Some runs stopped exactly at a d_cosim output event, with the step down to about 6e-24 s. Moving the d_cosim delay or the clock moved the failure with it, and tolerances or gear integration did not help. `.options minbreak=1e-15` removed it, so every deck with d_cosim carries that option.

**Reset pulse too long.** The first reset path had five inverters at L = 0.3 um and gave 750 ps at tt. One inverter at L = 0.15 um gives about 360 ps at tt and 265 to 585 ps over the corners.

**Complement crossing late.** With a 0.84 um PMOS in the transmission gate, upb fell 22 ps after up rose. A 1.26 um PMOS brings both edges within 14 ps at tt.

## Loop

**No lock at the ff corners.** At ff_hot both lock runs (N = 40 and 50), and at ff_cold the run at N = 40, pulled vctrl toward 0 V with dn pulses of 40 to 99 ns in most cycles, while the VCO fell toward its floor (263 MHz at ff_hot). At ff_cold, N = 50, the loop hovered near 0.55 V with pulses of 3 to 15 ns that changed side from cycle to cycle, and it had not locked after 100 cycles.

The divchain deck with vctrl held at 0 V instead of vdd counted 20 VCO cycles a division at N = 41 and ff_hot, so there the prescaler toggles on every clock cycle and the divider runs twice too fast. The TSPC cell holds its state on dynamic nodes for half a clock period, about 1.9 ns at the floor; leakage at 125 C on the fast corner is the likely cause, and the nodes have not been probed yet. The fix is in lo_presc (keepers on the dynamic nodes, or static latches in the state path), with a divchain row at the floor beside the one at the ceiling.

The same deck counted correctly at the floor at ff_cold, so the ff_cold failures have another cause, not found yet. Kvco is steepest there (1.47 GHz/V on average, more near the lock point), which lowers the sampled loop's phase margin, and miscounts at frequencies between the floor and the ceiling have not been ruled out. Until both are solved the lock and ripple rows stand on the pending list.

**Loop run far over its CPU budget.** The first whole-loop run at tt advanced about 0.3 to 0.4 s per ns of simulated time, so 100 reference cycles would have taken about an hour. ngspice sets trtol to 1 for the whole circuit once it holds XSPICE devices, and a 20 ps print step bounded every step. With `set xtrtol=7`, a 50 ps step bound, device bypass and KLU, the run is about three times faster and follows the same acquisition (in scratch runs of the first 220 ns after release at tt, with the first filter, dn pulses stayed within 0.6 ns and vctrl within 1.2 mV of a run with the defaults). reltol = 3e-3 was tried first and dropped, since it moved the acquisition within 200 ns. The bench also stops itself: it runs in steps of five reference cycles, runs the lock detector after each, and ends once ten locked cycles are in. A run that locks now takes about 8 minutes with eight runs sharing eight cores; one that never locks goes to 100 cycles and takes about 20.

**Ripple over the first locked cycles.** With the planned filter (R1 3.7 kOhm, C1 190 pF, C2 10 pF) and the Kvco that the VCO came out with, the loop locked at tt, N = 45, in 19 cycles, but ripple_mv read 9.55 mV. The ripple over the first ten locked cycles is set by the phase error still left then. A locked cycle may carry up to about 0.75 ns of error, and 100 uA for 0.75 ns moves a 10 pF C2 by 7.5 mV. C2 went to 40 pF. C1 went to 500 pF, so that C2 stays under a tenth of it, and R1 to 1.8 kOhm, which keeps zeta between 0.8 and 1.0 over the Kvco spread and the bandwidth between 0.5 and 1 MHz. The filter's MIM area is now about 270,000 um2, well over the plan's 100,000 um2.
