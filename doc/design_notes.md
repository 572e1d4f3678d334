# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from `signoff sim` on the schematics (with wire loads) unless an entry says otherwise.

## Charge pump and bias

**Mismatch run out of limits.** The first down reference was one PMOS copy feeding one NMOS unit. A 30-sample run at tt gave a sigma of 1.96% and a 3-sigma low end of -6.49%, because each single unit carried its whole mismatch into Idn while the ten-unit sources averaged theirs. The down reference now uses four units on each side at 40 uA, and the sigma fell to 1.02%.

**Parked up cascode near the edge of saturation.** At ss_hot with out at 1.1 V and the up source parked, dum sat 67 mV above out, since the buffer was sinking 100 uA from a 140 uA native tail. The up cascode kept only 31 mV of margin. The native tail went to 200 uA (top sources 240 uA, PMOS tail 100 uA), and the PMOS cascode generator device was widened from 3 to 3.6 um to move drop from the source to the cascode. The least margin is now 63 mV.

**Down source margin.** With a 2/1 um generator device the NMOS units kept only 40 to 49 mV of margin. A 1.2/1 um device raised it to about 100 mV.

**iref compliance.** pfet_01v8 needs about 1.19 V of gate drive for 10 uA at ss_cold, so a cascode biased through a resistor would have left iref near 0.2 V, below the compliance of the lo_bias sink. The iref node is the PMOS diode itself, at 0.43 V at ss_cold and 1.08 V at ff_hot.

## Pump core layout

**PFD pulse lost on the gate lines.** The first redraw took up, upb, dn and dnb down to the bottom edge on spines of their own, about 150 um of metal2 side by side. up and upb then carried 46 and 48 fF with 18.9 fF between them (6.5 and 6.8 fF before), and in the lock bench's PFD deck at tt the reset pulse on up no longer crossed half the supply, so the measure failed and the bench stopped. Each of the four now runs along its one track to the left edge and is labelled there: 14 to 19 fF, and the deck's overlap is 286 ps (303 ps with the first drawing).

**Unequal feed from the two sides.** With the vdd and vss spines outermost on the left, past about 20 um of signal spines, and right beside the rows on the right, the drop was not symmetric about the rows' axis. On the track of channel 5 alone mtop_a's sources sat 123 uV below mtop_b's, and mbot_a's 202 uV above mbot_b's on channel 1. The supply spines are now the innermost on the left and mirrored about the axis on the right, which brings the whole network (spines included) to 12.9 uV on mtop and 107.5 uV on mbot.

**Via arrays at the end of a spine.** A spine that ended flush with its last track left the via array there with 0.055 um of metal2 beyond the cuts (met2.5 in Magic, m2.5 in KLayout). Spines and tracks now run 0.2 um past the last junction. The shield spines beside out and dum were cut to out's length at first although vss tracks above it still placed arrays on them, which gave the same error, so a shield spine now takes the longer of the two lengths.

**Shields lost in the track table.** Two vss shields in one group of a channel shared a name, so the second overwrote the first and three of the intended shields were never drawn. No check caught it, since a missing shield breaks neither DRC nor LVS. Tracks of the same name in one group now get their own keys.

## VCO and LO buffers

**Stalled ring at ss_hot.** With keepers at one eighth of the input inverter, the ring sat still at vctrl = 0 with ph0 and ph2 at 1.04 V on both sides and ph1 and ph3 at 0.18 V. This is the alternate high/high and low/low state of an even ring. The keeper NMOS now outdrives the weak input PMOS about 7 to 1, so the state collapses, and the startup bench releases the ring from both polarities of it.

**Floor spread with strong keepers.** With keepers the size of the input inverters, one fixed stage current gave 252 MHz at ss_cold and 381 MHz at ff_cold, because keeper contention set much of the stage delay. Halving the keepers brought the spread to about 1.2 to 1.35:1.

**Ring too slow at ss_hot.** With regular-Vt inverters, f(1.1 V) at ss_hot stayed near 400 MHz whatever the current. The ring now uses LVT devices at twice the first widths and reaches 566 MHz there.

**I/Q error from the first buffers.** With 0.5/1 um first buffers the 30-sample run at tt had a sigma of 1.53 degrees and a 3-sigma low end of -4.98 degrees. Doubling the ring devices left the sigma at 1.41 degrees, so the ring was not the cause. The first buffers went to 2/4 um and the second stage to 4/8 um, and the sigma fell to about 0.4 degrees.

**Ceiling and Kvco not within budget.** The ring's frequency per unit of stage current at the ceiling is about 1.7 times higher at ff_cold than at ss_hot, so no flat ceiling current holds f(1.1 V) above 560 MHz at ss_hot and f(vdd) below 750 MHz at ff. Coverage was kept, since it is a locked row. f(vdd) is 813 MHz at tt and 992 MHz at ff_cold, and Kvco spreads from 0.63 to 1.48 GHz/V. The loop filter was redesigned for this spread (below), and the divchain bench counts through the prescaler at the ceiling.

**Ring node load differed between benches.** The vco, iq and startup benches put 3 fF of wire on every ring node beside the leaf's own 2 fF, while the top level added none between lo_vco and lo_lobuf. The VCO therefore ran 2 to 6% faster in the lock and divchain benches than on the vco bench (850 against 813 MHz at tt and vctrl = vdd, 1022 against 992 MHz at ff_cold). The ring wires are now one subcircuit, lo_ring_wires in spice/lo_ring_wires.spice, which the top level and every bench that holds the VCO place between lo_vco and lo_lobuf, so all of them simulate the same ring. The vco bench is unchanged, and the divchain bench at tt and vctrl = vdd now reads 802.5 MHz (850 MHz before). The 3 fF per node stays an estimate until the VCO is drawn.

## PFD, prescaler and divider logic

**d_cosim run stopped with "Timestep too small".** Some runs stopped exactly at a d_cosim output event, with the step down to about 6e-24 s. Moving the d_cosim delay or the clock moved the failure with it, and tolerances or gear integration did not help. `.options minbreak=1e-15` removed it, so every deck with d_cosim carries that option.

**Reset pulse too long.** The first reset path had five inverters at L = 0.3 um and gave 750 ps at tt. One inverter at L = 0.15 um gives about 360 ps at tt and 265 to 585 ps over the corners.

**Complement crossing late.** With a 0.84 um PMOS in the transmission gate, upb fell 22 ps after up rose. A 1.26 um PMOS brings both edges within 14 ps at tt.

**PFD drivers sized for the wrong load.** Every output line had one 1.68/0.84 um driver, sized for about 15 fF of switch gate, but the up pair's switches present about 60 fF and the down pair's about 20 fF. On the pfd_cp bench (vctrl held at the lock level for N = 45, extracted lo_cp) up and upb took 245 to 433 ps from 10 to 90% against 146 to 238 ps for dn and dnb, up peaked at 90 to 96% of the supply inside the pulse, the detector's gain near zero phase error was 1.9 to 2.3 times the pump current, and the net charge crossed zero 28 to 66 ps from zero offset. Every line now has two stages (1.68/0.84 um, then 8.4/3.36 um), and each carries a dummy of the other pump half's switch gates, so that all four drive the same 70 fF. The edges are 71 to 127 ps at every corner and match within 14 ps, every line reaches its rail, the gain near zero is 1.18 to 1.24 and the zero crossing lies within 4 ps of zero offset.

**Charge per cycle from a held node set no time step.** The first pfd_cp runs, with a 0.5 ns step bound, gave charges that moved by several fC from one 10 ps offset to the next and even backwards, since the current into a voltage source is no state that the truncation error checks, and trapezoidal integration rang on it. Gear integration stopped the ringing, and a 10 ps bound on the whole run gave a smooth curve but took 11 CPU-minutes. The deck now lays a repeated grid of breakpoints over the edges of each period (a PWL source of zero volts, every 20 ps where the fine offsets and the reset fall), which gave the same charges within 0.8 fC for a fifth of the CPU, and the bench takes 64 to 81 CPU-seconds a corner.

**Prescaler toggled on every clock near the VCO floor.** At ff_hot with vctrl = 0 (VCO at 250 MHz, clk high for about 2 ns) the divchain deck counted 20 VCO cycles a division at N = 41, and so did sf at vctrl = 0.4 V. The internal nodes showed why. After a rising clk edge flop A's output na fell, which turned on the first stage's data PMOS and joined its middle node a1s, still at vdd from the low phase, to the floating a1. Charge sharing lifted a1 from 0 to 0.68 V. With the low ff threshold at 125 C, the evaluate device then drained the precharged a2 from 2.15 to 0.74 V within 0.7 ns, and na went high again before clk fell. The flop toggled twice per clock, so fo followed clk. At higher VCO frequencies the high phase ended first, which is why the ceiling counted right.

At ff_cold the threshold is higher, so a2 sagged more slowly and sat near the next stage's switching point when clk fell. The outcome then hung on step control. In a scratch run at 263 MHz and N = 47, the loop's settings (bypass, KLU, xtrtol = 7, 50 ps bound) gave 29 to 33 VCO cycles a division, and a 10 ps bound without bypass gave 47. This was the no-lock at ff_cold: the loop settled near 30 times the reference.

The clock PMOS of both first stages now sits next to the output (vdd, data PMOS, clock PMOS, a1), so nothing can share charge with a1 or b1 while clk is high. Weak keepers (0.42/1 um) hold every node that would otherwise float: a2 and b2 through a PMOS gated by na and nb while clk is high, and na and nb through a weak inverter from a and b while clk is low (b is a new small inverter on nb). The same scratch runs count N in every division with either setting, and the divchain bench now ramps vctrl from 0 V to vdd under the loop's own settings at every corner.

**Divider logic too slow at half the ss_cold ceiling (mended).** The first run of the stock flow (flow/run.sh) met setup at 250 MHz only once mod1 and p0q were held to the budget of the ss_hot ceiling at the slow Liberty: held to the ff_cold budget (0.78 ns after fo), the slow Liberty's flops alone take about 0.9 ns behind a 0.44 ns clock tree, and setup read -0.546 ns. Clearing the platform's adder map gained 0.42 ns at ss_hot, and -noabc cost 0.47 ns at ss_cold, so neither is used. Timed at half each corner's ceiling, ss_cold missed by 0.447 ns (741 MHz, ss_n40C_1v60 Liberty), since its logic is as slow as at ss_hot while its ring is faster. Two things were wrong.

The first was the constraint. It held mod1 and p0q to one VCO period less 0.2 ns after fo, but lo_presc's b1 gate is held high by a from each fo edge until the next VCO edge, so the cell samples mod_in and p0 on the VCO edge that raises fo next. The prescaler probe (benches/presc_probe.sp, `make presc-probe`) holds vctrl at vdd at N = 41 and delays every output of the logic by late_ps. At ss_cold (732 MHz) a request that reaches the mod1 pin 2.216 ns after fo is still taken, and one at 2.271 ns moves all seven stretches of the run one fo period later; at ff_cold (966 MHz) the edge lies between 1.745 and 1.854 ns. That is two VCO periods less 0.72 ns at ss_cold and 0.45 ns at ff_cold. A late request does not miscount: the stretch moves to the next fo period inside the same division, so the probe counts moved stretches rather than miscounts. flow/constraint.sdc now asks for two VCO periods less 1.0 ns at every corner.

The second was the decode. rtl/lo_divider.sv now registers the end of the count (two copies, busy and busy_load, so that each drives half the fanout), the borrow into the count's upper bits (low_left) and the end of div_out's high half (at_half), one fo period early. A yosys miter against the previous module found no difference over 80 cycles from reset with P and rst_n free at every step, and a lockstep run of 2 million cycles in Icarus with random P and resets found none either. Three attempts on the way: a count-end flag that reset to 1 became an asynchronously set flop with 1.94 ns from clock to output into twelve loads (-0.885 ns); with that mended, the borrow chain through o31a_2 and nor4 missed by 0.248 ns; with the registered borrow, count[1] to busy through or3_4 missed by 0.449 ns. ABC maps with the tt_025C_1v80 Liberty, where or3_1 takes four times as long as nand2_1, but at ss_n40C_1v60 it takes 6.6 times as long (0.98 against 0.15 ns). flow/config.mk now keeps the three- and four-high or, nor and o-a-i cells and mux2 out of the mapping. The half-ceiling slack is now +0.288 ns at ss_cold and +0.50 to +1.00 ns elsewhere, with setup +1.000 ns and hold +0.144 ns at 250 MHz (`signoff sim signoff/lo_pll.toml flow` at commit 9295f7f).

The routed logic's delay from fo to the mod1 port at ss_n40C_1v60 is 1.37 ns, against the 770 ps that the loop and divchain decks give d_cosim's outputs at 1.62 V. The probe puts the latest safe change about 2.0 ns after fo there, so the cell still takes the request in time, but the decks' bridge delay is short of the routed figure at the slow corners.

## Loop

**No lock at the ff corners (mended).** At ff_hot both lock runs (N = 40 and 50), and at ff_cold the run at N = 40, pulled vctrl toward 0 V with dn pulses of 40 to 99 ns in most cycles, while the VCO fell toward its floor (263 MHz at ff_hot). At ff_cold, N = 50, the loop hovered near 0.55 V with pulses of 3 to 15 ns that changed side from cycle to cycle, and it had not locked after 100 cycles.

Both came from the prescaler ("Prescaler toggled on every clock near the VCO floor", above). At ff_hot it divided by one near the floor, where acquisition from 0.8 V undershoots. At ff_cold it miscounted only under the loop's own simulator settings, which the divchain deck of that time did not use. With lo_presc mended, every corner locks (`signoff sim signoff/lo_pll.toml lock`, first run with the extracted core: ff_hot 25 and 19 cycles, ff_cold 20 and 16 cycles at N = 40 and 50).

**Loop run far over its CPU budget.** The first whole-loop run at tt advanced about 0.3 to 0.4 s per ns of simulated time, so 100 reference cycles would have taken about an hour. ngspice sets trtol to 1 for the whole circuit once it holds XSPICE devices, and a 20 ps print step bounded every step. With `set xtrtol=7`, a 50 ps step bound, device bypass and KLU, the run is about three times faster and follows the same acquisition (in scratch runs of the first 220 ns after release at tt, with the first filter, dn pulses stayed within 0.6 ns and vctrl within 1.2 mV of a run with the defaults). reltol = 3e-3 was tried first and dropped, since it moved the acquisition within 200 ns. The bench also stops itself: it runs in steps of five reference cycles, runs the lock detector after each, and ends once ten locked cycles are in. A run that locks now takes about 8 minutes with eight runs sharing eight cores; one that never locks goes to 100 cycles and takes about 20.

**Where a loop run's time goes.** The lock deck writes ngspice's rusage to rusage.txt. For the run at tt, N = 50, with the extracted core (`signoff sim signoff/lo_pll.toml lock`, first run with the extracted core, 23 cycles to lock), 732 s of analysis split into 452 s of device load (62%), 124 s of matrix factoring, 36 s of solving and 27 s of truncation-error control. The circuit has 2243 equations, most of them nodes of the extracted core. Of 218,719 timepoints, 69,487 (32%) were rejected, and each accepted one took 6.3 Newton iterations. The locking runs took 590 to 1470 s of CPU each, the longest at ss_hot, N = 50, which locks last (53 cycles). No setting beyond those proven on the prescaler was tried, so the time was brought down only by making every corner lock: no run goes on to the 100-cycle ceiling any more. ff_cold costs about twice what the other corners cost for each simulated microsecond, and the reason is Newton iterations, not timepoints: in the scratch runs of the lock deck at N = 49 with the bias started by .ic, ff_cold took 14.5 iterations a timepoint (3.23 million over 223,525 timepoints, 2533 s of analysis to lock at cycle 30), against 5.0 at tt and 4.8 at ff_hot. Which part of the circuit converges slowly at -40 C and 1.98 V was not found.

**CI over its two hours (mended).** The landing of the lo_preset change did not finish CI within its 120 minutes: on 8 cores here the same CI had taken 107 minutes and 733 core-minutes, and the two lock_zero runs alone took 92 and 97 CPU-minutes. Scratch runs of the first 400 ns of the lock deck at tt, N = 50 (four runs sharing the machine) showed where the time went. Every sky130 transistor brings about five equations of its own, and its load and factoring cost scale with that, idle or not: a second, idle copy of lo_pfd (104 transistors) added 568 equations and made the run 67% slower. The extracted pump core held 163 transistors, one for each unit and dummy of its common-centroid arrays. layout/lo_cp_extract.tcl now writes the netlist that every bench simulates, with Magic merging units that share all four nets and their size (48 transistors, 1722 equations for the whole loop in place of 2297); the 400 ns ran in 88 s against 119 s, with vctrl within 0.74 mV and the PFD edges within 35 ps of the unmerged run. signoff still extracts the drawn cell itself and matches both. The second step was trtol. With 14 in place of 7 the same 400 ns took 47 s, since a third fewer timepoints are taken. Whole lock runs with the merged core (scratch runs, `signoff sim signoff/lo_pll.toml lock`) agree with the CI run within a cycle: tt, N = 50, 35 cycles, 1.61 mV, 336 ps at trtol 14 and 35 cycles, 1.62 mV, 327 ps at 7, against 34, 1.72 mV, 327 ps in CI; ss_cold 63 cycles and 1.32 mV against 62 and 1.43; ff_hot 34 and 1.81 mV against 33 and 1.89. The run at ss_cold took 1293 s of analysis against 4273 s in CI. The ring's frequency moves with trtol: against trtol 1, the divchain deck's VCO over its ramp (N = 41, 100 ns windows, every corner) reads from 1.06% slow to 0.27% fast at 14, and from 1.16% slow to 0.08% fast at 7 (doc/verification.md). The loop corrects that by about 2 mV of vctrl, and the lock test reads the frequency the loop reached, so the rows see no difference. The divchain deck at trtol 14 counted right at every corner for N = 41 and 50, and its post script was mended on the way: a div_out edge after the last VCO crossing of a run (ff_cold, N = 50) had stopped it with an error, though it only ends a division that the run cut short.

**Merged netlist lost the pump's mismatch averaging (mended).** The first CI with the merged netlist (commit 1b96756) read cp_mismatch_mc at -8.37 to 6.60% (3 sigma of 30 samples at tt) against 6%, where the unmerged netlist had given -3.14 to 3.01%. Magic writes a merged group as one device with M, and the kit's models draw a transistor's mismatch with an area of w l mult, so each group of ten source units drew the mismatch of one unit for all ten. `make layout` now gives each merged device mult beside M (a check refuses a merged device without it), and the same 30 samples read -3.74 to 2.98% (`signoff sim signoff/lo_pll.toml cp --corner tt --samples 30`). mult enters only the mismatch terms, so the corner runs do not move. The CI run took 74 minutes and 474 core-minutes on 8 cores, against 107 and 733 before (README).

**First preset too slow at the slow corners (mended).** The first cut of lo_preset fed its replica from vdd through one 2.9 kOhm resistor and reached vctrl through a transmission gate. After 5 us from 0 V it left vctrl at 0.706 V at ss_hot and 0.749 V at ss_cold, against 0.788 V at tt (scratch runs of the cell with the filter at every corner). The charge from 0 V was limited by the resistor's current, which falls at low supply and high sheet resistance, and the gate's resistance rose near mid-rail at 1.62 V. The resistor became a fixed 600 uA from ibias, the gate became switches in the source and under the replica, and the output reaches C1 through 940 Ohm (0.781 to 0.821 V after 5 us in the preset bench). A replica at about 10 uA a unit, which would have put the slow corners nearer their lock points at N = 50, was tried and dropped: it also raised the fast corners to 0.87 to 0.90 V and moved vctrl by up to 5.6 mV in 100 ns of reset (8.6 mV with half the series resistance, which got the slow corners to 0.90 to 0.91 V).

**The lock deck starts from an operating point that is not one (mended).** Found while checking the start with lo_preset in place: ngspice's dynamic gmin stepping fails on the whole loop, and the true gmin stepping that follows ends on a state that cannot be a DC solution: ibias sits at 11 mV although 10 uA flows into it, the PFD's outputs and lo_preset's rst at about half the supply, and the replica node at 46 mV (tt, N = 50, the first point of the CI run's lock run). The same happened before lo_preset (the first point of a run of the earlier tree shows ibias at 11 mV too). The circuit settles within the 100 ns of reset, so the pump, which is idle then, never showed it, but lo_preset, starting from that state, pulls C1 toward its still-rising replica and moves vctrl at release by -9.7 mV at ff_cold, -8.1 at ff_hot, -6.8 at tt, -4.3 at ss_hot and +1.0 at ss_cold, against the 10 mV that the lock bench allows and the +1.3 mV or less that the preset bench gives from a settled state. A .nodeset on ibias did not help, and source stepping without gmin stepping failed. The start of the lock rows was therefore within its limit but nearly at it. Tried since, on the deck with the merged core (scratch runs at tt): 1000 DC iterations in place of 100 ended on the same state; with gmin stepping off, ngspice fell back to its transient operating point, which gave the right state for a bare `op` (ibias at 0.874 V, the PFD cleared, the preset's replica at 0.835 V) but took minutes, since the digital bridges make ngspice solve it several times, and a shorter one (50 ns in 0.5 ns steps) left 5.7 A in the supply and stopped the transient at its first point. None of these is in the deck.

The same state also cost the loop its first correction. Comparing the model with a scratch run of the lock bench at tt, N = 50, made before this change, showed that the loop's first dn pulse after release (29 ns, from 122.7 ns) moved vctrl by under 2 mV, where the model's moved it by 69 mV: the bias, started from 11 mV, was still coming up, so the pump had little current in the first division. The lock deck now starts ibias at 0.87 V and the sources of lo_bias's cascodes at 0.17 V by .ic. These are held only while ngspice finds the operating point, which then solves the rest of the circuit around a running bias. In scratch runs of the first 300 ns at ss_cold and ff_hot, ibias settled to 0.891 and 0.860 V, the pump's reference node was within 0.5% of its final value at release, and the floor current's node within 0.1%; in the lock run at tt, N = 49, vctrl now follows the model through the first divisions (0.7298 against 0.7298 V at 150 ns, 0.7170 against 0.7182 V at 250 ns). vctrl at release reads 0.7984 V at tt, 0.7993 at ss_hot and 0.8009 at ff_hot (N = 49), against -6.8, -4.3 and -8.1 mV from 0.8 V before.

**The model locked in half the loop's time (mended).** The first model runs, with the tt figures of the block decks, locked at N = 50 in 19 cycles where a scratch run of the lock bench at tt took 35. Compared cycle by cycle, the two differed from the first division on: the loop's first dn pulse hardly moved vctrl, since its bias was still starting (previous note), and the loop's VCO needed about 10 mV more vctrl than the vco bench's curve for the same frequency, so the model started further from its lock point and settled without the loop's overshoot. With the bias started in the lock deck and the model's curve placed at the loop's lock point (vco_offset_v), the model's phase error and frequency follow the loop's over the whole acquisition, and at N = 49 the lock cycles differ by 1 to 3 at the five corners (CI run at commit 88a9184; 0 to 2 in scratch runs). The offset is 6 to 19 mV over the corners. Running the VCO deck under the loop deck's simulator settings, and with lo_presc as the buffer's load, moved the curve by under 2 mV, so its cause stayed open until the next note.

**The VCO deck read the ring before its bias had settled (mended).** The offset above came from the VCO deck, not from the loop. Each step of the sweep starts from an operating point with the ring stalled, and it measured cycles 3 to 9, from about 5 to 20 ns after the start. Once the ring runs, the top devices' gate charge moves pbias, which is held only by its diode-connected mirror device against about 2 pF of gate on the four 64/1 um top devices. In a scratch run at tt with vctrl held at 0.785 V (the deck's circuit, 400 ns), pbias averaged 0.9247 V over the deck's window and 0.9379 V from 200 ns on, nbias 0.8542 and 0.8523 V, and the ring ran at 500.6 MHz over the first ten cycles, 490.7 MHz from 21 ns, 489.7 MHz from 41 ns and 489.1 to 489.8 MHz in every 20 ns window after that. That is why the loads and simulator settings tried before did not move the offset: the loop sees the ring only after it has run for microseconds. The model's VCO deck (benches/model_vco.sp) now measures every step from 40 ns after its start, when the remaining error is under 0.1%. At tt the settled curve lies 2.2 to 2.6% below the old one up to 0.95 V and 1.0 to 1.9% below it above that, and the loop's locked vctrl at N = 50 sits 0.27 mV below the curve's level where it sat 10.65 mV above the old curve (scratch runs: `signoff sim signoff/lo_pll.toml lock --corner tt --at n=50` on commit d979090 for the loop, `signoff sim signoff/lo_pll.toml model --corner tt` at commit 8f863ae for the curve). Over the five corners the loop's lock point now lies within 0.81 mV of the curve, and the model meets model_lock at every corner (doc/verification.md). The model's parameter file holds no offset any more, and the lock bench prints curve_offset_mv only as a check. The vco bench measures the same way (settle 0 in benches/vco.sp), so its f(0.5 V) and f(1.1 V) read about 2.5% and 1.5% above the settled ring. The settled ring therefore has more room on vco_low and about 1.5% less on vco_high (566.3 MHz at ss_hot on the bench, against 500). The bench was left as signed off. The settled sweep is costly: the VCO deck took 100 to 399 CPU-s per corner in scratch runs of the model bench, against 36 s at tt and 93 s at ff_cold before, since every one of its 37 to 41 steps now runs 40 ns more, the fastest ones for some 40 ring cycles. With the divider deck this adds about 2 to 5 CPU-minutes per corner to the model bench and to every lock run (measured with the machine shared, where the unchanged pump decks also took 1.4 to 2 times their earlier CPU). A sweep that carries the running ring from step to step was tried and not kept: at tt, with the first step settled for 40 ns and every later one for 10 or 20 ns after a 0.05 V step, it took 59 and 70 CPU-s against 111 s, but read 1.5 to 2.5% and 0.4 to 0.7% below the settled curve between 0.6 and 1.0 V, and held the floor up to 0.5 V where the settled curve has left it (242 against 231 MHz at 0.5 V). The bias lags a rising staircase as much as it overshoots from a stalled start, so each step needs the same 40 ns either way. Coarser steps where the curve is flat (below 0.3 V and above the ceiling's knee) would save about a fifth and have not been tried.

**Simulator settings tried against CI's cost.** Each was a scratch run of the lock bench at tt, N = 50, on a copy of the tree with the extracted core, four runs sharing the machine (`signoff sim signoff/lo_pll.toml lock --corner tt --at n=50`). With the deck's settings the run locked at cycle 25 (ripple 1.67 mV, reset pulse 327 ps, 4.62 mW) after 1722 s of analysis. A 100 ps step bound gave the same figures and time, so the 50 ps bound does not set the step. A 200 ps bound ran slower and was stopped. Gear integration ran slower than the trapezoidal rule and was stopped. reltol = 2e-3 cut the CPU for each simulated microsecond by 31% (1055 s to lock at cycle 20), but it left the locked vctrl 3 mV lower, that is, the ring's simulated frequency about 0.7% higher, and the acquisition differed from the second cycle on, while reltol = 5e-4 stayed within 0.7 mV of the deck's run over the 35 cycles it ran before the bench's time-out, 45 minutes then, stopped it, and had not locked by then (lock_cycles at least 26). A setting that moves the VCO by more than the lock test's 0.1% and the lock cycle by 5 is not one to judge the lock rows by, so reltol stays at its default. The same runs show that lock_cycles itself moves with reltol (20, 25 and at least 26 at 2e-3, 1e-3 and 5e-4): the last pulses shrink below 1 ns in a slow tail, where a small error in the phase moves the cycle at which they pass the test. The deck's figures may therefore read a few cycles early, which the margin of the lock rows (at most 62 of 80 cycles) covers; a run at 5e-4 to lock takes about twice the CPU and was not made. The divchain deck under reltol = 2e-3 counted right at every corner for N = 41 and 50, which would not have been enough on its own.

**Ripple at ff_hot, then at ss_hot.** With the extracted core in the loop, ff_hot at N = 50 locked at cycle 19 but its ripple read 5.04 mV. The phase error overshot after acquisition: the last dn pulses (655 ps) were followed by up pulses of 500 to 990 ps that decayed over the whole ten-cycle window, so vctrl drifted by about 3 mV on top of the 2 mV steps that each pulse made on C2. At ff_hot R1 and C are both low, and zeta at the lock point came to 0.76. Raising R1 to 2.0 kOhm with C2 at 45 pF brought that case to 2.20 mV, but then ss_hot at N = 50 read 4.44 mV. The faster loop met the lock test there while vctrl was still settling, and with Kvco only 0.43 GHz/V at that lock point the last few tenths of a percent of frequency are several millivolts. C1 went to 700 pF and C2 to 45 pF with R1 back at 1.8 kOhm, which raises zeta everywhere (0.91 at ff_hot) and keeps 45 degrees in the sampled loop. The three filters are recorded under doc/attempts/, and the price (more MIM, slower lock) in doc/design.md.

**No lock from 0 V within 80 cycles at the slow corners (mended).** The lock_zero bench holds rst_n low for 5 us with the filter empty and then releases the loop at N = 50. With the filter of the time (R1 1.8 kOhm, C1 500 pF, C2 40 pF), ff_cold locked at cycle 61, while ss_hot had not locked after 100 cycles, and ss_cold had not locked by cycle 80, where that run was stopped (scratch runs of `signoff sim signoff/lo_pll.toml lock_zero`). The time goes into charging the filter (540 pF then, 745 pF now) from 0 V to the lock point with 100 uA, which the PFD delivers at about 70% duty while the divider is slow: 0.9 V took about 70 reference cycles before any settling, and takes about 95 with the present filter. ss_hot is worst, because it locks highest (0.91 V) and its Kvco there is only 0.43 GHz/V, where the tuning curve bends toward the ring's top speed, so its settling is slow too (53 to 56 cycles even from 0.8 V). The planned filter (C1 190 pF) would have charged in about 25 cycles, but C1 grew to 500 and then 700 pF for the ripple row. With the present filter no corner locks within 80 cycles: tt and ff_cold had not locked after 100 cycles and ff_hot locked at cycle 88 (`signoff sim signoff/lo_pll.toml lock_zero` at those corners, as make lock-zero runs it), and ss_hot and ss_cold had not locked after 100 cycles in the CI run of this tree. A fix needs either a faster start (the filter preset to a mid-range level while rst_n is low) or a VCO whose lock point at ss_hot sits lower on a steeper slope. The first was built: lo_preset (doc/design.md) charges C1 to about 0.8 V while rst_n is low, from a replica of the VCO's V-to-I, so that a long reset leaves the loop where the lock rows start. With it the lock from 0 V met its row: 56 cycles at ss_hot and 61 at ss_cold (scratch runs of `signoff sim signoff/lo_pll.toml lock_zero` at those corners, before the bench moved to signoff/lo_pll_powerup.toml), against 56 and 62 from 0.8 V in the lock rows.

**Ripple over the first locked cycles.** With the planned filter (R1 3.7 kOhm, C1 190 pF, C2 10 pF) and the Kvco that the VCO came out with, the loop locked at tt, N = 45, in 19 cycles, but ripple_mv read 9.55 mV. The ripple over the first ten locked cycles is set by the phase error still left then. A locked cycle may carry up to about 0.75 ns of error, and 100 uA for 0.75 ns moves a 10 pF C2 by 7.5 mV. C2 went to 40 pF. C1 went to 500 pF, so that C2 stays under a tenth of it, and R1 to 1.8 kOhm, which keeps zeta between 0.8 and 1.0 over the Kvco spread and the bandwidth between 0.5 and 1 MHz. The filter's MIM area is now about 270,000 um2, well over the plan's 100,000 um2.

**ff_cold took three times the solver work of tt.** On the lock deck's first 400 ns (N = 45, scratch copies of the deck as signoff builds it, with rusage), ff_cold needed 14.4 Newton iterations per timepoint against 5.0 at tt, and 3.1 times the CPU. Iteration and timepoint counts repeat exactly from run to run, while the CPU of one deck varied by up to 25% on the shared machine, so CPU ratios come from decks started together. A ring with lo_lobuf alone at vctrl = 0.75 V shows the same (14.8 against 4.9 over 100 ns), the ring with the first inverter of each chain only does not (4.8 against 4.6), and the ring alone takes 4.0. The cost comes from inverters that are large for their load: at ff_cold their edges are much faster than the 50 ps step bound, so the Newton solve across an edge often runs to its limit and the step is cut. Bypass off, KLU off, other lengths and the body network changed nothing.

| Window | Case | Iterations per timepoint | Timepoints accepted / rejected | CPU (s, decks started together) |
|---|---|---|---|---|
| lock deck, tt | as before | 5.02 | 11,258 / 3,451 | 91.1 |
| lock deck, tt | spare output stages dropped | 4.99 | 10,563 / 3,060 | 81.1 |
| lock deck, ff_cold | as before | 14.42 | 17,398 / 5,096 | 286.0 |
| lock deck, ff_cold | spare output stages dropped | 12.48 | 15,164 / 4,269 | 236.1 |
| lock deck, ff_cold | I/Q output stages and their loads dropped as well | 15.35 | 13,493 / 2,898 | |
| ring and lo_lobuf, ff_cold | every output stage dropped | 15.47 | | |
| ring and lo_lobuf, ff_cold | first inverters only | 4.82 | | |

The output inverters of the three unused taps (16/8 um into 2 fF) were the worst of these, and nothing read them, so they were dropped. The first two inverters stay on every tap, so that every ring node carries the same load. This cut the window's CPU by 17% at ff_cold and 11% at tt and saves 121 uA of buffer current at tt and 450 MHz, and no vco, iq, startup or divchain figure moved by more than 0.1 MHz, 0.004 degrees or 2.4 ns (the benches at the five corners on the tree before and after). The rest of the excess sits in the second inverters (8/4 um), which drive little more than their wire; the I/Q output stages into 100 fF are not part of it, since without them ff_cold rose to 15.4 iterations per timepoint. Turning the unused taps' second inverters into gate-only loads gave 11.4 in place of 12.5 and was not worth the circuit change. ff_cold still takes 2.5 times tt's iterations per timepoint, against the aim of 1.5.

A 20 ps step bound brings ff_cold to 5.4 iterations per timepoint. At first it was not kept, because it slows tt (100.7 s against 71 to 92 s on the 400 ns window) and a `.csparam` on the temperature does not parse, so the deck seemed to have no way to set the bound by corner. ngspice does hold the value of the `.temp` line as the control variable `temp`, so spice/loop_options.spice now sets 20 ps where `temp` is below 0 and vdd above 1.9 V (ff_cold) and keeps 50 ps everywhere else. On the lock deck's first 500 ns at ff_cold, N = 45 (scratch copies of the deck with signoff's header, one thread each), the bound gave these counts, which repeat exactly from run to run:

| Step bound | Newton iterations | Timepoints (rejected) | CPU (s), decks started together |
|---|---|---|---|
| 50 ps | 297,849 | 23,746 (5,124) | 178 (pair) |
| 40 ps | 253,260 | 23,207 (4,130) | 207 (four) |
| 30 ps | 184,600 | 23,192 (2,986) | 154 (four) |
| 25 ps | 175,683 | 25,223 (2,382) | 159 (four) |
| 20 ps | 154,086 | 28,416 (1,725) | 131 (pair), 150 (four) |

The iterations halve, but the CPU falls to 0.74 and not 0.5, since a fifth more timepoints are taken and each costs its factoring and truncation control. The 20 ps deck took 131 s beside one other deck and 150 s beside three (the machine was shared with other runs as well), so CPU ratios here compare decks started together only. The divchain deck, which proves the prescaler under these settings, counted right at ff_cold with the bound (`signoff sim signoff/lo_pll.toml divchain --corner ff_cold --at n=41,50`, 0 miscounts at both); the other corners run as before. The prescaler probe at ff_cold under the bound (late_ps 1500 and 1650) puts the VCO edge that samples mod1 1.80 ns after fo, inside the 1.745 to 1.854 ns found under 50 ps, so the logic's budget of two VCO periods less 1.0 ns stands. The lock bench at ff_cold with the bound (`signoff sim signoff/lo_pll.toml lock --corner ff_cold --at n=40,50`, on the tree before the pump core's wiring was redrawn) locked in 35 and 29 cycles with 2.25 and 2.21 mV of ripple, against 36 and 29 cycles and 2.09 and 2.18 mV in the CI run at 2db4613, and the model's lock_error_pct read 5.71 and 6.90%. Over the whole run at N = 50 the bound took 1.24 million Newton iterations and 235,899 timepoints against 2.43 million and 198,579 for a run without it on the same tree. Their CPU (1985 and 2052 s) cannot be compared, since the two ran at different times on a machine shared with other runs. Two copies of the deck started together on a quieter machine, over the first 1.1 us at N = 50, took 449 s with the bound and 601 s without it (0.75), with 333,461 against 642,644 iterations. `.options method=gear` took 1.4 times the CPU of the trapezoidal rule at tt (125,220 against 78,314 iterations) and was not taken, and with `bypass=0` the operating point failed altogether. `.options abstol=1e-10` took 0.98 of the CPU at tt and ff_cold on decks started together (the 0.93 first seen came from single runs, whose CPU varied from 0.83 to 1.24 of each other), so it was not taken.

**An idle PFD costs a third of every loop run.** The same 500 ns window at tt, N = 45, with lo_pfd replaced by four resistors that hold up and dn low and upb and dnb high, took 70 s of CPU against 107 s for the deck as it is (decks started together), with 82,863 against 78,314 Newton iterations, 1125 against 1689 circuit equations and 53.6 against 82.5 s of device load. lo_pfd's 104 transistors are 35% of the loop's 294, and they take about that share of each iteration although they switch only twice a reference period while the ring and the prescaler switch on every VCO edge. The cost of a loop run follows the transistor count, busy or idle. A PFD with fewer transistors (its two flip-flops are six-NAND gates with 3-input NANDs, 30 transistors each) is the largest cut of CI time left, and it has not been tried. The divchain deck held the whole of lo_pfd as the load on fb, with no reference, and it now holds only the detector's two input inverters, the same devices at the same sizes: at tt, N = 41, the run took 204 s of analysis against 394 s (runs started together), with 816 against 1429 equations, the same count and fb edges within 102 ps over the 2.1 us (`signoff sim signoff/lo_pll.toml divchain --corner tt --at n=41`, and the same with the deck before the change). The model's divider deck, which runs in every lock and model run, held the whole detector the same way. Both decks now take the input stage from spice/lo_fb_load.spice: the divider deck's delay at tt and ss_cold stayed within 0.1 ps (823.5 and 1475.6 ps) at a third of its CPU (5 against 16 s, scratch runs with signoff's headers), and the divchain deck at tt, N = 41, wrote the same fb edges as in the CI run at commit 75ff281.

**The incremental lock check saved less than expected.** The lock deck's stopping check used to write and reread the whole wave every five reference cycles, which a scratch measurement had put at about 5% of a run. It now reads only the wave from 12.5 reference periods before the previous check, since any ten-cycle window that the previous check could not finish lies inside that tail. The tail's first cycle can be cut, which can hide a stray PFD pulse, so the check counts only cycles that start half a period after the tail's first sample (a tcltest case shows a false lock without this guard). On the saved waves of two lock runs the checks took 9.7 against 16.6 CPU-s at tt, N = 45 (7 checks), and 18.4 against 49.7 CPU-s at ss_cold, N = 50 (13 checks), with the same flag at every check, so the saving is 0.5 to 1.5% of a run and not 5%. It is kept, because its cost no longer grows with the length of the run. Both decks took the same 156,952 timepoints at tt, N = 45, and wrote the same wave.

**The PFD reset deck's print step.** The model's PFD deck printed at 1 ps, which bounded its time step, and it cost 71 CPU-s at tt. At 5 ps it costs 15 CPU-s and the reset overlap moves from 303.03 to 303.15 ps. It now runs in every lock run, so the difference counted eleven times in CI.

**Loop figures spread from run to run (open).** Two CI runs on clean clones of commits that differ only in documents (2db4613 and 4ff3cf7) gave different loop figures from the same circuits and decks: lock cycles moved by up to 2 (ss_cold, N = 50: 62 and 64), ripple by up to 0.13 mV, model_lock from 0 to 6.9% against 0 to 6.06%, and lock_from_zero at ss_cold from 61 to 60. Every figure stayed within its row. The cause was not looked into; the timing of d_cosim's events against ngspice's steps under load is one candidate. Since lock_cycles is a sharp figure, margins of a cycle or two are not resolved by one run.
