# gerfalcon-lo datasheet

<!-- Written by scripts/datasheet.py (make datasheet) from a sign-off run; edit the generator, not this file. -->

gerfalcon-lo is a hard integer-N charge-pump PLL macro on SKY130. It gives a receiver a quadrature local oscillator from 400 to 500 MHz in 10 MHz channels, locked to a 10 MHz reference, from -40 to 125 C and 1.62 to 1.98 V. A four-stage differential ring VCO runs at the LO frequency and a 32-to-63 modulus chain divides it down to the reference. The loop filter is passive and second order, and I and Q are taken from ring taps two stages apart. While rst_n is low the filter is preset to about 0.8 V, near the lock point.

The figures below are those of one sign-off run, named under every table and plot. The pump core lo_cp is drawn, and the benches that hold it simulate its extracted netlist. Every other block is simulated from its schematic with estimated wire loads. No figure is trimmed, because the macro has no trim. doc/design.md describes the blocks and the loop.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA into the macro from the chip's reference |
| ref_in | input | 10 MHz reference, full swing |
| rst_n | input | low clears the PFD and the divider logic and presets the filter to about 0.8 V |
| p[4:0] | input | channel, N = 32 + P, P = 8 to 18 for 400 to 500 MHz |
| i_p, i_n, q_p, q_n | output | LO, each for about 100 fF |
| vctrl | analog | control node, brought out for test only |

Port order of the subcircuit (spice/lo_pll.spice): vdd vss ibias ref_in rst_n p4 p3 p2 p1 p0 i_p i_n q_p q_n vctrl.

*Run: CI run at commit 75ff281*

## Operating conditions

Every row is judged at these five corners unless its row says otherwise. ibias takes 10 uA and ref_in a full-swing 10 MHz clock.

| Corner | Devices | vdd (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | typical |
| ff_cold | ff | 1.98 | -40 | low | low |
| ss_cold | ss | 1.62 | -40 | high | high |
| ss_hot | ss | 1.62 | 125 | high | high |
| ff_hot | ff | 1.98 | 125 | low | low |

*Run: CI run at commit 75ff281*

## Characteristics

Min and max are taken over every corner and condition of a row, with the place where each occurs. Typical is the tt figure. A mismatch row gives the mean less and plus three sigma of its samples. A row with no figure in this run is left blank with its verdict, and "pending" marks a row that signoff/pending lists as open. Source says which netlist gave the figure.

| Row | Parameter | Unit | Min | Typical (tt) | Max | Limit | Source | Verdict |
|---|---|---|---|---|---|---|---|---|
| lock_typical | Lock from vctrl = 0.8 V at N = 40 and 50, typical corner | cycles | 31 (tt n=50) | 48 (n=40), 31 (n=50) | 48 (tt n=40) | at most 80 | schematic, lo_cp extracted | met |
| lock | Lock from vctrl = 0.8 V at N = 40 and 50, extracted core in the loop | cycles | 12 (ss_cold n=40) | 48 (n=40), 31 (n=50) | 62 (ss_cold n=50) | at most 80 | schematic, lo_cp extracted | met |
| ripple | Control-voltage ripple at lock, extracted core in the loop | mV | 1.26 (ss_hot n=40) | 1.569 (n=40), 1.66 (n=50) | 1.878 (ff_hot n=50) | at most 3 | schematic, lo_cp extracted | met |
| power | Power of the transistor blocks at 450 MHz | mW | 4.096 (tt n=45) | 4.096 | 4.096 (tt n=45) | at most 10 | schematic, lo_cp extracted | met |
| cp_mismatch | Up/down current mismatch over 0.5 to 1.1 V of output, extracted | % | -0.1773 (ff_hot) | -0.1368 | -0.1337 (ss_cold) | -3 to 3 | schematic, lo_cp extracted | met |
| cp_mismatch_mc | Up/down current mismatch, mean plus and minus 3 sigma of a mismatch run | % | -2.914 (tt, 3sigma of 30 samples) | -2.914 to 3.865 (3sigma of 30 samples) | 3.865 (tt, 3sigma of 30 samples) | -6 to 6 | schematic, lo_cp extracted | met |
| buffer_pm | Buffer phase margin on its idle-branch load across the control range | deg | 81.58 (ff_cold) | 83.43 | 84.88 (ss_hot) | at least 60 | schematic, lo_cp extracted | met |
| vco_low | VCO frequency at vctrl = 0.5 V, schematic with wire loads | MHz | 232.2 (ss_hot) | 246.9 | 320 (ff_hot) | at most 400 | schematic | met |
| vco_high | VCO frequency at vctrl = 1.1 V, schematic with wire loads | MHz | 566.3 (ss_hot) | 776.6 | 991.7 (ff_cold) | at least 500 | schematic | met |
| iq_error | I/Q phase error at 450 MHz, mean plus and minus 3 sigma of a mismatch run | deg | -1.368 (tt, 3sigma of 30 samples) | -1.368 to 1.07 (3sigma of 30 samples) | 1.07 (tt, 3sigma of 30 samples) | -4 to 4 | schematic | met |
| bias_startup | VCO bias start-up after the supply ramp, both temperature ends | ns | 374.6 (ff_cold temp=125) | 532.6 (temp=-40), 453.6 (temp=125) | 639.6 (ss_cold temp=-40) | at most 1000 | schematic | met |
| vco_startup | VCO start-up after the supply ramp, both temperature ends | ns | 812.5 (ss_cold temp=-40) | 814.4 (temp=-40), 822.7 (temp=125) | 822.7 (tt temp=125) | at most 1000 | schematic | met |
| model_lock | Model lock time against the transistor loop at the same corner, from the lock row's own run at N = 50 | % | 0 (tt n=50) | 0 | 3.23 (ff_cold n=50) | at most 25 | model against the transistor loop; schematic, lo_cp extracted | met |
| ref_spur | Reference spur, model fed with the extracted ripple | dBc |  |  |  | at most -50 (stretch) | model | not in this run, pending |
| inband_pn | In-band phase noise at 100 kHz, model estimate | dBc/Hz | -77.87 (ff_cold) | -76.51 | -75.05 (ss_cold) | at most -90 (stretch) | model | missed (stretch), pending |
| divider_bench | Self-checking bench of the divider logic |  | 0 (one run) | 0 | 0 (one run) | at most 0 | configured | met |
| divider_reset | Unknown outputs after reset, Icarus |  | 0 (one run) | 0 | 0 (one run) | at most 0 | configured | met |
| flow_setup | Worst setup slack at the slow Liberty corner, 5% derate, 250 MHz | ns | 1 (one run) | 1 | 1 (one run) | at least 0 | configured | met |
| flow_hold | Worst hold slack at the fast Liberty corner, 5% derate | ns | 0.144 (one run) | 0.144 | 0.144 (one run) | at least 0 | configured | met |
| flow_violations | Routing and DRC violations left by the flow |  | 0 (one run) | 0 | 0 (one run) | at most 0 | configured | met |
| preset_level | vctrl after rst_n has been low for 5 us with the filter empty | V | 0.781 (ff_hot) | 0.8213 | 0.8213 (tt) | 0.7 to 0.95 | schematic | met |
| preset_drift | vctrl moved by 100 ns of reset from 0.8 V, the lock bench's start | mV | -0.6943 (ff_hot) | 1.269 | 1.426 (ff_cold) | -10 to 10 | schematic | met |
| preset_leak | Current into the filter with rst_n high, vctrl from 0 V to vdd | nA | 0.2499 (ss_cold) | 0.2928 | 7.023 (ff_hot) | at most 100 | schematic | met |
| divchain_miscount | VCO cycles per division minus N, vctrl ramped from 0 V to vdd under the loop's simulator settings, odd and even P | cycles | 0 (tt n=41) | 0 (n=41), 0 (n=50) | 0 (tt n=41) | exactly 0 | schematic | met |
| pfd_gain | Charge per cycle against fb offset within 50 ps of zero, over the pump current from the 0.5 to 1 ns steps |  | 1.209 (ss_hot) | 1.223 | 1.252 (ss_cold) | 0.8 to 1.5 | schematic, lo_cp extracted | met |
| pfd_null | fb offset at which the net charge per cycle is zero | ps | -5.22 (ss_cold) | -1.07 | -0.18 (ff_hot) | -20 to 20 | schematic, lo_cp extracted | met |
| pfd_dead_zone | Least charge step between neighbouring fb offsets 10 ps apart within 50 ps of zero, over the pump current times the step |  | 1.008 (ff_cold) | 1.079 | 1.172 (ff_hot) | at least 0.8 | schematic, lo_cp extracted | met |
| pfd_charge_late | Charge per cycle into vctrl with fb 1 ns late | fC | 102.7 (tt) | 102.7 | 104.1 (ss_cold) | 80 to 150 | schematic, lo_cp extracted | met |
| pfd_charge_early | Charge per cycle into vctrl with fb 1 ns early | fC | -103.2 (ss_cold) | -102.3 | -102.1 (ss_hot) | -150 to -80 | schematic, lo_cp extracted | met |
| model_lock_odd | Model lock time against the transistor loop at N = 45, from the power row's own run | % | 5.41 (tt n=45) | 5.41 | 5.41 (tt n=45) | at most 25 | model against the transistor loop; schematic, lo_cp extracted | met |
| model_sweep | Values of N from 40 to 50 at which the model, started from 0.8 V, does not lock at N x 10 MHz | values of N | 0 (tt) | 0 | 0 (tt) | at most 0 | model | met |
| flow_half_ceiling | Worst setup slack of the routed logic with fo at half the VCO ceiling, each corner's Liberty and ceiling, mod1 and p0q due two VCO periods less 1.0 ns after fo | ns | 0.288 (one run) | 0.288 | 0.288 (one run) | at least 0 | configured | met |
| cp_mismatch (lo_cp) | Up/down current mismatch over 0.5 to 1.1 V of output, pump core alone, extracted | % | -0.1776 (ff_hot) | -0.1368 | -0.1335 (ss_cold) | -3 to 3 | extracted layout | met |
| lock_from_zero (lo_pll_powerup) | Lock at N = 50 from vctrl = 0 V after rst_n is held low for 5 us | cycles | 56 (ss_hot n=50 trelease=5e-06 vstart=0) |  | 61 (ss_cold n=50 trelease=5e-06 vstart=0) | at most 80 | schematic, lo_cp extracted | met |

*Run: CI run at commit 75ff281*

## Curves

![VCO tuning at the five corners (vco bench, vco_curve.txt)](datasheet_vco.png)

VCO tuning at the five corners (vco bench, vco_curve.txt).

*Run: CI run at commit 75ff281*

![Up (solid) and down (dashed) pump currents against output voltage (cp bench, cp_up.txt and cp_dn.txt)](datasheet_pump.png)

Up (solid) and down (dashed) pump currents against output voltage (cp bench, cp_up.txt and cp_dn.txt).

*Run: CI run at commit 75ff281*

![Lock transient at N = 50, at tt and at ss_cold, the corner that locks slowest in the lock row (lock bench, lock_wave.txt)](datasheet_lock.png)

Lock transient at N = 50, at tt and at ss_cold, the corner that locks slowest in the lock row (lock bench, lock_wave.txt).

*Run: CI run at commit 75ff281*

![Sampled loop gain and phase, N = 40 and 50 (model bench, loop_gain_n40.txt and loop_gain_n50.txt)](datasheet_loop.png)

Sampled loop gain and phase, N = 40 and 50 (model bench, loop_gain_n40.txt and loop_gain_n50.txt).

*Run: CI run at commit 75ff281*

![Closed-loop phase noise at N = 45, an estimate, at tt and at ss_cold, the corner with the highest in-band figure, with its parts: the pump, the filter and the VCO's bias path referred to vctrl. Each corner's model bench ran its noise deck at that corner's own lock level and wrote the curve (noise_closed.txt) from the .noise densities with the continuous loop gain, which holds only well below fref/2; the ring's own jitter is left out](datasheet_noise.png)

Closed-loop phase noise at N = 45, an estimate, at tt and at ss_cold, the corner with the highest in-band figure, with its parts: the pump, the filter and the VCO's bias path referred to vctrl. Each corner's model bench ran its noise deck at that corner's own lock level and wrote the curve (noise_closed.txt) from the .noise densities with the continuous loop gain, which holds only well below fref/2; the ring's own jitter is left out.

*Run: CI run at commit 75ff281*

## Layout

![lo_cp layout](lo_cp_layout.png)

The drawn pump core, lo_cp, rendered from build/lo_cp.gds by layout/render.py. The run below judged that GDS (DRC, LVS and extraction in signoff/lo_cp.toml).

*Run: CI run at commit 75ff281*

## Sources

| Configuration | Output read | Verdicts from |
|---|---|---|
| signoff/lo_pll.toml | build/signoff/lo_pll | report.json |
| signoff/lo_cp.toml | build/signoff/lo_cp | report.json |
| signoff/lo_pll_powerup.toml | build/signoff/lo_pll_powerup | report.json |

*Run: CI run at commit 75ff281*
