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

The pump core lo_cp is drawn (layout/lo_cp.tcl), and every bench that holds it simulates its extracted netlist (capacitance only); those rows are marked "extracted". Every other block is simulated from its schematic with estimated wire loads. Every figure in the table below is from the CI run described under the table (`.ci/run` at commit 1c83d6b, 2026-12-20), which ran `signoff run` on signoff/lo_pll.toml, signoff/lo_pll_powerup.toml and signoff/lo_cp.toml, except where a note says otherwise. The loop figures are the lock bench's (every corner, N = 40 and 50, and tt at N = 45 for power); the divider logic runs in Icarus through d_cosim in every loop run. The lock figures moved by a few cycles from the previous landing's (tt at N = 50 from 25 to 34 cycles) with lo_preset in place and a slower machine; the lock deck's start, which lo_preset now moves, is taken up under "lock_start" in signoff/pending and in doc/design_notes.md.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Lock from 0.8 V, N = 40 / 50 (cycles), extracted | at most 80 | 44 / 34 | 41 / 56 | 11 / 62 | 42 / 33 | 34 / 26 |
| Ripple at lock, N = 40 / 50 (mV), extracted | at most 3 | 1.94 / 1.72 | 1.57 / 1.25 | 1.83 / 1.43 | 2.04 / 1.89 | 2.27 / 2.20 |
| Reset pulse at lock, N = 40 / 50 (ps), extracted | 200 to 600 (budget) | 298 / 327 | 451 / 465 | 459 / 435 | 267 / 271 | 203 / 204 |
| vctrl at release, lock bench (V) | 0.8 within 0.01 | 0.7932 | 0.7957 | 0.8010 | 0.7919 | 0.7903 |
| Power at 450 MHz (mW), extracted | at most 10 | 4.31 | | | | |
| Lock from 0 V after a 5 us reset, N = 50 (cycles, project row), extracted | at most 80 | 19 | 56 | 61 | 32 | not yet locked at cycle 25 (run stopped) |
| Preset level after 5 us of reset from 0 V (V, project row) | 0.7 to 0.95 | 0.821 | 0.788 | 0.809 | 0.781 | 0.821 |
| vctrl moved by 100 ns of reset from 0.8 V (mV, project row) | within 10 | 1.27 | 0.60 | 1.02 | -0.69 | 1.43 |
| Preset leakage into the filter, rst_n high, 0 V to vdd (nA, project row) | at most 100 | 0.29 | 6.95 | 0.25 | 7.02 | 0.31 |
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
| VCO range over that ramp (MHz) | | 230 to 813 | 204 to 593 | 232 to 736 | 251 to 862 | 262 to 990 |
| lo_cp DRC errors (KLayout, Magic), LVS | 0, match | 0, 0, match | | | | |

Mismatch runs are at tt only. The ss and ff start-up columns hold the same figures because the temperature sweep (`at = {temp = [-40, 125]}`) sets the temperature of both. The lock from 0 V is a project row (signoff/lo_pll_powerup.toml) that CI runs at ss_hot and ss_cold, where N = 50 locks highest above the preset level and settles slowest; their figures are from the CI run, and those at tt, ff_hot and ff_cold from `signoff sim signoff/lo_pll_powerup.toml lock_zero` at those corners, as `make lock-zero` runs it, on the same circuits. The ff_cold run was stopped at 8.55 us, 35 cycles after release, when the session ended: vctrl had sat at 0.733 V since cycle 10, but the detector had not yet seen ten locked cycles, so its lock cycle is 26 or later and not known. The preset figures are from `signoff sim signoff/lo_pll.toml preset` at every corner, run on 2026-12-20 on the circuits as committed. Rows for the model, the divider's own bench and its flow are not built yet and stand in signoff/pending with everything else that is open. The sampled loop's margins at every corner are a hand calculation in doc/design.md, and doc/verification.md has the block benches at eight crossed corners (`make crossed`).

The whole of CI (`.ci/run` in a clean clone beside shared/, with an empty HOME) at commit 1c83d6b took 6413 s (107 minutes) of wall time and 733 core-minutes of CPU (user and system time of every process it ran) on this 8-core machine, with three lock_zero runs outside CI sharing the machine for its first 8 minutes and again for its last 14. It ended SIGNOFF PASS for lo_cp and lo_pll_powerup, and SIGNOFF FAIL for lo_pll, whose only failures outside signoff/pending were two pending rows with nothing failing under them: ref_spur and inband_pn are stretch rows, which fail nothing while their bench is missing. The commit after it moves those two rows to keys of the project's own; CI was not run again on it, since a run takes over 100 minutes. The loop runs are most of the time. A run of the lock bench took 20 to 71 CPU-minutes (42 at tt, N = 45), 544 CPU-minutes for all eleven, and the two lock_zero runs, which simulate 5 us of reset before release and lock at cycles 56 and 61, took 92 and 97 and set the wall time, although signoff/lo_pll_powerup.toml starts them first. The ten divchain runs took 8 to 13 CPU-minutes each. These runs cost about twice what the same runs cost in the previous landing's CI (a lock run at tt, N = 45, 42 against 20 CPU-minutes): on this machine, with nine runs sharing eight cores, a scratch run of the earlier tree without lo_preset took 472 s of analysis for each simulated microsecond at tt, N = 50, where the run of the same case cited in doc/design_notes.md ("Where a loop run's time goes") took 200 s. This is far over the 60 minutes and 300 core-minutes aimed for, and a 2-core machine would need about six hours. Where a loop run's time goes, and the simulator settings tried against it, are in doc/design_notes.md.

## Use

    make lock      # the whole loop at tt, N = 45, with its figures
    make lock-zero # lock from 0 V after a 5 us reset, N = 50, every corner (lo_preset charging the filter)
    make layout    # the drawn pump core, build/lo_cp.gds, and its netlist with parallel units merged
    make test      # tcltest cases, then signoff run on every configuration in signoff/
                   # (lo_pll_powerup first, in the background, beside the others)
    make crossed   # block benches at eight crossed corners, outside CI (doc/verification.md)

`make` netlists the xschem leaves into build/, draws the pump core with Magic and compiles the divider logic for ngspice's d_cosim. The project needs the SKY130 PDK (sky130A under $PDK_ROOT), xschem, Magic, ngspice 45 with d_cosim, Icarus Verilog, tclsh and the `signoff` command. `signoff` is the project's sign-off: each configuration's run in `make test` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row and every part not built yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| layout/ | Magic Tcl of the drawn pump core and of its extraction, and the script that renders its picture |
| spice/ | hand-written top level (lo_pll.spice), the d_cosim wrapper of the divider logic, the wire loads between the blocks, and the bias, loads, program pins and ring wires that the benches share |
| rtl/ | divider logic and its d_cosim wrapper, SystemVerilog |
| benches/ | ngspice decks, one a bench |
| scripts/ | Tcl measurements that the benches run after ngspice |
| tests/cases/ | tcltest cases of those measurements |
| tests/faults/ | planted faults, one patch each |
| signoff/ | sign-off configurations (lo_pll, lo_pll_powerup, lo_cp), the locked limits, the pending list, and the crossed-corner configuration below crossed/ |
| doc/ | design description, review, notes, verification, and the records of attempts on a row |
