# gerfalcon-lo

gerfalcon-lo is a hard integer-N PLL macro on SKY130. It gives a sub-GHz receiver a quadrature local oscillator from 400 to 500 MHz in 10 MHz channels, locked to a 10 MHz reference, from -40 to 125 C and 1.62 to 1.98 V. Its charge pump steers always-on 100 uA sources between the filter and an idle branch that a folded-cascode unity-gain buffer holds at the control voltage, so switching shares no charge with the filter.

```
 ref_in ─► lo_pfd ─up/upb/dn/dnb─► lo_cp ─vctrl─┬─► lo_vco ─8 phases─► lo_lobuf ─► i_p i_n q_p q_n
  rst_n ─►  ▲                       ▲  │dum  lo_lpf         ▲                     │ clk_div
            │             ibias ► lo_bias ──────────────────┘ ifloor             ▼
            └── div_out ◄── lo_divider (SystemVerilog, d_cosim) ◄── fo ◄── lo_presc (TSPC 2/3)
                              │ mod1, p0q ───────────────────────────────────► lo_presc
```

doc/design.md describes each block and the loop, doc/design_review.rst the review of the plan and of the first landing, and doc/design_notes.md the failures met on the way.

## Results

The pump core lo_cp is drawn (layout/lo_cp.tcl), and every bench that holds it simulates its extracted netlist (capacitance only); those rows are marked "extracted". Every other block is simulated from its schematic with estimated wire loads. The loop figures come from `signoff sim signoff/lo_pll.toml lock` (every corner, N = 40 and 50, and tt at N = 45 for power), the pump and buffer figures from `signoff sim signoff/lo_pll.toml cp buffer`, the pump core alone from `signoff run signoff/lo_cp.toml`, the VCO figures from `signoff sim signoff/lo_pll.toml vco` and the divider figures from `signoff sim signoff/lo_pll.toml divchain`, all run on 2026-12-20 on the circuits as committed. The pump and buffer runs still had an earlier loop filter on out, which does not enter their figures because a source holds out, and the vco and divchain benches hold no filter. The I/Q and start-up figures are from the runs of 2026-12-19 on the same VCO, LO buffer and bias, and the CI run below gave the same worst values (-1.45 degrees, 639.5 ns and 822.5 ns). CI reruns every one of them. The divider logic runs in Icarus through d_cosim in every loop run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Lock from 0.8 V, N = 40 / 50 (cycles), extracted | at most 80 | 46 / 25 | 42 / 56 | 15 / 62 | 43 / 34 | 36 / 29 |
| Ripple at lock, N = 40 / 50 (mV), extracted | at most 3 | 1.89 / 1.67 | 1.55 / 1.25 | 1.46 / 1.36 | 1.85 / 1.96 | 1.91 / 2.26 |
| Reset pulse at lock, N = 40 / 50 (ps), extracted | 200 to 600 (budget) | 297 / 327 | 450 / 465 | 436 / 436 | 268 / 268 | 206 / 204 |
| Power at 450 MHz (mW), extracted | at most 10 | 4.29 | | | | |
| Lock from 0 V after a 5 us reset, N = 50 (cycles, project row), extracted | at most 80 | no lock in 100 | no lock in 100 | no lock in 100 | 88 | no lock in 100 |
| Up/down mismatch, pump core alone (%), extracted | within 3 | -0.14 | -0.14 | -0.13 | -0.18 | -0.17 |
| Up/down mismatch, in the pump bench (%), extracted | within 3 | -0.14 | -0.14 | -0.13 | -0.18 | -0.17 |
| Up/down mismatch, 3 sigma of 30 samples (%), extracted | within 6 | -3.14 to 3.01 | | | | |
| Buffer phase margin (deg), extracted | at least 60 | 83.6 | 85.0 | 83.6 | 83.6 | 81.8 |
| VCO at vctrl = 0.5 V (MHz) | at most 400 | 246.9 | 232.2 | 235.7 | 320.0 | 271.3 |
| VCO at vctrl = 1.1 V (MHz) | at least 500 | 776.6 | 566.3 | 660.0 | 874.1 | 991.6 |
| I/Q error, 3 sigma of 30 samples (deg) | within 4 | -1.45 to 1.05 | | | | |
| Bias start-up, worst of -40 and 125 C (ns) | at most 1000 | 532.6 | 639.5 | 639.5 | 446.0 | 446.0 |
| VCO start-up, worst of -40 and 125 C (ns) | at most 1000 | 821.7 | 820.0 | 820.0 | 822.5 | 822.5 |
| Divider miscount, vctrl ramped 0 V to vdd, N = 41 and 50 (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| VCO range over that ramp (MHz) | | 230 to 813 | 204 to 593 | 232 to 736 | 251 to 862 | 262 to 991 |
| lo_cp DRC errors (KLayout, Magic), LVS | 0, match | 0, 0, match | | | | |

Mismatch runs are at tt only. The ss and ff start-up columns hold the same figures because the temperature sweep (`at = {temp = [-40, 125]}`) sets the temperature of both. The lock from 0 V is a project row that no corner meets yet, because the 745 pF filter takes most of the 80 cycles to charge from 0 V (doc/design_notes.md); its ss_hot and ss_cold figures are from the CI run below, and the others from `signoff sim signoff/lo_pll.toml lock_zero` at tt, ff_hot and ff_cold, as `make lock-zero` runs it. Rows for the model, the divider's own bench and its flow are not built yet and stand in signoff/pending with everything else that is open. The sampled loop's margins at every corner are a hand calculation in doc/design.md, and doc/verification.md has the block benches at eight crossed corners (`make crossed`).

The whole of CI (`.ci/run` in a clean clone beside shared/, with an empty HOME) took 4457 s (74 minutes) of wall time and 393 core-minutes of CPU (user and system time of every process it ran) on this 8-core machine, and ended SIGNOFF PASS for lo_cp and SIGNOFF OPEN for lo_pll. For its first 36 minutes three lock_zero runs outside CI shared the machine. The loop runs are most of it. A run of the lock bench takes 9 to 32 CPU-minutes (20 at tt, N = 45), 246 CPU-minutes for all eleven, and the two lock_zero runs, which run to the 100-cycle ceiling because they do not lock, take 35 and 37 CPU-minutes and start last, so they set the wall time. The ten divchain runs take about 4 CPU-minutes each. This is over the 60 minutes and 300 core-minutes aimed for, and a 2-core machine would need over three hours. Where a loop run's time goes is in doc/design_notes.md ("Where a loop run's time goes").

## Use

    make lock      # the whole loop at tt, N = 45, with its figures
    make lock-zero # lock from 0 V after a 5 us reset, N = 50, every corner
    make layout    # the drawn pump core, build/lo_cp.gds
    make test      # tcltest cases, then signoff run on every configuration in signoff/
    make crossed   # block benches at eight crossed corners, outside CI (doc/verification.md)

`make` netlists the xschem leaves into build/, draws the pump core with Magic and compiles the divider logic for ngspice's d_cosim. The project needs the SKY130 PDK (sky130A under $PDK_ROOT), xschem, Magic, ngspice 45 with d_cosim, Icarus Verilog, tclsh and the `signoff` command. `signoff` is the project's sign-off: `make test` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row and every part not built yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| layout/ | Magic Tcl of the drawn pump core, and the script that renders its picture |
| spice/ | hand-written top level (lo_pll.spice), the d_cosim wrapper of the divider logic, and the bias, loads, program pins and ring wires that the benches share |
| rtl/ | divider logic and its d_cosim wrapper, SystemVerilog |
| benches/ | ngspice decks, one a bench |
| scripts/ | Tcl measurements that the benches run after ngspice |
| tests/cases/ | tcltest cases of those measurements |
| tests/faults/ | planted faults, one patch each |
| signoff/ | sign-off configurations (lo_pll, lo_cp), the locked limits, the pending list, and the crossed-corner configuration below crossed/ |
| doc/ | design description, review, notes, verification, and the records of attempts on a row |
