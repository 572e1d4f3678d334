# gerfalcon-lo

gerfalcon-lo is a hard integer-N PLL macro on SKY130. It gives a sub-GHz receiver a quadrature local oscillator from 400 to 500 MHz in 10 MHz channels, locked to a 10 MHz reference, from -40 to 125 C and 1.62 to 1.98 V. Its charge pump steers always-on 100 uA sources between the filter and an idle branch that a folded-cascode unity-gain buffer holds at the control voltage, so switching shares no charge with the filter.

```
 ref_in ─► lo_pfd ─up/upb/dn/dnb─► lo_cp ─vctrl─┬─► lo_vco ─8 phases─► lo_lobuf ─► i_p i_n q_p q_n
  rst_n ─►  ▲                       ▲  │dum  lo_lpf         ▲                     │ clk_div
            │             ibias ► lo_bias ──────────────────┘ ifloor             ▼
            └── div_out ◄── lo_divider (SystemVerilog, d_cosim) ◄── fo ◄── lo_presc (TSPC 2/3)
                              │ mod1, p0q ───────────────────────────────────► lo_presc
```

While rst_n is low, lo_preset charges the loop filter to about 0.8 V, so that the loop starts near its lock point after power-up.

doc/design.md describes each block and the loop, doc/design_review.rst the review of the plan and of the first landing, and doc/design_notes.md the failures met on the way.

## Results

doc/datasheet.md gives every row of the specification with its least, typical and greatest figure over the corners, the limit and the source of each figure (model, schematic or extracted layout), with the main curves, all from the CI run below (`make datasheet` rebuilds it from a run). The table here is the short form, from the same run: `.ci/run` at commit 75ff281 on a clean clone (2026-12-21), which ran `signoff run` on signoff/lo_pll.toml, signoff/lo_pll_powerup.toml and signoff/lo_cp.toml and ended SIGNOFF PASS for all three. The pump core lo_cp is drawn (layout/lo_cp.tcl), and every bench that holds it simulates its extracted netlist (capacitance only, parallel units merged by Magic); those rows are marked "extracted". Every other block is simulated from its schematic with estimated wire loads. The divider logic runs in Icarus through d_cosim in every loop run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Lock from 0.8 V, N = 40 / 50 (cycles), extracted | at most 80 | 48 / 31 | 43 / 56 | 12 / 62 | 44 / 35 | 37 / 31 |
| Ripple at lock, N = 40 / 50 (mV), extracted | at most 3 | 1.57 / 1.66 | 1.26 / 1.28 | 1.67 / 1.31 | 1.77 / 1.88 | 1.84 / 1.84 |
| Power at 450 MHz (mW), extracted | at most 10 | 4.10 | | | | |
| Lock from 0 V after a 5 us reset, N = 50 (cycles, project row), extracted | at most 80 | 19 (older tree) | 56 | 61 | 32 (older tree) | 31 (older tree) |
| Model lock time against the transistor loop, N = 50 (%) | at most 25 | 0.00 | 1.79 | 0.00 | 0.00 | 3.23 |
| Transistor loop and model, N = 50 (cycles) | | 31, 31 | 56, 57 | 62, 62 | 35, 35 | 31, 30 |
| The same at N = 40 (%; cycles), not a row | | 0.00; 48, 48 | 11.63; 43, 48 | 66.67; 12, 20 | 2.27; 44, 43 | 0.00; 37, 37 |
| Model lock time at N = 45, the power run (%, project row) | at most 25 | 5.41 (37, 39 cycles) | | | | |
| Model alone, N = 40 to 50: values of N with no lock at N x 10 MHz (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Reference spur (dBc, stretch) | at most -50 | not built (signoff/pending) | | | | |
| In-band phase noise at 100 kHz, N = 45 at the corner's lock level, estimate (dBc/Hz, stretch) | at most -90 | -76.5 | -75.1 | -75.1 | -77.6 | -77.9 |
| Closed-loop phase noise peak, estimate (dBc/Hz at kHz) | | -75.5 at 200 | -74.7 at 150 | -74.7 at 150 | -75.5 at 251 | -75.8 at 266 |
| Sampled loop at N = 40 / 50: phase margin (deg) | | 58.4 / 60.3 | 59.4 / 61.1 | 57.3 / 60.2 | 59.2 / 59.8 | 58.0 / 59.0 |
| Sampled loop at N = 40 / 50: gain margin (dB) | | 17.3 / 19.7 | 21.7 / 27.1 | 18.9 / 21.6 | 16.4 / 18.0 | 14.4 / 15.7 |
| PFD and pump: gain near zero over Icp (project row) | 0.8 to 1.5 | 1.22 | 1.21 | 1.25 | 1.21 | 1.23 |
| PFD and pump: offset at zero net charge (ps, project row) | within 20 | -1.07 | -3.65 | -5.22 | -0.18 | -1.33 |
| PFD and pump: least 10 ps charge step over Icp x 10 ps (project row) | at least 0.8 | 1.08 | 1.14 | 1.10 | 1.17 | 1.01 |
| PFD and pump: charge with fb 1 ns late / early (fC, project rows) | 80 to 150 | 102.7 / -102.3 | 104.1 / -102.1 | 104.1 / -103.2 | 102.8 / -103.1 | 103.1 / -102.6 |
| Up/down mismatch, pump core alone (%), extracted | within 3 | -0.14 | -0.14 | -0.13 | -0.18 | -0.17 |
| Up/down mismatch, 3 sigma of 30 samples (%), extracted | within 6 | -2.91 to 3.87 | | | | |
| Buffer phase margin (deg), extracted | at least 60 | 83.4 | 84.9 | 83.5 | 83.4 | 81.6 |
| VCO at vctrl = 0.5 V (MHz) | at most 400 | 246.9 | 232.2 | 235.7 | 320.0 | 271.3 |
| VCO at vctrl = 1.1 V (MHz) | at least 500 | 776.6 | 566.3 | 660.0 | 874.1 | 991.7 |
| I/Q error, 3 sigma of 30 samples (deg) | within 4 | -1.37 to 1.07 | | | | |
| Bias and VCO start-up, worst of -40 and 125 C (ns) | at most 1000 | 532.6, 822.7 | 639.6, 819.9 | 639.6, 819.9 | 446.1, 821.3 | 446.1, 821.3 |
| Preset level after 5 us from 0 V (V, project row) | 0.7 to 0.95 | 0.821 | 0.788 | 0.809 | 0.781 | 0.821 |
| Divider miscount, vctrl ramped 0 V to vdd, N = 41 and 50 (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Divider logic bench failures, unknown outputs after reset (Icarus, one run) | 0, 0 | 0, 0 | | | | |
| Divider logic flow: setup slack (slow), hold slack (fast), violations (one run) | at least 0, at least 0, 0 | 1.000 ns, 0.144 ns, 0 | | | | |
| Divider logic at half the VCO ceiling, setup slack at each corner's Liberty (ns, project row, one run) | at least 0 | 0.761 | 0.995 | 0.288 | 0.840 | 0.501 |
| lo_cp DRC errors (KLayout, Magic), LVS | 0, match | 0, 0, match | | | | |
| Planted faults (vco_low, divider_pbit; replica_width, missing_via) | caught | all four caught | | | | |

Mismatch runs are at tt only. The ss and ff start-up columns hold the same figures because the temperature sweep (`at = {temp = [-40, 125]}`) sets the temperature of both. The lock from 0 V is a project row (signoff/lo_pll_powerup.toml) that CI runs at ss_hot and ss_cold, where N = 50 locks highest above the preset level and settles slowest. Its figures at tt, ff_hot and ff_cold are not from this run: they come from `signoff sim signoff/lo_pll_powerup.toml lock_zero` at those corners, as `make lock-zero` runs it, on the trees of commits ce9c5a8 (tt, ff_hot) and aaaab34 (ff_cold), before the bias start in the lock deck, the spare LO buffer stages' removal, the PFD's new drivers and the pump core's redrawn wiring, and were not run again. The divider logic figures are from its Icarus bench and the stock OpenROAD flow (flow/run.sh), which run once; the half-ceiling figure of the row is the least of the five, at ss_cold. The PFD and pump rows come from the pfd_cp bench (lo_pfd into the extracted core and the filter, vctrl held at the corner's lock level for N = 45, fb offset from -1 to 1 ns).

Every run of the lock bench (scripts/lock_bench.sh) first runs the model's block decks at its corner, then the transistor loop, then the SystemVerilog model (model/) from the loop's own start, and judges both with the same detector (doc/verification.md, "Model against the transistor loop"). The model takes every parameter from those block decks alone, and its parameter file names the deck and unit of each number: nothing comes from the loop run that it is compared with. Its VCO curve is measured 40 ns into each step, once the ring's bias has settled, and the loop's locked vctrl lies within 0.78 mV of that curve at every corner in this run. The row model_lock reads N = 50, the longer lock at every corner. At N = 40, where ss_cold locks in 12 cycles, the model differs by 8 cycles there (67%) and by 5 at ss_hot (12%); no row reads N = 40. The model bench (scripts/model_bench.sh) runs no loop: it gives the phase noise estimate at each corner's own lock level for N = 45 with the closed-loop curve (plotted in the datasheet), the sampled loop's margins and the model alone at every N from 40 to 50. The reference spur is not built: it is to come from the pump's locked state fed to the model, and it stands in signoff/pending with the in-band phase noise, which is printed and unmet. The phase noise is an estimate from .noise, since ngspice has no periodic noise analysis. doc/verification.md has the block benches at eight crossed corners (`make crossed`) and the planted faults.

## CI time

CI needs a machine with eight cores: the specification's eleven loop runs alone take about 280 core-minutes. The whole of CI (`.ci/run` in a clean clone beside shared/, with an empty HOME, CI=true) at commit 75ff281 took 4553 s (76 minutes) of wall time and 577 core-minutes of CPU (user and system time of every process it ran, from /usr/bin/time) on this 8-core machine, with nothing else running. It misses the 60 minutes and about 400 core-minutes aimed for. `make test` runs lo_pll on every core and, beside it from the start, the tcltest cases, the two lock_zero runs and lo_cp.

| Part | Runs | Core-minutes |
|---|---|---|
| lock bench: the loop | 11 | 282 |
| lock bench: its block decks | 11 | 62 |
| lock_zero | 2 | 90 |
| divchain | 10 | 38 |
| model bench | 5 | 24 |
| startup | 10 | 17 |
| iq, 30 samples and the five corners | 35 | 15 |
| vco | 5 | 8 |
| faults (vco_low at five corners; divider_pbit; replica_width and missing_via on lo_cp) | | 7 |
| cp with its 30 samples, pfd_cp, buffer, preset | | 12 |
| lo_cp: DRC, LVS, extraction, cp | | 2 |
| divider bench and OpenROAD flow | 2 | 2 |
| build, tcltest cases and the rest | | 19 |

The lock bench's two rows are ngspice's own CPU, which each run prints. The other parts come from sampling every process's CPU every 5 s from the start of the run, which misses processes shorter than 5 s, and the rest is the difference from the total. The loops took 9 to 41 CPU-minutes each (ss_cold at N = 40 the least, ff_cold at N = 40 the most), and their block decks 4 to 9.

Against the CI run at commit 2db4613 (4549 s, 533 core-minutes), two cuts took about 37 core-minutes out, each measured on its own (doc/design_notes.md): ff_cold's loop and divchain runs take a 20 ps step bound, set by the deck from its own temperature and supply (0.75 of the CPU on the same window; the two ff_cold loops took 80 core-minutes, on a heavier circuit, where the longer of them alone had taken 45), and the divchain deck loads fb with the detector's input stage alone in place of the whole idle lo_pfd (0.52 of its CPU, 38 core-minutes against 65). The tcltest cases and lo_cp now run beside the sign-off, which saves wall time only. About 80 core-minutes came in with this round's design work: the model's VCO deck now waits 40 ns in each step for the ring's bias to settle, so that the model takes nothing from the loop, which took the lock bench's block decks from 37 to 62 core-minutes and the model bench from 13 to 24; lo_pfd's drivers gained a second stage and matching dummies (116 transistors from 104), and every transistor costs a loop run the same whether it switches or not; and the new pfd_cp bench takes about 5. Under sharing the loop runs stretched: the two ff_cold loops started 11 minutes in, after their block decks, and ended after 61 and 63 minutes, the power run at tt started only at 37 minutes when a slot came free and ended at 67, and the divchain runs, the model bench and the faults took the last 9 minutes.

The largest cut left is the phase detector. An idle lo_pfd takes about a third of every loop run (a window of the lock deck without it took 70 s against 107 s), and lo_pfd's two flip-flops alone hold 60 of its 116 transistors. A leaner detector, and a VCO deck with coarser steps where the curve is flat, are the next steps for the CI time.

## Use

    make lock      # the whole loop at tt, N = 45, with its figures
    make lock-zero # lock from 0 V after a 5 us reset, N = 50, every corner (lo_preset charging the filter)
    make layout    # the drawn pump core, build/lo_cp.gds, and its netlist with parallel units merged
    make test      # signoff run on every configuration in signoff/, with the tcltest cases
                   # (lo_pll on every core; the tcltest cases, lo_pll_powerup and lo_cp beside it)
    make presc-probe # the prescaler's sampling edge at the VCO ceiling, ss_cold and ff_cold, outside CI
    make crossed   # block benches at eight crossed corners, outside CI (doc/verification.md)
    make datasheet # doc/datasheet.md and its plots from the last whole run in build/signoff

`make` netlists the xschem leaves into build/, draws the pump core with Magic and compiles the divider logic for ngspice's d_cosim. The project needs the SKY130 PDK (sky130A under $PDK_ROOT), xschem, Magic, ngspice 45 with d_cosim, Icarus Verilog, tclsh and the `signoff` command. `signoff` is the project's sign-off: each configuration's run in `make test` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row and every part not built yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| layout/ | Magic Tcl of the drawn pump core and of its extraction, and the script that renders its picture |
| spice/ | hand-written top level (lo_pll.spice), the d_cosim wrapper of the divider logic, the wire loads between the blocks, and the bias, loads, program pins and ring wires that the benches share |
| rtl/ | divider logic and its d_cosim wrapper, SystemVerilog |
| model/ | real-number SystemVerilog model of the macro, its testbench and an example parameter file |
| benches/ | ngspice decks, one a bench or a block deck of the lock and model benches, and the divider logic's testbenches |
| scripts/ | Tcl measurements that the benches run after ngspice, the lock and model command benches with their shared deck runner, the model's parameters and loop arithmetic, and the datasheet generator |
| tests/cases/ | tcltest cases of those measurements |
| tests/faults/ | planted faults, one patch each |
| signoff/ | sign-off configurations (lo_pll, lo_pll_powerup, lo_cp), the locked limits, the pending list, and the crossed-corner configuration below crossed/ |
| doc/ | design description, review, notes, verification, and the records of attempts on a row |
