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

The pump core lo_cp is drawn (layout/lo_cp.tcl), and every bench that holds it simulates its extracted netlist (capacitance only, parallel units merged by Magic); those rows are marked "extracted". Every other block is simulated from its schematic with estimated wire loads. Every figure in the table below is from the CI run described under the table (`.ci/run` at commit 1b96756, 2026-12-20), which ran `signoff run` on signoff/lo_pll.toml, signoff/lo_pll_powerup.toml and signoff/lo_cp.toml, except where a note says otherwise. The loop figures are the lock bench's (every corner, N = 40 and 50, and tt at N = 45 for power); the divider logic runs in Icarus through d_cosim in every loop run. The loop decks now run at trtol 14 on the merged netlist, and the lock figures moved by at most one cycle from the previous CI's (doc/design_notes.md, "CI over its two hours").

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Lock from 0.8 V, N = 40 / 50 (cycles), extracted | at most 80 | 44 / 35 | 42 / 55 | 11 / 62 | 42 / 33 | 34 / 26 |
| Ripple at lock, N = 40 / 50 (mV), extracted | at most 3 | 1.91 / 1.54 | 1.50 / 1.40 | 1.74 / 1.29 | 2.22 / 2.05 | 2.14 / 2.26 |
| Reset pulse at lock, N = 40 / 50 (ps), extracted | 200 to 600 (budget) | 303 / 336 | 456 / 468 | 461 / 438 | 272 / 272 | 207 / 205 |
| vctrl at release, lock bench (V) | 0.8 within 0.01 | 0.7932 | 0.7957 | 0.8010 | 0.7915 | 0.7902 |
| Power at 450 MHz (mW), extracted | at most 10 | 4.30 | | | | |
| Lock from 0 V after a 5 us reset, N = 50 (cycles, project row), extracted | at most 80 | 19 | 56 | 62 | 32 | not finished |
| Preset level after 5 us of reset from 0 V (V, project row) | 0.7 to 0.95 | 0.821 | 0.788 | 0.809 | 0.781 | 0.821 |
| vctrl moved by 100 ns of reset from 0.8 V (mV, project row) | within 10 | 1.27 | 0.60 | 1.02 | -0.69 | 1.43 |
| Preset leakage into the filter, rst_n high, 0 V to vdd (nA, project row) | at most 100 | 0.29 | 6.95 | 0.25 | 7.02 | 0.31 |
| Up/down mismatch, pump core alone (%), extracted | within 3 | -0.14 | -0.14 | -0.13 | -0.18 | -0.17 |
| Up/down mismatch, in the pump bench (%), extracted | within 3 | -0.14 | -0.14 | -0.13 | -0.18 | -0.17 |
| Up/down mismatch, 3 sigma of 30 samples (%), extracted | within 6 | -3.74 to 2.98 (see below) | | | | |
| Buffer phase margin (deg), extracted | at least 60 | 83.5 | 84.9 | 83.5 | 83.5 | 81.7 |
| VCO at vctrl = 0.5 V (MHz) | at most 400 | 246.9 | 232.2 | 235.7 | 320.0 | 271.3 |
| VCO at vctrl = 1.1 V (MHz) | at least 500 | 776.6 | 566.3 | 660.0 | 874.1 | 991.6 |
| I/Q error, 3 sigma of 30 samples (deg) | within 4 | -1.45 to 1.05 | | | | |
| Bias start-up, worst of -40 and 125 C (ns) | at most 1000 | 532.6 | 639.5 | 639.5 | 446.0 | 446.0 |
| VCO start-up, worst of -40 and 125 C (ns) | at most 1000 | 821.7 | 820.0 | 820.0 | 822.5 | 822.5 |
| Divider miscount, vctrl ramped 0 V to vdd, N = 41 and 50 (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| VCO range over that ramp (MHz) | | 231 to 810 | 204 to 591 | 232 to 732 | 251 to 860 | 262 to 987 |
| Divider logic bench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | | | | |
| Divider logic flow: setup slack at the slow Liberty, hold slack at the fast, violations | at least 0, at least 0, 0 | 0.154 ns, 0.119 ns, 0 | | | | |
| Divider logic at half the VCO ceiling, worst setup slack (ns, project row) | at least 0 | -0.44 at ss_cold, not met (signoff/pending; -0.447 with the ceilings raised to the vco bench's, flow/run.sh after the CI run) | | | | |
| lo_cp DRC errors (KLayout, Magic), LVS | 0, match | 0, 0, match | | | | |

Mismatch runs are at tt only. The ss and ff start-up columns hold the same figures because the temperature sweep (`at = {temp = [-40, 125]}`) sets the temperature of both. The lock from 0 V is a project row (signoff/lo_pll_powerup.toml) that CI runs at ss_hot and ss_cold, where N = 50 locks highest above the preset level and settles slowest; their figures are from the CI run, and those at tt, ff_hot and ff_cold from `signoff sim signoff/lo_pll_powerup.toml lock_zero` at those corners, as `make lock-zero` runs it, on the circuits and settings of commit ce9c5a8 (the same as 1b96756 for the loop). The ff_cold run of that make target was started late in the session, ran beside CI, and had not reached its first lock check (cycle 15) when the session ended, so its figure is still to be taken. The divider logic figures are from its Icarus bench and the stock OpenROAD flow (flow/run.sh), which run once. The model and its rows are not built yet and stand in signoff/pending with everything else that is open. The sampled loop's margins at every corner are a hand calculation in doc/design.md, and doc/verification.md has the block benches at eight crossed corners (`make crossed`).

The whole of CI (`.ci/run` in a clean clone beside shared/, with an empty HOME) at commit 1b96756 took 4417 s (74 minutes) of wall time and 474 core-minutes of CPU (user and system time of every process it ran) on this 8-core machine; for its last 30 minutes one lock_zero run outside CI shared the machine. It ended SIGNOFF PASS for lo_cp and lo_pll_powerup and SIGNOFF FAIL for lo_pll, on one row outside signoff/pending: cp_mismatch_mc read -8.37 to 6.60% against 6%. Magic's merged devices carry their count as M, while the kit's models take the area for mismatch from mult, so each merged group drew one unit's mismatch for all its units. The next commit gives every merged device mult as well. On that commit, `signoff run signoff/lo_cp.toml` passed (DRC, LVS, extraction, cp_mismatch, both faults) and the row itself, run alone on a clean clone of commit dad8d29 (`signoff run signoff/lo_pll.toml --only =spec --items=cp_mismatch_mc`), passed with a 3-sigma range of -3.74 to 2.98%, the figure in the table (the same as `signoff sim signoff/lo_pll.toml cp --corner tt --samples 30`). mult enters only the mismatch terms, which are off at the corners, so no other figure of the run can move; the whole of CI was not run again on it, since the session ended first. The loop runs are most of the time: a lock run took 9 to 46 minutes (18 at tt, N = 45; 44 and 46 at ff_cold, where a simulated microsecond costs about twice what it costs at the other corners), 265 minutes for all eleven, and the two lock_zero runs 40 and 46, on two cores of their own. The ten divchain runs took 4 to 14 minutes each, the flow about 2.5. Against the previous CI (107 minutes, 733 core-minutes), the merged netlist of the drawn core (48 transistors in place of 163) and trtol 14 cut the loop runs: tt, N = 50, took 1071 s against 2715 s, ss_cold, N = 50, 1740 s against 4377 s, and ff_cold, N = 40, 2661 s against 3721 s; the old runs had ten runs sharing the eight cores, the new ones eight. This still misses the 60 minutes and 300 core-minutes aimed for. A 2-core machine would need about four hours.

## Use

    make lock      # the whole loop at tt, N = 45, with its figures
    make lock-zero # lock from 0 V after a 5 us reset, N = 50, every corner (lo_preset charging the filter)
    make layout    # the drawn pump core, build/lo_cp.gds, and its netlist with parallel units merged
    make test      # tcltest cases, then signoff run on every configuration in signoff/
                   # (lo_pll_powerup first, on two cores of its own, beside the others)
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
