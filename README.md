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

doc/datasheet.md gives every row of the specification with its least, typical and greatest figure over the corners, the limit and the source of each figure (model, schematic or extracted layout), with the main curves, all from the CI run below (`make datasheet` rebuilds it from a run). The table here is the short form, from the same run: `.ci/run` at commit 88a9184 (2026-12-21), which ran `signoff run` on signoff/lo_pll.toml, signoff/lo_pll_powerup.toml and signoff/lo_cp.toml. The pump core lo_cp is drawn (layout/lo_cp.tcl), and every bench that holds it simulates its extracted netlist (capacitance only, parallel units merged by Magic); those rows are marked "extracted". Every other block is simulated from its schematic with estimated wire loads. The divider logic runs in Icarus through d_cosim in every loop run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Lock from 0.8 V, N = 40 / 50 (cycles), extracted | at most 80 | 45 / 31 | 40 / 56 | 11 / 62 | 43 / 34 | 35 / 29 |
| Ripple at lock, N = 40 / 50 (mV), extracted | at most 3 | 1.90 / 1.68 | 1.53 / 1.39 | 2.06 / 1.31 | 2.02 / 2.08 | 2.19 / 2.12 |
| Power at 450 MHz (mW), extracted | at most 10 | 4.30 | | | | |
| Lock from 0 V after a 5 us reset, N = 50 (cycles, project row), extracted | at most 80 | 19 | 56 | 61 | 32 | 31 |
| Model lock time against the transistor loop, N = 49 (%) | at most 25 | 12.5 | 1.69 | 1.61 | 2.86 | 6.67 |
| Transistor loop and model, N = 49 (cycles) | | 24, 21 | 59, 60 | 62, 61 | 35, 36 | 30, 32 |
| Reference spur, model with the loop's ripple (dBc, stretch) | at most -50 | -36.7 | -44.5 | -39.9 | -34.6 | -30.3 |
| In-band phase noise at 100 kHz, estimate (dBc/Hz, stretch) | at most -90 | -75.4 | -74.3 | -74.5 | -76.2 | -76.7 |
| Sampled loop at N = 40 / 50: phase margin (deg) | | 58.4 / 60.2 | 59.5 / 60.9 | 57.1 / 60.1 | 59.6 / 59.8 | 57.8 / 58.8 |
| Sampled loop at N = 40 / 50: gain margin (dB) | | 17.3 / 19.4 | 21.8 / 27.6 | 18.8 / 21.5 | 17.0 / 17.8 | 14.2 / 15.4 |
| Up/down mismatch, pump core alone (%), extracted | within 3 | -0.14 | -0.14 | -0.13 | -0.18 | -0.17 |
| Up/down mismatch, 3 sigma of 30 samples (%), extracted | within 6 | -3.74 to 2.98 | | | | |
| Buffer phase margin (deg), extracted | at least 60 | 83.5 | 84.9 | 83.5 | 83.5 | 81.7 |
| VCO at vctrl = 0.5 V (MHz) | at most 400 | 246.9 | 232.2 | 235.7 | 320.0 | 271.3 |
| VCO at vctrl = 1.1 V (MHz) | at least 500 | 776.6 | 566.3 | 660.0 | 874.1 | 991.6 |
| I/Q error, 3 sigma of 30 samples (deg) | within 4 | -1.45 to 1.05 | | | | |
| Bias and VCO start-up, worst of -40 and 125 C (ns) | at most 1000 | 532.6, 821.7 | 639.5, 820.0 | 639.5, 820.0 | 446.0, 822.5 | 446.0, 822.5 |
| Preset level after 5 us from 0 V (V, project row) | 0.7 to 0.95 | 0.821 | 0.788 | 0.809 | 0.781 | 0.821 |
| Divider miscount, vctrl ramped 0 V to vdd, N = 41 and 50 (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Divider logic bench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | | | | |
| Divider logic flow: setup slack (slow), hold slack (fast), violations | at least 0, at least 0, 0 | 0.154 ns, 0.119 ns, 0 | | | | |
| Divider logic at half the VCO ceiling, worst setup slack (ns, project row) | at least 0 | -0.447 at ss_cold, not met (signoff/pending) | | | | |
| lo_cp DRC errors (KLayout, Magic), LVS | 0, match | 0, 0, match | | | | |
| Planted faults (vco_low, divider_pbit; replica_width, missing_via) | caught | all four caught | | | | |

Mismatch runs are at tt only. The ss and ff start-up columns hold the same figures because the temperature sweep (`at = {temp = [-40, 125]}`) sets the temperature of both. The lock deck now starts the bias near its level (doc/design_notes.md, "The lock deck starts from an operating point that is not one"), so vctrl at release is within 2.5 mV of 0.8 V at every corner (0.7975 to 0.8008 V), and the lock figures moved from the previous CI's by up to 4 cycles. The lock from 0 V is a project row (signoff/lo_pll_powerup.toml) that CI runs at ss_hot and ss_cold, where N = 50 locks highest above the preset level and settles slowest. Its figures at tt and ff_hot are from `signoff sim signoff/lo_pll_powerup.toml lock_zero` at those corners, as `make lock-zero` runs it, on the circuits and settings of commit ce9c5a8, and at ff_cold from the same command on the tree of commit aaaab34 (the same loop); these runs predate the bias start in the lock deck, which the lock_zero bench shares, and were not run again. The divider logic figures are from its Icarus bench and the stock OpenROAD flow (flow/run.sh), which run once.

The model rows come from the model bench (scripts/model_bench.sh), which simulates the blocks at each corner, runs the transistor loop at N = 49 and then the SystemVerilog model (model/) from the loop's own start, and judges both with the lock bench's detector (doc/design.md, "PLL model"). The reference spur and the in-band phase noise are stretch rows, printed and unmet; they stand in signoff/pending with their figures. The phase noise is an estimate from .noise, since ngspice has no periodic noise analysis. doc/verification.md has the block benches at eight crossed corners (`make crossed`) and the planted faults.

The whole of CI (`.ci/run` in a clean clone beside shared/, with an empty HOME) at commit 88a9184 took 7653 s (128 minutes) of wall time and 692 core-minutes of CPU (user and system time of every process it ran) on this 8-core machine, with nothing else running. It ended SIGNOFF PASS for lo_cp and lo_pll_powerup and SIGNOFF OPEN for lo_pll, whose only failing row, flow_half_ceiling, stands in signoff/pending. The loop runs are most of it: the eleven lock runs took 299 minutes (9 to 54 each; 51 and 54 at ff_cold), the model bench's five loop runs 139 (16 at tt to 48 at ff_cold) and the two lock_zero runs 94. At ff_cold each timepoint takes about three times the Newton iterations of the other corners (doc/design_notes.md). That run missed the two hours because of how it was scheduled: lo_pll ran on six cores while the two lock_zero runs held the other two for their 51 minutes, after which those two stood idle, and the model bench's ff_cold run, 48 minutes, started only at the 79th minute. The Makefile now gives lo_pll every core beside the power-up runs, which moves no figure; the whole of CI was not run again with it to its end. signoff starts the runs in the order of the rows, so the model bench's runs still start after the lock runs (seen in a later CI run, which ran ten loop runs at once from the start). 692 core-minutes on eight cores come to about 87 minutes at best. This misses the 60 minutes and 300 core-minutes aimed for, and a 2-core machine would need over five hours.

## Use

    make lock      # the whole loop at tt, N = 45, with its figures
    make lock-zero # lock from 0 V after a 5 us reset, N = 50, every corner (lo_preset charging the filter)
    make layout    # the drawn pump core, build/lo_cp.gds, and its netlist with parallel units merged
    make test      # tcltest cases, then signoff run on every configuration in signoff/
                   # (lo_pll on every core; lo_pll_powerup, then lo_cp, beside it on two)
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
