# Verification

Most benches are plain ngspice decks under benches/, and the lock and model benches are command benches that run several decks and the model; all are run by `signoff` at the five corners of the locked limits (tt; ss at 1.62 V, -40 and 125 C; ff at 1.98 V, -40 and 125 C), with fixed-seed mismatch runs where a row asks for them. A Tcl script under scripts/ reads what the deck wrote and prints the figures. The pump core lo_cp is drawn (layout/lo_cp.tcl), and every bench that holds it simulates its extracted netlist (capacitance only), with the parallel units of its arrays merged by Magic (layout/lo_cp_extract.tcl). The other analog leaves are simulated from their xschem netlists, with the kit's junction areas and estimated wire loads.

Stimulus and loads that several benches share are written once under spice/ and included by each of them: the 10 uA ibias source with its 10 MOhm (bench_bias.spice), the 100 fF LO loads (lo_loads.spice), the program pins set from .param n (program_bits.spice) and the 3 fF ring-node wires (lo_ring_wires.spice). The top level places the same ring wires, so the VCO on the vco, iq, startup and divchain benches is the one in the loop.

| Bench | Circuit | Stimulus | Figures |
|---|---|---|---|
| lock | the blocks of the macro, each alone, then the whole macro (spice/lo_pll.spice, logic in Icarus through d_cosim), then the SystemVerilog model (scripts/lock_bench.sh, a command bench) | block decks as for the model bench below, except .noise; the loop with the reference from 50 Ohm with 0.5 ns edges, ibias 10 uA with 10 MOhm, rst_n low for 100 ns with vctrl charged to 0.8 V, 100 fF on each LO pin; the model from the loop's own vctrl at release | lock_cycles, ripple_mv, pulse_ps, power_mw, lock_error_pct |
| lock_zero | the lock deck, in signoff/lo_pll_powerup.toml | as lock, but rst_n low for 5 us with vctrl, the filter and dum at 0 V, N = 50; lo_preset charges the filter during reset | lock_cycles |
| preset | lo_bias, lo_preset and lo_lpf, three copies | rst_n low for 5 us from an empty filter; rst_n low for 100 ns from 0.8 V; rst_n high with the preset's output swept from 0 V to vdd | preset_v, drift_mv, leak_na |
| cp | lo_bias, lo_cp and lo_lpf, out forced over 0.5 to 1.1 V | up alone, then dn alone, steered to out | mismatch_pct, icp_ua |
| cp (lo_cp.toml) | lo_cp alone | iref sunk by 10 uA with 10 MOhm, out forced over 0.5 to 1.1 V, switch gates from 1 kOhm | mismatch_pct, icp_ua |
| pfd_cp | lo_bias, lo_pfd, lo_cp and lo_lpf wired as in the macro, with its wire loads (spice/lo_wires.spice) | vctrl held at the corner's lock level for N = 45; ref and fb from 50 Ohm with 0.5 ns edges, fb offset by -1, -0.5, -0.2, -0.1 ns, -50 to 50 ps in 10 ps steps, 0.1, 0.2, 0.5 and 1 ns, one reference period each after three at zero | q_m1000_fc, q_p1000_fc and three more points, gain_ratio, null_offset_ps, step_ratio_min; swing_pct, up_edge_ps, dn_edge_ps and overlap_ps at zero offset |
| buffer | lo_bias and lo_cp idle, out driven with its filter | AC on out at 0.5 to 1.1 V in 0.05 V steps; 120 uA forced into and out of dum | pm_deg, track_mv |
| vco | lo_bias, lo_vco, lo_lobuf | vctrl from 0 V to vdd in 0.1 V steps | f_low_mhz, f_high_mhz, f_max_mhz, kvco |
| iq | lo_bias, lo_vco, lo_lobuf | vctrl searched to give 450 MHz in each sample | error_deg |
| startup | lo_bias, lo_vco, lo_lobuf | vdd ramped from 0 in 1 us; ring released from the alternate stalled state, both polarities, at vctrl = 0 and 0.5 V | bias_ns, vco_ns |
| divchain | lo_bias, lo_vco, lo_lobuf, lo_presc, the logic, lo_pfd's input stage as the load on fb | vctrl held at 0 V for 400 ns, ramped to vdd over 1.5 us and held there, N = 41 and 50, under the lock deck's simulator settings | miscount |
| model | the blocks of the macro, each alone (scripts/model_bench.sh, a command bench); then the SystemVerilog model in Icarus | pump and filter DC and AC runs, eight mismatch seeds of the pump, the PFD with ref and fb rising together, the VCO in 0.05 V steps under the loop deck's settings, .noise of the pump, filter and VCO bias path; the model from 0.8 V at every N from 40 to 50 | sweep_misses, pn_100k_dbchz; fc, phase and gain margin of the sampled loop at N = 40 and 50 |
| divider | rtl/lo_divider.sv in Icarus, once (scripts/divider_bench.sh) | benches/lo_divider_tb.sv: behind a behavioural 2/3 prescaler, every P from 0 to 31, all 1024 ordered changes of P at the edges of a division and inside it, 24 resets in mid-count, 200 random changes, each division checked against 32 + P with P taken at its start; benches/lo_divider_reset_tb.sv: every input starts unknown, then reset, P and the clock, with P stepped so that p0q and mod1 both move | failures, unknown_outputs |
| flow | rtl/lo_divider.sv through the stock OpenROAD flow on sky130hd, once (flow/run.sh, flow/config.mk, flow/constraint.sdc) | fo at 250 MHz, 5% derate, slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty; mod1 and p0q due two VCO periods at the ss_hot ceiling (595 MHz) less 1.0 ns after fo, which the prescaler probe (benches/presc_probe.sp, `make presc-probe`) sets; then the routed design timed at half each corner's VCO ceiling with that corner's nearest Liberty | setup_slack_ns, hold_slack_ns, route_violations, half_ceiling_setup_slack_ns |

## Lock

Reference cycle k is the window from half a period before the k-th rising edge of ref_in after release to half a period after it. A cycle is clean when up and dn each pulse exactly once in it and both pulses are under 1 ns. lock_cycles is the first cycle that starts ten clean cycles in a row over which the LO's mean frequency, from its first to its last rising zero crossing, is n x 10 MHz within 0.1%, and vctrl stays at least 0.1 V from both rails. Over those ten cycles, ripple_mv is the peak-to-peak of vctrl, pulse_ps the mean of the shorter pulse of each cycle (the reset pulse), and power_mw the mean supply current times vdd. A run whose vctrl is not at its start level within 10 mV fails, and so does a run with no lock. The lock bench checks 0.8 V at release, which also shows that 100 ns of reset, with lo_preset pulling the filter toward its own level, leaves the start where the row puts it. The lock_zero bench checks 0 V at time 0, since lo_preset moves vctrl during its 5 us of reset.

The deck stops itself. It runs in steps of five reference cycles from cycle 15, runs the lock detector on the tail of the wave after each step (from 12.5 periods before the previous check, so every ten-cycle window that the previous check could not finish is inside it), and ends once the detector has seen ten locked cycles, or after 90 cycles, since a window that starts after cycle 80 cannot meet the lock rows. The figures are then judged once on the whole wave. The loop run uses device bypass, KLU, trtol 14 in place of the 1 that ngspice sets for circuits with XSPICE devices, and a 50 ps step bound (20 ps at ff_cold, where the LO buffers' edges are fastest and the Newton solve across them otherwise fails and cuts the step), all from spice/loop_options.spice. The divchain deck reads the same file, so the prescaler and the logic are shown to count right under exactly these settings, from the VCO floor to its ceiling, at every corner. The other benches keep the defaults. The deck also writes ngspice's rusage to rusage.txt in its run folder.

trtol also moves the ring's simulated frequency. The table gives the divchain deck's VCO over its ramp at N = 41 against the same deck at trtol 1, in 100 ns windows over the whole run, from the floor through the ramp to the ceiling (scratch runs of `signoff sim signoff/lo_pll.toml divchain` with the trtol changed; trtol 7 from the CI run at commit 1c83d6b, except tt, a scratch run).

| Corner | VCO at trtol 1 (MHz) | trtol 7 | trtol 14 |
|---|---|---|---|
| tt | 231 to 813 | -0.54 to -0.07% | -0.70 to 0.10% |
| ss_hot | 205 to 594 | -1.16 to -0.25% | -1.06 to -0.53% |
| ss_cold | 232 to 739 | -0.83 to 0.08% | -0.89 to 0.11% |
| ff_hot | 252 to 860 | -0.56 to -0.26% | -0.76 to -0.31% |
| ff_cold | 262 to 988 | -0.89 to 0.02% | -1.02 to 0.27% |

The loop takes up such an offset with about 2 mV of vctrl, and the lock test reads the frequency that the loop reached. The lock figures at trtol 14 and 7 agree within a cycle (doc/design_notes.md).

## Other figures

- mismatch_pct is 100 (Iup - Idn) over their mean, at the output voltage where it is largest in magnitude, sign kept. The extracted netlist renames the devices, so the pump's saturation margins are no longer read from their vds and vdsat. A source that left saturation would show as a sagging current and so in mismatch_pct.
- The pfd_cp bench integrates the current from the pump into the held vctrl over one reference period (from 50 ns before the ref edge to 50 ns after it) at each fb offset, positive with fb late. The pump current is taken from the 0.5 to 1 ns steps on either side, where the wider pulse runs at full current, and gain_ratio is the least-squares slope of the charge over the offsets within 50 ps of zero, divided by it. null_offset_ps is the offset where the charge passes through zero, interpolated, and step_ratio_min the least charge step between neighbouring 10 ps offsets there, over the pump current times 10 ps, so a dead zone reads near 0. The lock level is the vco bench's 450 MHz point at each corner, written into the deck (0.742 V at tt, 0.839 V at ss_cold, 0.826 V at ss_hot, 0.628 V at ff_hot, 0.700 V at ff_cold). They come from scratch runs of the vco bench at commit d979090 (`signoff sim signoff/lo_pll.toml vco`, each corner), which print the 450 MHz point, and must be taken again when the VCO changes. swing_pct is the least fraction of the supply that up, upb, dn and dnb reach inside the pulse at zero offset, and the edge figures are the slowest 10 to 90% edge of each pair. Because the pump's current into a held node sets no time step, the deck lays a grid of breakpoints over the edges of each period, every 20 ps where the edges of the offsets within 0.2 ns and the reset lie and every 40 ps beside them. A 10 ps step bound on the whole run gave the same charges within 0.8 fC at tt, with the first drivers, for five times the CPU, and holding each offset for two periods moved no charge by more than 0.16 fC.
- pm_deg is the least phase margin of L = T / (1 - T), T = v(dum) / v(out), over the control range. track_mv is the largest abs(v(dum) - v(out)) with 1.2 x ICP forced either way.
- kvco is the slope between the control voltages at which the tuning curve first passes 400 and 500 MHz.
- error_deg is the phase of Q after I minus 90 degrees, from differential zero crossings, averaged over rising and falling crossings.
- bias_ns is the time after which the VCO's floor current stays within 10% of its final value, and vco_ns the time to ten full-swing cycles of i_p, the worse of the ramp and the four releases.
- preset_v is vctrl at the end of 5 us of reset from an empty filter, drift_mv the move of vctrl in 100 ns of reset from 0.8 V, and leak_na the largest current between lo_preset and the filter with rst_n high, over 0 V to vdd in 10 mV steps.
- miscount is the largest departure of the VCO cycles per div_out period from N, sign kept, over every division after the first one that follows reset (14 to 23 divisions over the ramp). The script also prints the lowest and highest VCO frequency over single divisions, so the run shows that it reached the floor and the ceiling.

The measurement scripts have tcltest cases in tests/cases/ with known answers, worst-case picks in both orders, and missing or garbled input. `make unit` runs them and also reads the labels of build/lo_cp.gds (scripts/pin_edges.py through KLayout's Python module): every port of lo_cp must have a label within 1 um of the cell's boundary, and a small GDS drawn by the test shows that a label 3 um inside and a missing one are caught.

## Model against the transistor loop

Every run of the lock bench carries the model's comparison. It first runs the model's block decks at its corner (the extracted pump's currents with eight mismatch seeds, the PFD's reset pulse, the VCO curve under the loop deck's settings and the filter's impedance), writes the parameter file and compiles the model, so that a broken block stops the bench in seconds rather than after a loop run. It then runs the lock deck at the row's N, and the model from the loop's own vctrl at release, and judges both with scripts/lock.tcl. lock_error_pct is abs(model - loop) / loop in lock cycles, and no figure is printed unless the deck, the loop and the model all succeed. The row model_lock reads it at N = 50, the longer lock at every corner, and the project row model_lock_odd at the power run (tt, N = 45), the one loop run with odd P. The model bench runs the model alone from 0.8 V at every N from 40 to 50 and counts the values of N at which it does not lock at N x 10 MHz (row model_sweep).

Lock cycles are a sharp figure: the last pulses shrink below the test's 1 ns in a slow tail, so a small difference in phase moves the cycle at which they pass. The model matches the loop's first divisions closely only when both start from the same state and the same VCO. Every number in its parameter file comes from a block deck at the corner (the file names the deck and unit of each), and none from the loop run that it is compared with; vctrl at release is the run's start, not a parameter. The VCO deck measures each step 40 ns after its start, once the ring's bias has settled (doc/design_notes.md, "The VCO deck read the ring before its bias had settled"), and the divider deck gives the delay from clk_div to fb through lo_presc and the divider logic with the lock deck's own d_cosim delay. The model draws its pump mismatch from the mismatch samples' sigma with seed 1 and prints the draw. The lock bench prints curve_offset_mv, the loop's locked vctrl less the level at which the VCO deck's curve reaches the same frequency, as a check of the VCO deck. At N = 50 it reads:

| Corner | Loop, model (cycles) | lock_error_pct | curve_offset_mv | Divider delay (ps) | Loop run |
|---|---|---|---|---|---|
| tt | 33, 31 | 6.06 | -0.27 (10.65 on the old curve) | 824 | commit d979090 |
| ff_cold | 29, 30 | 3.45 | -0.37 (6.42 on the old curve) | 622 | commit d979090 |
| ss_hot | 56, 57 | 1.79 | -0.68 | 1397 | commit 8f863ae |
| ss_cold | 62, 61 | 1.61 | 0.81 | 1476 | commit 8f863ae |
| ff_hot | 34, 35 | 2.94 | -0.13 | 627 | commit 8f863ae |

Each loop is a scratch run of `signoff sim signoff/lo_pll.toml lock --corner CORNER --at n=50`. At ss_hot, ss_cold and ff_hot the lock bench itself ran the block decks and the model. At tt and ff_cold the loop ran on the tree before the change, so the model was run against its saved wave (scripts/model.tcl lock) with the block decks of a scratch model bench run at commit 8f863ae (`signoff sim signoff/lo_pll.toml model --corner CORNER`). The old curve is the one that the lock bench's VCO deck wrote before the change. The power run's comparison (model_lock_odd, tt, N = 45, a scratch lock bench run at commit 8f863ae) reads 36 and 39 cycles, 8.33%, with curve_offset_mv at -0.17.

The noise deck runs at each corner's own lock level for N = 45, which the model bench reads from its VCO deck's curve before it starts the noise deck, and the bench stops if the deck ran elsewhere. Scratch runs of the model bench at commit 8f863ae gave:

| Corner | Lock level (V) | pn_100k_dbchz | Peak of the closed-loop curve (dBc/Hz at kHz) |
|---|---|---|---|
| tt | 0.748 | -76.51 | -75.49 at 199.5 |
| ff_cold | 0.703 | -77.88 | -75.80 at 266.1 |
| ss_hot | 0.838 | -75.06 | -74.70 at 149.6 |
| ss_cold | 0.844 | -75.05 | -74.67 at 149.6 |
| ff_hot | 0.645 | -77.57 | -75.45 at 251.2 |

The VCO's bias path sets the total within 0.11 dB from 10 kHz to 1 MHz at every corner (at tt, 100 kHz: pump -110.2, filter -107.8, VCO bias path -76.5 dBc/Hz), so the stretch row inband_pn (at most -90 dBc/Hz) stays unmet. The noise deck runs without KLU, which breaks .noise in ngspice. It also writes the real part of the filter's impedance from an AC run (filter_rez.txt), and the kit's res_high_po makes its thermal noise there: the .noise density at vctrl equals 4 k T Re(Z) within 1e-5 at 10 kHz, 100 kHz and 1 MHz at tt, ss_cold and ff_hot (scratch runs of the deck through `signoff sim`). The VCO part holds the V-to-I, its ceiling and floor paths, lo_bias, the mirrors to the stage currents and one stage's top and bottom devices, with the ring held in one static state; the ring transistors' own jitter is left out.

## Planted faults

Each planted fault is a patch under tests/faults/ that signoff applies to a copy, after which the row named in its [[fault]] entry must fail. The figures are from the CI run at commit 75ff281, where all four were caught, with the same figures as in the CI runs at commits 2db4613 and 88a9184 (the redrawn pump core's faults were patched anew and still read them).

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| divider_pbit (lo_pll) | p[1] and p[2] swapped in rtl/lo_divider.sv | divider_bench | 29256 failures |
| vco_low (lo_pll) | Mvi, the V-to-I's input device, drawn as nfet_01v8_lvt | vco_low at ff_hot | 444.6 MHz at 0.5 V against 400 (320.0 as drawn) |
| replica_width (lo_cp) | the down reference units drawn 16 um wide in place of 20 | cp_mismatch | -22.1 to -22.4% at every corner, against 3 |
| missing_via (lo_cp) | the via2 that brings the MIM top plates onto the dum spine left out | lvs | 37 nets in the layout against 36, dum's MIM top plate cut off |

The architecture's own case for vco_low, the V-to-I with half its degeneration, is caught by no row: at 0.5 V the V-to-I is near its threshold, so f_low_mhz moves by at most 3.3 MHz, and the steeper curve only helps vco_high (scratch runs of the vco bench at the five corners, degeneration at L = 24.5 um). The LVT slip moves the curve's turn-on point instead. The model bench is too long to run as a fault, so its figures under the slip were read from its VCO deck alone (benches/model_vco.sp through `signoff sim`, on a patched copy, with the model bench's own lock-point arithmetic):

| Corner | vctrl at 400 MHz (V) | Kvco at 400 MHz (MHz/V) | vctrl at 500 MHz (V) | Kvco at 500 MHz (MHz/V) |
|---|---|---|---|---|
| tt, as drawn | 0.6951 | 1115.3 | 0.7849 | 1091.9 |
| tt, Mvi LVT | 0.5801 | 1146.6 | 0.6684 | 1113.9 |
| ff_hot, as drawn | 0.5823 | 1071.4 | 0.6673 | 1224.3 |
| ff_hot, Mvi LVT | 0.4584 | 1155.5 | 0.5422 | 1228.6 |

The model's lock points move down by 115 to 125 mV and its Kvco at N = 40 rises by 3% at tt and 8% at ff_hot, so the slip reaches the model's tuning curve and its margins.

## Crossed corners

`make crossed` runs the preset, cp, buffer, vco, iq, startup and divchain benches at eight corners that the five sign-off corners leave out. Their configuration, signoff/crossed/lo_crossed.toml, sits below signoff/ so that CI, which runs every signoff/*.toml, does not take it up. It cannot include the locked limits, because they set the corners, so it repeats the rows with the same limits. iq runs one sample without mismatch, and startup runs at the corner's own temperature. Resistors and capacitors are nominal unless the table says otherwise.

The cp to startup columns come from one run of `make crossed` before the divchain bench was added to it (9 minutes with `-j 2`), and the divchain column from `signoff sim signoff/crossed/lo_crossed.toml divchain --at n=41 -j 3` with the mended prescaler. N = 50 was not run there, to save time, since N = 41 exercises both the divide-by-2 and the divide-by-3 path. Every row was met on the schematics. Before the prescaler was mended, sf at vctrl = 0.4 V counted 20 VCO cycles a division at N = 41 (doc/design_notes.md).

| Corner | Process | vdd (V) | Temp (C) | R and C | Mismatch (%) | Buffer PM (deg) | f at 0.5 V (MHz) | f at 1.1 V (MHz) | I/Q error (deg) | Bias start-up (ns) | VCO start-up (ns) | Divider miscount, N = 41 (VCO over the ramp, MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | | within 3 | at least 60 | at most 400 | at least 500 | within 4 | at most 1000 | at most 1000 | 0 |
| ss_fastsupply_cold | ss | 1.98 | -40 | nominal | -0.16 | 82.9 | 244.2 | 782.9 | -0.06 | 524.5 | 813.1 | 0 (239 to 842) |
| ff_slowsupply_hot | ff | 1.62 | 125 | nominal | -0.17 | 85.1 | 295.6 | 723.4 | -0.11 | 456.2 | 817.9 | 0 (242 to 733) |
| sf | sf | 1.8 | 27 | nominal | -0.15 | 84.3 | 266.5 | 796.8 | -0.07 | 570.4 | 817.6 | 0 (242 to 815) |
| fs | fs | 1.8 | 27 | nominal | -0.12 | 84.0 | 232.1 | 736.8 | -0.09 | 433.0 | 818.1 | 0 (220 to 792) |
| ss_rclow_hot | ss | 1.62 | 125 | low | -0.14 | 84.2 | 232.7 | 584.2 | -0.06 | 551.0 | 820.0 | 0 (204 to 593) |
| ss_rclow_cold | ss | 1.62 | -40 | low | -0.13 | 82.5 | 235.7 | 699.9 | -0.04 | 639.5 | 814.7 | 0 (232 to 736) |
| ff_rchigh_cold | ff | 1.98 | -40 | high | -0.17 | 84.0 | 271.3 | 925.4 | -0.09 | 446.1 | 816.2 | 0 (262 to 991) |
| ff_rchigh_hot | ff | 1.98 | 125 | high | -0.18 | 85.4 | 318.0 | 837.8 | -0.15 | 374.8 | 822.5 | 0 (251 to 862) |

The preset bench, added with lo_preset, was run at the same corners with `signoff sim signoff/crossed/lo_crossed.toml preset -j 2`, and met its rows at each:

| Corner | preset_v (V) | drift_mv | leak_na |
|---|---|---|---|
| limit | 0.7 to 0.95 | within 10 | at most 100 |
| ss_fastsupply_cold | 0.868 | 3.12 | 0.31 |
| ff_slowsupply_hot | 0.768 | -0.49 | 6.89 |
| sf | 0.786 | -0.04 | 0.30 |
| fs | 0.855 | 2.51 | 0.29 |
| ss_rclow_hot | 0.795 | 0.03 | 6.95 |
| ss_rclow_cold | 0.816 | 1.13 | 0.25 |
| ff_rchigh_cold | 0.824 | 1.36 | 0.31 |
| ff_rchigh_hot | 0.779 | 0.38 | 7.02 |
