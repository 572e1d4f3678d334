# VCO and LO buffer notes

## Design

lo_vco is a ring of four differential stages with one twist (stage 0 takes ph3n on its p input). Each stage has its own top and bottom starving device (pfet_01v8_lvt 64/1 um and nfet_01v8 32/1 um), and every inverter and keeper of the stage sits between them. Each output is pulled down by a strong LVT NMOS (6/0.15 um) from its input and by a keeper NMOS (3/0.15 um) from the other output. It is pulled up by a keeper PMOS (6/0.35 um) from the other output and by a deliberately weak PMOS (3/0.35 um) from its input.

The weak input PMOS is what keeps the ring from latching. With four inverting stages, the state in which stages 0 and 2 are both high and stages 1 and 3 are both low (or the reverse) is consistent around the loop. In that state each high output is held up by its input PMOS and pulled down by the keeper NMOS of the other output, and the keeper wins by about 7 to 1 in drive, so the high pair collapses toward the middle and the keepers then split it into a differential state. A falling edge is made by the input NMOS against the keeper PMOS, and the rising edge follows through the keeper PMOS once the other output has fallen.

The stage current is mirrored from nbias (1:8 to each bottom starver) and pbias (1:8 to each top starver). Three currents sum into nbias:

| Source | Current | Set by |
|---|---|---|
| floor | 11 uA | Mfloor, a 1.1:1 copy of the 10 uA that lo_bias sinks from ifloor |
| V-to-I | up to the ceiling | Mvi (nfet_01v8 3/1 um) over an 11 kOhm res_high_po, copied 3.2:1 by Mvi_out |
| ceiling | 110 uA shared | Mceiling feeds the sources of both V-to-I mirror devices, so their sum cannot exceed 11 times ifloor |

The ifloor diode and every PMOS in the bias and the starvers are LVT. A 2/1 um pfet_01v8 needs 1.36 V of gate drive for 10 uA at tt, which would leave ifloor at 0.44 V and below the compliance of the lo_bias sink at 1.62 V.

lo_lobuf puts the same three-inverter chain on all eight ring nodes (2/4, 4/8 and 8/16 um, L = 0.15 um). i_p, i_n, q_p and q_n come from the ph0n, ph0p, ph2n and ph2p chains, so I follows ph0p and Q follows ph2p, two stages (90 degrees) later. clk_div is the output of the ph1p chain, and the last inverters of ph1n, ph3p and ph3n drive only their own wire load, so every first and second stage sees the same load.

## Results

Schematic with wire loads, run with `signoff sim` on signoff/lo_pll.toml. Kvco is the slope between the control voltages at which the curve first rises through 400 and 500 MHz. Power is read where the curve passes 450 MHz.

| Corner | f_floor_mhz | f_low_mhz | f_high_mhz | f_max_mhz | kvco (MHz/V) | VCO mW | buffers mW |
|---|---|---|---|---|---|---|---|
| tt | 235.4 | 246.9 | 776.6 | 813.4 | 1144 | 1.23 | 1.58 |
| ss_hot | 208.3 | 232.2 | 566.3 | 595.6 | 632 | 1.05 | 1.30 |
| ss_cold | 234.8 | 235.7 | 660.0 | 740.2 | 984 | 0.89 | 1.24 |
| ff_hot | 264.5 | 320.0 | 874.1 | 837.6 | 1156 | 1.64 | 2.54 |
| ff_cold | 266.3 | 271.3 | 991.6 | 991.8 | 1475 | 1.43 | 1.96 |

Start-up (bias_ns, vco_ns), every corner at -40 and 125 C:

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 532.6, 812.0 | 453.4, 821.7 |
| ss_hot, ss_cold | 639.5, 814.6 | 551.0, 820.0 |
| ff_hot, ff_cold | 446.0, 812.3 | 374.8, 822.5 |

A full-swing cycle is counted when i_p rises through 80% of the final supply after falling below 20% of it, so vco_ns cannot be much below 800 ns with a 1 us ramp. The four releases from the stalled state reach ten cycles in about 46 ns at tt. bias_ns is the time after which the ifloor current stays within 10% of its value at 1.1 us.

## Open items

- The ceiling is above its 750 MHz budget at tt (813 MHz), ff_hot (838 MHz) and ff_cold (992 MHz). The prescaler must count at these frequencies, or the ceiling must come down.
- Kvco spreads 2.3:1 over the corners (632 to 1475 MHz/V) against a budget of 1.3:1, and is about 1.1 GHz/V at tt rather than 0.8.
- Both come from the ring's frequency per unit of stage current, which at the ceiling current is about 1.7 times higher at ff_cold than at ss_hot. A flat ceiling current cannot hold f(1.1 V) at ss_hot above 560 MHz and f(vdd) at ff below 750 MHz together. We chose coverage, since it is a locked row.
- At ff_hot the curve peaks near 1.1 V (874 MHz) and settles to 838 MHz at vdd, as the ceiling device leaves triode.

## Failures met

**Stalled ring at ss_hot.** With keepers at one eighth of the input inverter (keeper NMOS 0.5/0.15 um against an input PMOS of 4/0.35 um), the ring sat at vctrl = 0 with ph0 and ph2 at 1.04 V on both sides and ph1 and ph3 at 0.18 V, the alternate high/high and low/low state. The keeper NMOS now outdrives the input PMOS about 7 to 1, and the startup bench releases the ring from both polarities of that state.

**Floor spread with strong keepers.** With keepers the size of the input inverters, the frequency at one fixed stage current was 252 MHz at ss_cold and 381 MHz at ff_cold, because keeper contention sets much of the stage delay and scales with device speed. Halving the keepers brought this to about 1.2 to 1.35:1, which the floor budget can absorb.

**Ring too slow at ss_hot.** With regular-Vt inverters the stage at ss_hot and 1.62 V was limited by its own devices, and f(1.1 V) stayed near 400 MHz whatever the current. The ring now uses LVT devices and twice the first widths, and reaches 566 MHz at 1.1 V.

**I/Q error from the first buffers.** With 0.5/1 um first buffers the 30-sample run at tt had a sigma of 1.53 degrees and a 3-sigma low end of -4.98 degrees. Doubling the ring and its starvers left the sigma at 1.41 degrees, so the ring was not the cause. The first buffers went to 2/4 um and the second stage to 4/8 um, which brought the sigma to about 0.4 degrees.

## Tool facts

- signoff simulates with the kit's continuous models in libs.tech/combined. For one netlist the binned models in libs.tech/ngspice gave 521 MHz at 1.1 V at ss_hot and 381 MHz at 0.5 V at ff_hot, where the combined models give 547 and 315 MHz, so corner tuning must use the combined set.
- A `meas` in a control block prints `name = value`, which signoff reads as a figure. Send it to /dev/null (`meas ... > /dev/null`); a failed measure still prints its error and voids the run.
- Tcl's `string is double` accepts `nan`, and wave::load passes it on. The VCO, I/Q and start-up scripts check every value they use and fail on nan or Inf.
- `.ic` without `uic` holds the nodes only while the operating point is found, which is how the startup bench forces the stalled state and releases it. `alterparam` with `reset` re-evaluates the `.ic` expressions and keeps the sample's mismatch.
- A transient with `uic` from a kicked ring at 1.98 V stopped with "timestep too small" at ff_hot. The benches start from the operating point instead.
