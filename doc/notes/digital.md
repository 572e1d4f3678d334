# PFD, prescaler and divider logic notes

## Design

lo_pfd is the usual pair of D flip-flops with D held high. Each flop is the six-NAND edge-triggered circuit with its clear input, reduced for a constant D, so it is fully static and holds its state through the 100 ns reference period at every corner. Both inputs pass identical two-inverter buffers. A NAND of the two outputs, one inverter and a NOR with the inverted rst_n drive the common clear (clr_n), so rst_n low holds up and dn at 0. Each output leaves through an inverter on the true side and an always-on transmission gate on the complement side, followed by equal drivers, with a weak cross-coupled pair holding the two crossings together.

lo_presc is a two-flop TSPC state machine clocked at the VCO frequency. With A and B as the flop states, the next A is NOR(A, B) and the next B is A and p0 and mod_in, so the cell counts by 2 and by 3 for one output period when p0 and mod_in are both high at the clock edge that takes A low. The logic of each flop is merged into its first TSPC stage. fo is a buffered copy of the inverted A, so fo rises on exactly the clock edge that samples mod_in and p0.

lo_divider is one synchronous down-counter clocked by fo, not a chain of 2/3 cells. It counts 16 + P[4:1] fo periods per division and asks for one divide-by-3 period when P[0] is set, so a division holds 2 (16 + P[4:1]) + P[0] = 32 + P VCO cycles. P is taken when the count reaches zero. mod1 and p0q are registered on fo one period ahead of the fo period they stretch, so the prescaler sees them two VCO periods (the shortest fo period) after they were launched, less its own clock-to-fo delay and setup. div_out is registered on fo, rises at the start of each division and falls half way through. A two-flop synchroniser releases the reset.

spice/lo_divider.spice holds lo_divider_ams: input bridges at vdd/2 with 10 ps delay, the d_cosim instance, output bridges with 50 ps edges, and one kit inverter (0.84/1.68 um) on each output. The wrapper inverts its outputs so that mod1, p0q and div_out keep their logic polarity after the inverters. Each deck carries the d_cosim model line, because only decks have $ROOT expanded:

```
.model lo_divider_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/lo_divider_cosim.vvp"]
+ delay={vdd < 1.7 ? 770p : vdd > 1.9 ? 230p : 360p}
```

The delay is the clock-to-Q of sky130_fd_sc_hd__dfrtp_1 from the kit's Liberty, the slower of rise and fall at 0.053 ns clock slew and 3.5 fF load: 0.36 ns at tt_025C_1v80, 0.77 ns at ss_n40C_1v60 (the slower temperature at 1.60 V) and 0.23 ns at ff_n40C_1v95 (the faster temperature at 1.95 V). `make` compiles the logic into build/lo_divider_cosim.vvp with Icarus.

## Results

Scratch benches run through `signoff sim` on a scratch configuration outside the project. The divider chain bench drives lo_presc from a pulse with 100 ps edges through two kit inverters and wires it to lo_divider_ams, stepping P through 8, 9, 17 and 18 in one run. The PFD bench drives ref from 50 Ohm with 0.5 ns edges and fb through the divider's output inverter, with 15 fF on each output.

| Corner | Clock | VCO cycles per div_out period, P = 8, 9, 17, 18 | First period after rst_n release | Prescaler power (uW) |
|---|---|---|---|---|
| tt | 450 MHz | 40, 41, 49, 50 | 40 | 38 |
| tt | 750 MHz | 40, 41, 49, 50 | 40 | not measured |
| ss_cold | 450 MHz | 40, 41, 49, 50 | 40 | not measured |
| ss_cold | 750 MHz | 40, 41, 49, 50 | 40 | not measured |
| ss_hot | 750 MHz | 40, 41, 49, 50 | 40 | 53 |
| ff_hot | 750 MHz | 40, 41, 49, 50 | 40 | 99 |
| ff_cold | 750 MHz | 40, 41, 49, 50 | 40 | not measured |

Each count is the same in the second and third period after every change of P.

| Corner | up at zero phase (ps) | dn at zero phase (ps) | Worst up/upb or dn/dnb crossing skew (ps) | PFD power (uW) |
|---|---|---|---|---|
| tt | 353 | 407 | 14 | 9.0 |
| ss_hot | 503 | 585 | 16 | 7.5 |
| ss_cold | 472 | 570 | 7 | 7.4 |
| ff_hot | 307 | 339 | 18 | 18.7 |
| ff_cold | 265 | 288 | 10 | 11.2 |

Zero phase means ref and fb crossing vdd/2 at the PFD pins within 35 ps of each other. The ref path is slower than the fb path by about 70 ps at tt and 130 ps at ss_cold, because of the 0.5 ns reference edges, so dn is the longer pulse there. With ref leading by 1.02 ns at tt, up is 977 ps wider than dn, and with fb leading by 0.98 ns, dn is 1063 ps wider than up. With rst_n low both outputs stay below 0.5 mV at every corner while ref and fb run.

## Failures met

**d_cosim run stopped with "Timestep too small".** Some runs stopped exactly at a d_cosim output event, with the step down to about 6e-24 s, which is near the rounding step of a double at 240 ns. The failing event was an ordinary div_out edge, and moving the d_cosim delay or the clock source moved the failure with it. Tighter tolerances, gear integration, slower bridge edges, a series resistor after the bridge and a sine clock did not help, and a 2 ps maximum step did. Setting `minbreak=1e-15` removed it in both cases that failed (an ideal clock at 4.4 ns, and the chain bench at 450 MHz), so every deck with d_cosim needs that option.

**Reset pulse too long.** The first reset path had five inverters at L = 0.3 um and gave 750 ps at tt. One inverter at L = 0.15 um brings the pulse to about 360 ps at tt and the corners within 265 to 585 ps, after the inverter went to 1.26/2.52 um and the NOR pull-down to 2.5 um.

**Complement crossing late.** With a 0.84 um PMOS in the transmission gate, upb fell 22 ps after up rose. A 1.26 um PMOS brings both edges within 14 ps at tt.
