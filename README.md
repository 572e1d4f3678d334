# gerfalcon-lo

gerfalcon-lo is a hard integer-N PLL macro on SKY130. It gives a sub-GHz receiver a quadrature local oscillator from 400 to 500 MHz in 10 MHz channels, locked to a 10 MHz reference, from -40 to 125 C and 1.62 to 1.98 V. Its charge pump steers always-on 100 uA sources between the filter and an idle branch that a folded-cascode unity-gain buffer holds at the control voltage, so switching shares no charge with the filter.

```
 ref_in ─► lo_pfd ─up/upb/dn/dnb─► lo_cp ─vctrl─┬─► lo_vco ─8 phases─► lo_lobuf ─► i_p i_n q_p q_n
  rst_n ─►  ▲                       ▲  │dum  lo_lpf         ▲                     │ clk_div
            │             ibias ► lo_bias ──────────────────┘ ifloor             ▼
            └── div_out ◄── lo_divider (SystemVerilog, d_cosim) ◄── fo ◄── lo_presc (TSPC 2/3)
                              │ mod1, p0q ───────────────────────────────────► lo_presc
```

doc/design.md describes each block and the loop, doc/design_review.rst the review of the plan, and doc/design_notes.md the failures met on the way.

## Results

All figures are from the schematics with estimated wire loads; nothing is drawn yet, so no figure is from an extracted layout. The lock, ripple, pulse and power figures come from `signoff sim signoff/lo_pll.toml lock` (every corner, N = 40, 45 and 50), the VCO figures from `signoff sim signoff/lo_pll.toml vco` (every corner), and the rest from `signoff run signoff/lo_pll.toml`, all run on 2026-12-19 while this tree was finished. CI reruns every one of them. The divider logic runs in Icarus through d_cosim in every loop run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Lock from 0.8 V, N = 40 / 50 (cycles) | at most 80 | 20 / 13 | 34 / 36 | 22 / 37 | no lock / no lock | no lock / no lock |
| Ripple at lock, N = 40 / 50 (mV) | at most 3 | 2.91 / 2.38 | 1.99 / 1.89 | 2.25 / 1.88 | none | none |
| Reset pulse at lock, N = 40 / 50 (ps) | 200 to 600 (budget) | 301 / 297 | 417 / 467 | 281 / 366 | none | none |
| Power at 450 MHz (mW) | at most 10 | 4.23 | | | | |
| Up/down mismatch (%) | within 3 | -0.14 | -0.14 | -0.13 | -0.18 | -0.17 |
| Up/down mismatch, 3 sigma of 30 samples (%) | within 6 | -3.26 to 2.85 | | | | |
| Buffer phase margin (deg) | at least 60 | 84.2 | 85.5 | 84.2 | 84.1 | 82.4 |
| VCO at vctrl = 0.5 V (MHz) | at most 400 | 246.9 | 232.2 | 235.7 | 320.0 | 271.3 |
| VCO at vctrl = 1.1 V (MHz) | at least 500 | 776.6 | 566.3 | 660.0 | 874.1 | 991.6 |
| I/Q error, 3 sigma of 30 samples (deg) | within 4 | -1.45 to 1.05 | | | | |
| Bias start-up, worst of -40 and 125 C (ns) | at most 1000 | 532.6 | 639.5 | 639.5 | 446.0 | 446.0 |
| VCO start-up, worst of -40 and 125 C (ns) | at most 1000 | 821.7 | 820.0 | 820.0 | 822.5 | 822.5 |
| Divider miscount at the VCO ceiling, N = 41 and 50 (project row) | 0 | 0 | 0 | 0 | 0 | 0 |

Mismatch runs are at tt only. The ss and ff start-up columns hold the same figures because the temperature sweep (`at = {temp = [-40, 125]}`) sets the temperature of both. Rows for the model, the divider's own bench and its flow are not built yet and stand in signoff/pending with everything else that is open. At ff_hot the loop does not lock, because the prescaler miscounts when the VCO runs near its floor there, and at ff_cold it does not lock at N = 40 or 50 either, for a reason not yet found (doc/design_notes.md, "No lock at the ff corners").

One loop run at tt took about 8 minutes of wall time (483 s at N = 50, 479 s at N = 40) with eight loop runs sharing the eight cores, each on one thread. A run that does not lock goes on to the 100-cycle ceiling and takes about three times as long. The whole of CI (`.ci/run` in a clean clone with an empty HOME) took 2392 s, about 40 minutes, on this 8-core machine, and ended SIGNOFF OPEN.

## Use

    make lock    # the whole loop at tt, N = 45, with its figures
    make test    # tcltest cases, then signoff run on every configuration in signoff/

`make` netlists the xschem leaves into build/ and compiles the divider logic for ngspice's d_cosim. The project needs the SKY130 PDK (sky130A under $PDK_ROOT), xschem, ngspice 45 with d_cosim, Icarus Verilog, tclsh and the `signoff` command. `signoff` is the project's sign-off: `make test` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row and every part not built yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | hand-written top level (lo_pll.spice) and the d_cosim wrapper of the divider logic |
| rtl/ | divider logic and its d_cosim wrapper, SystemVerilog |
| benches/ | ngspice decks, one a bench |
| scripts/ | Tcl measurements that the benches run after ngspice |
| tests/cases/ | tcltest cases of those measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design description, review and notes |
