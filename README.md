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

doc/datasheet.md gives every row of the specification with its least, typical and greatest figure over the corners, the limit and the source of each figure (model, schematic or extracted layout), with the main curves, all from the CI run below (`make datasheet` rebuilds it from a run). The table here is the short form, from the same run: `.ci/run` at commit 2db4613 on a clean clone (2026-12-21), which ran `signoff run` on signoff/lo_pll.toml, signoff/lo_pll_powerup.toml and signoff/lo_cp.toml and ended SIGNOFF PASS for all three. The pump core lo_cp is drawn (layout/lo_cp.tcl), and every bench that holds it simulates its extracted netlist (capacitance only, parallel units merged by Magic); those rows are marked "extracted". Every other block is simulated from its schematic with estimated wire loads. The divider logic runs in Icarus through d_cosim in every loop run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Lock from 0.8 V, N = 40 / 50 (cycles), extracted | at most 80 | 46 / 33 | 38 / 55 | 13 / 62 | 43 / 34 | 36 / 29 |
| Ripple at lock, N = 40 / 50 (mV), extracted | at most 3 | 1.69 / 1.57 | 1.53 / 1.41 | 1.56 / 1.44 | 1.91 / 2.01 | 2.09 / 2.18 |
| Power at 450 MHz (mW), extracted | at most 10 | 4.09 | | | | |
| Lock from 0 V after a 5 us reset, N = 50 (cycles, project row), extracted | at most 80 | 19 (older tree) | 56 | 61 | 32 (older tree) | 31 (older tree) |
| Model lock time against the transistor loop, N = 50 (%) | at most 25 | 6.06 | 1.82 | 0.00 | 5.88 | 3.45 |
| Transistor loop and model, N = 50 (cycles) | | 33, 31 | 55, 56 | 62, 62 | 34, 36 | 29, 30 |
| The same at N = 40 (%; cycles), not a row | | 4.35; 46, 48 | 21.05; 38, 46 | 46.15; 13, 19 | 2.33; 43, 44 | 2.78; 36, 37 |
| Model lock time at N = 45, the power run (%, project row) | at most 25 | 11.43 (35, 39 cycles) | | | | |
| Model alone, N = 40 to 50: values of N with no lock at N x 10 MHz (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Reference spur (dBc, stretch) | at most -50 | not built (signoff/pending) | | | | |
| In-band phase noise at 100 kHz, N = 50, estimate (dBc/Hz, stretch) | at most -90 | -75.2 | -73.9 | -74.3 | -76.0 | -76.5 |
| Sampled loop at N = 40 / 50: phase margin (deg) | | 58.4 / 60.2 | 59.4 / 61.0 | 57.0 / 60.3 | 59.5 / 59.8 | 57.7 / 58.8 |
| Sampled loop at N = 40 / 50: gain margin (dB) | | 17.3 / 19.4 | 21.7 / 27.4 | 18.8 / 21.7 | 17.0 / 17.8 | 14.1 / 15.5 |
| Up/down mismatch, pump core alone (%), extracted | within 3 | -0.14 | -0.14 | -0.13 | -0.18 | -0.17 |
| Up/down mismatch, 3 sigma of 30 samples (%), extracted | within 6 | -3.74 to 2.98 | | | | |
| Buffer phase margin (deg), extracted | at least 60 | 83.5 | 84.9 | 83.5 | 83.5 | 81.7 |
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

Mismatch runs are at tt only. The ss and ff start-up columns hold the same figures because the temperature sweep (`at = {temp = [-40, 125]}`) sets the temperature of both. vctrl at release is within 2.5 mV of 0.8 V at every corner (0.7976 to 0.8009 V). The lock from 0 V is a project row (signoff/lo_pll_powerup.toml) that CI runs at ss_hot and ss_cold, where N = 50 locks highest above the preset level and settles slowest. Its figures at tt, ff_hot and ff_cold are not from this run: they come from `signoff sim signoff/lo_pll_powerup.toml lock_zero` at those corners, as `make lock-zero` runs it, on the trees of commits ce9c5a8 (tt, ff_hot) and aaaab34 (ff_cold), before the bias start in the lock deck and before the spare LO buffer stages were dropped, and were not run again. The divider logic figures are from its Icarus bench and the stock OpenROAD flow (flow/run.sh), which run once; the half-ceiling figure of the row is the least of the five, at ss_cold.

Every run of the lock bench (scripts/lock_bench.sh) first runs the model's block decks at its corner, then the transistor loop, then the SystemVerilog model (model/) from the loop's own start, and judges both with the same detector (doc/verification.md, "Model against the transistor loop"). The row model_lock reads N = 50, the longer lock at every corner. At N = 40, where ss_cold locks in 13 cycles, the model differs by 6 cycles there (46%) and by 8 at ss_hot (21%); no row reads N = 40. In that run the model's curve was still placed at the loop's own lock point (vco_offset_v, 4.9 to 19.4 mV). That offset was the VCO deck's own: it read the ring before its bias had settled (doc/design_notes.md). The model now takes every parameter from block decks alone, and in scratch runs of the lock bench after the change it met model_lock at every corner (doc/verification.md), figures not yet in the table above. The model bench (scripts/model_bench.sh) runs no loop: it gives the phase noise estimate at each corner's own lock level for N = 45 (the table above holds the CI run's estimate at N = 50 and 0.8 V), with the closed-loop curve, the sampled loop's margins and the model alone at every N from 40 to 50. Since the change it costs more: scratch runs at commit 8f863ae took 277 to 570 CPU-s per corner (ff_cold the most), of which the settled VCO deck took 100 to 399 s and the new divider deck 12 to 24 s, where the VCO deck had taken 36 s at tt and 93 s at ff_cold. The lock bench runs the same two decks, so CI's core-minutes will rise by more than the split below shows. The reference spur came from the model bench's own loop run, over its first ten locked cycles, and is not built now that the bench runs no loop; it stands in signoff/pending with the in-band phase noise, which is printed and unmet. The phase noise is an estimate from .noise, since ngspice has no periodic noise analysis. doc/verification.md has the block benches at eight crossed corners (`make crossed`) and the planted faults.

## CI time

CI needs a machine with eight cores: the specification's eleven loop runs alone take about 300 core-minutes. The whole of CI (`.ci/run` in a clean clone beside shared/, with an empty HOME, CI=true) at commit 2db4613 took 4549 s (76 minutes) of wall time and 533 core-minutes of CPU (user and system time of every process it ran, from /usr/bin/time) on this 8-core machine, with nothing else running. The previous CI, at commit 88a9184, took 7653 s and 692 core-minutes. `make signoff` runs lo_pll on every core, and beside it, on two cores of their own, the two lock_zero runs and then lo_cp.

A second `.ci/run` on a clean clone of commit 4ff3cf7, which differs from 2db4613 only in documents, the datasheet generator, a comment and the wording of signoff/pending, ended SIGNOFF PASS for all three configurations in 3836 s (64 minutes) and 461 core-minutes, with the same machine otherwise idle. The loop figures of the two runs are not identical although the circuits and decks are: lock cycles moved by up to 2 (ss_cold, N = 50: 62 and 64; tt, N = 50: 33 and 32), ripple by up to 0.13 mV, model_lock read 0 to 6.9% and model_lock_odd 8.33%, and lock_from_zero 56 and 60 at ss_hot and ss_cold. The cause of this spread from run to run was not looked into; every figure stayed within its row. The split below is from the first run.

| Part | Runs | Core-minutes |
|---|---|---|
| lock bench: the loop | 11 | 261 |
| lock bench: its block decks | 11 | 37 |
| lock_zero | 2 | at least 79 |
| divchain | 10 | 65 |
| startup | 10 | 17 |
| iq, 30 samples and the five corners | 35 | 15 |
| model bench | 5 | 13 |
| vco | 5 | 8 |
| faults (vco_low at five corners; divider_pbit; replica_width and missing_via on lo_cp) | | 8 |
| cp, buffer, preset | | 5 |
| lo_cp: DRC, LVS, extraction, cp | | 2 |
| divider bench and OpenROAD flow | 2 | 2 |
| build, tcltest cases and the rest | | 20 |

The lock bench's two rows are ngspice's own CPU, which each run prints. The other parts come from sampling every process's CPU every 5 s, which started 8 minutes into the run and misses processes shorter than 5 s, so the lock_zero runs, which had run from the start, read low, and the rest is the difference from the total. The loops took 9 to 45 CPU-minutes each (ss_cold at N = 40 the least, ff_cold at N = 40 the most), and their block decks 2 to 5. The run misses the 60 minutes aimed for because of the two ff_cold lock runs: they started first but, sharing eight cores with up to nine other runs, took about an hour of wall time, after which the divchain runs and the faults took the last 15 minutes. ff_cold still takes 2.5 times the Newton iterations per timepoint of tt (doc/design_notes.md, "ff_cold took three times the solver work of tt"). 533 core-minutes on eight cores come to 67 minutes at best, so the 60-minute aim also needs fewer core-minutes, not only better packing.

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
