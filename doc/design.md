# gerfalcon-lo design

The macro is a type-II charge-pump PLL. A four-stage differential ring VCO runs at the LO frequency, 400 to 500 MHz, and a 32-to-63 modulus chain divides it down to the 10 MHz reference. The loop filter is passive and second order. I and Q are taken from ring taps two stages apart.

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

## Bias (lo_bias)

The 10 uA on ibias enters one stacked mirror (a 4/4 um device under an 8/1 um device, both gates on ibias). Two copies of the stack sink 10 uA each, one from the pump's reference input (iref_cp) and one from the VCO's floor input (ifloor). They hold their current down to about 0.3 V at every corner. There is no self-biased reference in the macro, so nothing needs a start-up circuit.

## Charge pump (lo_cp)

Each pump source is always on, and the PFD only steers it, either to out (vctrl) or to dum. The unity-gain buffer holds dum at vctrl, so a source that is switched back to out finds its drain where it left it and shares no charge with the filter.

The up source is ten 40/1 um PMOS units and the down source ten 20/2 um NMOS units, 40 um2 each. The up reference is a replica of one unit at one tenth of the output stack (source, cascode and a switch held on) and carries the 10 uA from lo_bias. The down reference is a second replica, four PMOS units feeding four NMOS units at 40 uA, so that a single unit's mismatch does not set Idn. Self-cascode generators bias the cascode gates about 0.2 V above each source. The vcn generator is fed from a PMOS copy without a cascode, so every bias current traces back to lo_bias and the bias loop has no zero-current state.

The buffer is a folded cascode with two input pairs. A native nfet_03v3_nvt pair (L = 0.6 um, 200 uA tail) covers the whole control range at 1.62 V and -40 C, where regular or low-Vt pairs leave a hole near 0.6 to 0.7 V. A pfet_01v8_lvt pair (100 uA tail) adds gain at the bottom of the range. The pairs fold into 240 uA top sources and a cascoded NMOS mirror. About 10 pF of MIM on dum sets the dominant pole, and it also holds dum through the switching.

### Layout

layout/lo_cp.tcl draws the core in Magic from the kit's own device generators (`make layout` writes build/lo_cp.gds), with the helpers it shares in layout/lo_cp_draw.tcl, and every bench that holds lo_cp simulates its extracted netlist. That netlist comes from layout/lo_cp_extract.tcl, which `make layout` also runs: Magic extracts the flattened cell with its wiring capacitance and merges the unit devices that share all four nets and their size into one device with a multiplier (M, and mult for the kit's mismatch model, which takes the area from it), which leaves 50 transistors in place of 167 (signoff matches it against the schematic and against Magic's own extraction). Both scripts work in their own scratch folder under build/ and stop with an error when a lo_cp.mag lies in the folder make runs from or in that scratch folder, since Magic's `load` would read it into the drawn cell.

The devices sit in seven rows with metal1 channels between them.

| Row | Contents | Order |
|---|---|---|
| 1 | down source array with its replica units | D U R U U U R U B U R U U U R U D |
| 2 | bias NMOS, buffer mirror, down switches | bias devices, then D mbot_a mcb_a mcb_b mbot_b D centred on the cell's axis, then the out and dum switches mirrored about their cascode |
| 3 | native input pair | D A B B A A X B B A B A D |
| 4 | low-Vt input pair, in its own well on tail_p | D A B B X A A B D |
| 5 | up switches, replica and bias PMOS, the low-Vt pair's tail mtp | out and dum switches mirrored about their cascode |
| 6 | buffer top sources and cascodes | D mtop_a mct_a mct_b mtop_b D, mirrored about the axis |
| 7 | up source array with its replica units | D U R U U G U R U S U R U B U U R U D |

In the source rows U is an output unit, R a replica unit, and B, G and S are bias and generator devices. In the pair rows A and B are the two halves of the pair and X a centre dummy. D is a dummy. Every dummy has all four terminals on its bulk net, so netgen drops it and the schematic holds none; the four end dummies of rows 2 and 6 were added this way and LVS still matches. The eight compensation MIM units lie over rows 2 to 6, with their bottom plates in one metal3 sheet on vss and their top plates joined in metal4 down to the dum spine.

### Wiring

The wiring is written out in the script as a table of tracks for each channel. Channel c lies between rows c and c + 1 and holds the gate tracks of row c, nearest that row, and then the source, drain and ring tracks of row c + 1. Each terminal drops onto its track on a metal2 stub, and metal2 spines beside the rows join the tracks of a net. A track is 0.32 um wide unless the table gives another width: the supplies are 1.0 or 1.5 um, and the nets that carry 100 uA or more (tail_n, tail_p, fb_a, fb_b, ft_a, ft_b, dn_s, dn_d, up_s, up_d, out and dum) are 0.7 um. A stub from a source or drain onto a track of 0.7 um or more has two via1 cuts at each end, and wherever a track crosses a spine of its own net the whole overlap is filled with a via1 array.

vdd and vss each have a 2 um spine on both sides of the rows, innermost on the left and mirrored about the rows' axis on the right, and every supply track runs from one to the other. A mirrored pair such as mtop_a and mtop_b is therefore fed from the same distance on both sides.

out and dum are drawn as a pair. Each has five 0.7 um tracks, in channels 1, 3, 4 (two) and 5, side by side with its partner and drawn to the same span, and vss shields lie below, between and above them. out's track in channel 5 has no stub and stands opposite dum's, which serves mct_b. Their spines are the innermost signal spines, again with a vss shield on each side, and are drawn to the same length, so every track that crosses one crosses the other.

### Ports

Every port is labelled within 0.2 um of the cell's boundary (`make unit` checks 1 um on the GDS, tests/cases/lo_cp_pins.test). The PFD's inputs run along their one track to the left edge, up beside upb and dn beside dnb, so their whole route is in the extraction.

| Port | Layer | Edge | Position (um from the lower left corner) |
|---|---|---|---|
| vdd | metal2 | bottom, both supply spines | 20.0 and 98.3 |
| vss | metal2 | bottom, both supply spines | 22.3 and 96.1 |
| out, dum | metal2 | bottom, own spines | 17.8 and 16.2 |
| iref | metal2 | bottom, own spine | 0.4 |
| dn, dnb | metal1 | left | 80.4 and 81.0 up |
| up, upb | metal1 | left | 185.0 and 184.4 up |

The cell is 99.5 x 272.1 um (27,089 um2), and its extracted wiring adds 3.1 pF over all its nets. The second supply spine, the wide tracks and the shields cost 8,358 um2 against the first drawing.

![lo_cp layout](lo_cp_layout.png)

### Supply current and drop

A capacitance-only extraction shows no IR drop, so the supplies are rated by hand. The currents come from an operating point of build/lo_cp_extracted.spice at 125 C with both sources parked in dum and out held at 0.8 V (a scratch op deck with the kit's corner models, at commit 757ad9a). ff_hot draws 764.8 uA from vdd and ss_hot 761.1 uA, so the table uses ff_hot. Each track is rated as if one of its ends had lost its feed, so it carries its whole row's current through one junction.

The kit's technology LEF for sky130_fd_sc_hd (nominal corner) allows 0.29 mA per via1 cut and 2.8 mA per um of metal1 and metal2 width at 90 C and gives no rule for other temperatures. We derate by Black's equation with a current exponent of 2 and an activation energy of 0.9 eV, which gives exp(-(0.9 eV / 2k)(1/363 K - 1/398 K)) = 0.28 at 125 C, so 0.082 mA per cut and 0.79 mA/um.

| Segment | Width or cuts | Current at ff_hot, 125 C (uA) | Load | Limit at 125 C |
|---|---|---|---|---|
| vss spines, left and right | 2.0 um metal2 | 754.8 (all of vss) | 0.38 mA/um | 0.79 mA/um |
| vdd spines, left and right | 2.0 um metal2 | 764.8 (all of vdd) | 0.38 mA/um | 0.79 mA/um |
| vss track, channel 0 (row 1 sources) | 1.0 um; 18 cuts at each spine | 150.1 | 0.15 mA/um; 8.3 uA a cut | 0.79 mA/um; 82 uA a cut |
| vss track, channel 1 (row 2 sources) | 1.5 um; 24 cuts at each spine | 604.7 | 0.40 mA/um; 25.2 uA a cut | 0.79 mA/um; 82 uA a cut |
| vdd track, channel 4 (row 5 sources) | 1.0 um; 18 cuts at each spine | 127.7 | 0.13 mA/um; 7.1 uA a cut | 0.79 mA/um; 82 uA a cut |
| vdd track, channel 5 (row 6 sources) | 1.5 um; 24 cuts at each spine | 466.7 | 0.31 mA/um; 19.4 uA a cut | 0.79 mA/um; 82 uA a cut |
| vdd track, channel 6 (row 7 sources) | 1.0 um; 18 cuts at each spine | 170.5 | 0.17 mA/um; 9.5 uA a cut | 0.79 mA/um; 82 uA a cut |
| Other vdd and vss tracks (gates, rings, dummies, shields) | 0.32 um; 6 cuts | none | | |
| Worst supply stub (mtn, one of its three source strips) | 0.26 um metal2; 2 cuts at each end | 69.4 | 0.27 mA/um; 34.7 uA a cut | 0.79 mA/um; 82 uA a cut |
| Worst signal junction (tail_n at its spine) | 0.7 um; 4 cuts | 208.3 | 52.1 uA a cut | 82 uA a cut |
| Worst signal stub (mtn's drain strips on tail_n; mdn_dum's drain on dum) | 0.26 um metal2; 2 cuts at each end | 104.2; 100 | 52.1 and 50 uA a cut | 82 uA a cut |

The drop was worked out on a resistor model of the two spines and every supply track crossing them, with the stub currents of each device split over its source strips and both spines fed at their foot, at 0.125 Ohm/sq for metal1 and metal2 (Magic's technology file for the kit). The largest drop is 5.0 mV on vdd at the top of the spines, and it is common to every device on a track. Between matched devices the worst is mbot_a against mbot_b, 107.5 uV, because mtn and the bias devices load the left half of channel 1. Added by hand to mbot_a's source in the extracted netlist, it moves dum - out from -0.228 to -0.385 mV at ff_hot. mtop_a and mtop_b differ by 12.9 uV, the source arrays' output and replica units by under 1 uV, and mr1_src sits 41 uV below the up output units. Fed from the left spine only, mtop_a and mtop_b would differ by 194 uV.

### Coupling on out and dum

From build/lo_cp_extracted.spice at commit 757ad9a, out couples to the nets that both of them pass in the same way: up_d (8.4 fF against dum's 8.0), tail_n (4.7 and 5.2), tail_p (3.9 and 4.9) and dn_d (3.1 and 2.8). out and dum couple to each other by 3.7 fF. dum also lies beside its own buffer devices, where its drain strips alternate with ft_b (21.2 fF) and fb_b (14.7 fF) and pass the gates on vcp (5.6 fF) and vcn (4.4 fF), which out has no counterpart for. Leaving out the supplies and each other, out couples to 35.9 fF of signal nets and dum to 76.8 fF.

### Block and loop figures with this drawing

| Scratch run of `signoff sim signoff/lo_pll.toml` on the core as drawn at commit 757ad9a (later commits change only comments) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| cp: mismatch_pct (%) | -0.137 | -0.145 | -0.134 | -0.177 | -0.173 |
| cp: 3 sigma of 30 samples (%) | -2.91 to 3.87 | | | | |
| buffer: pm_deg | 83.4 | 84.9 | 83.5 | 83.4 | 81.6 |
| lock at N = 45: lock_cycles, ripple_mv, pulse_ps, power_mw, lock_error_pct | 35, 1.99, 260, 4.089, 11.43 | | | | |

## Loop filter (lo_lpf)

R1 is two 3.6 kOhm res_high_po segments in parallel (about 1.8 kOhm) in series with C1, 700 pF, and C2 is 45 pF, all to vss. Both capacitors are cap_mim_m3_1 in 30 x 30 um units, 414 units and about 373,000 um2 in all.

The values come from the second-order charge-pump PLL equations, with the Kvco that the VCO gives (0.63 GHz/V at ss_hot, 1.14 at tt, 1.48 at ff_cold):

    wn = sqrt(Icp Kvco / (2 pi N (C1 + C2)))     (Kvco in rad/s/V)
    zeta = (R1 C1 / 2) wn

At tt and N = 45 this gives fn = 293 kHz and zeta = 1.16. These averaged figures hide the spread at the lock points, which the next section takes up.

C2 is larger than the plan's 10 pF because of the ripple row. The ripple is taken over the first ten locked cycles, and a locked cycle may still carry up to about 0.75 ns of phase error. 100 uA for 0.75 ns moves 45 pF by 1.7 mV, and 40 pF at the low cap corner by 1.9 mV. C1 stays about 15 times C2, so that the C2 pole sits well above the crossover.

### Preset (lo_preset)

At power-up the filter is empty. Charged from 0 V by the pump alone, the 745 pF took about 95 reference cycles to reach the slow corners' lock points, so the loop could not lock within 80 cycles of a long reset (doc/design_notes.md). While rst_n is low, lo_preset now charges C1 to about 0.8 V, the level that the lock rows start from, and it is cut off when rst_n goes high. This departs from the plan, in which vctrl only held during reset.

A 600 uA source (a copy of lo_bias's 10 uA sink under a 1:60 PMOS mirror) feeds a scaled replica of the VCO's V-to-I: 90 units of Mvi (3/1 um) with 22 quarter-length units of its 11 kOhm degeneration in parallel, about 6.7 uA a unit, close to Mvi's own current at 450 to 500 MHz. The replica's level therefore moves with the V-to-I's threshold and sheet resistance, as the lock point does, and a fixed current keeps it off the supply. It reaches the zero node (C1's top plate) through 940 Ohm. After 5 us the filter is within 30 mV of the replica's level (0.809 of 0.839 V at ss_cold, 0.821 of 0.835 V at tt, in scratch runs of the preset bench held 20 us), which is close enough, since the loop locks from 0.8 V at every corner. The source switch (40/0.5 um PMOS) and a switch under the replica (20/0.15 um NMOS) cut both off with rst_n high, so that the filter then sees only the resistor and the switches' leakage. Outside reset the block draws only its 10 uA reference branch (18 uW at 1.8 V); during reset it draws about 610 uA.

Two figures bound the design from either side. A strong preset would move vctrl in the lock bench's 100 ns reset away from its 0.8 V start, while a weak one would not reach its level in 5 us. Feeding C1 rather than vctrl delays the move by R1 C2 (81 ns), so 100 ns of reset moves vctrl by under 1.5 mV. The preset bench (`signoff sim signoff/lo_pll.toml preset`, every corner) prints the level after 5 us from an empty filter (0.781 to 0.821 V), the move from 0.8 V in 100 ns (-0.69 to 1.43 mV) and the leakage into the filter with rst_n high over 0 V to vdd (at most 7.0 nA, at ff_hot); the same bench at the eight crossed corners gives 0.768 to 0.868 V, -0.49 to 3.12 mV and 7.0 nA.

### Sampled loop at the worst corner

The PFD samples the phase once per reference period, which we treat as half a period of delay (50 ns) in the open-loop gain. The open loop is then

    L(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / (N s)) exp(-s T / 2)
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)),   Cs = C1 C2 / (C1 + C2)

and the phase margin is what is left of 180 degrees at the crossover: the zero's lead, less the C2 pole and the delay. Kvco must be taken where the loop locks, not averaged over 0.5 to 1.1 V, because the tuning curve bends at the V-to-I threshold. From the vco bench (`signoff sim signoff/lo_pll.toml vco`, every corner), the slope at 400 MHz is 1.34 GHz/V at ff_cold, against an average of 1.47 GHz/V, and at 500 MHz it is 0.43 GHz/V at ss_hot, where the curve bends toward the ring's top speed.

The tightest case is ss_cold at N = 40, where R1 and C are high (R1 = 2.05 kOhm, C1 = 781 pF, C2 = 50.2 pF) and Kvco at 400 MHz is still 1.01 GHz/V:

| Quantity | Value |
|---|---|
| fn, from wn = sqrt(Icp Kvco / (N (C1 + C2))) | 277 kHz |
| zeta = R1 C1 wn / 2 | 1.39 |
| Zero 1 / (2 pi R1 C1) | 100 kHz |
| C2 pole 1 / (2 pi R1 Cs) | 1.65 MHz |
| Crossover fc, where abs(L) = 1 | 716 kHz |
| Zero's lead at fc, atan(fc / fz) | 82.1 deg |
| C2 pole's lag at fc | 23.5 deg |
| Delay at fc, 360 fc T / 2 | 12.9 deg |
| Phase margin, 82.1 - 23.5 - 12.9 | 45.7 deg |
| Gain margin, at the -180 degree frequency | 12.3 dB |

The same arithmetic over every corner and N gives:

| Corner | N | Kvco at lock (GHz/V) | fc (kHz) | zeta | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|
| tt | 40 / 50 | 1.04 / 1.15 | 677 / 607 | 1.18 / 1.11 | 49.3 / 51.1 | 13.3 / 14.4 |
| ss_hot | 40 / 50 | 0.75 / 0.43 | 553 / 276 | 1.20 / 0.81 | 51.3 / 55.7 | 14.9 / 21.7 |
| ss_cold | 40 / 50 | 1.01 / 0.98 | 716 / 575 | 1.39 / 1.23 | 45.7 / 50.6 | 12.3 / 14.5 |
| ff_hot | 40 / 50 | 0.96 / 1.20 | 562 / 562 | 0.91 / 0.91 | 51.9 / 51.9 | 15.5 / 15.5 |
| ff_cold | 40 / 50 | 1.34 / 1.64 | 758 / 744 | 1.07 / 1.06 | 48.6 / 48.9 | 12.7 / 12.8 |

Every case keeps at least 45 degrees and 12 dB. The delay costs about half as much phase as the C2 pole, so the margin is set by the ratio of the bandwidth to the 10 MHz reference and by C1 / C2. This is a linear estimate. The model bench prints the margins of the impulse-sampled loop, with Icp and Kvco at each lock point and the filter fitted to its own AC run at each corner (CI run at commit 88a9184):

| Corner | N | Kvco at lock (GHz/V) | fc (kHz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|
| tt | 40 / 50 | 1.12 / 1.09 | 732 / 586 | 58.4 / 60.2 | 17.3 / 19.4 |
| ss_hot | 40 / 50 | 0.71 / 0.45 | 549 / 299 | 59.5 / 60.9 | 21.8 / 27.6 |
| ss_cold | 40 / 50 | 1.02 / 0.93 | 708 / 536 | 57.1 / 60.1 | 18.8 / 21.5 |
| ff_hot | 40 / 50 | 1.07 / 1.22 | 669 / 616 | 59.6 / 59.8 | 17.0 / 17.8 |
| ff_cold | 40 / 50 | 1.53 / 1.67 | 868 / 767 | 57.8 / 58.8 | 14.2 / 15.4 |

The sampled loop keeps 5 to 11 degrees more than the hand calculation. In the impulse-sampled form the two integrators pick up no phase from the sampling, and the loss against the continuous loop is about 2 degrees at fc, where the hand calculation charged half a period of delay (360 fc T / 2, 5 to 16 degrees at these crossovers), so the first table is the pessimistic one. The worst case is ff_cold, N = 40, with 57.8 degrees and 14.2 dB.

Two smaller filters were tried first and dropped (doc/attempts/). C1 500 pF with C2 40 pF and R1 1.8 kOhm, the filter of the first landing, gave zeta 0.76 at ff_hot, where the phase error overshot after acquisition and the ripple over the first locked cycles read 5.04 mV at N = 50. Raising R1 to 2.0 kOhm with C2 at 45 pF mended ff_hot but cost phase margin (40 degrees at ss_cold, N = 40), and at ss_hot, N = 50, the loop then met the lock test while vctrl was still settling, so its ripple read 4.44 mV. The larger C1 slows every lock, which matters most for the lock from 0 V (doc/design_notes.md).

## VCO (lo_vco)

The ring has four differential stages with one crossed connection. Each stage has its own top and bottom starving device (pfet_01v8_lvt 64/1 um and nfet_01v8 32/1 um). Each output is pulled down by a strong LVT NMOS from its input and by a keeper NMOS from the other output, and pulled up by a keeper PMOS from the other output and a deliberately weak PMOS from its input.

The weak input PMOS keeps the ring out of its latched state. An even ring of inverting stages can sit with stages 0 and 2 both high and stages 1 and 3 both low. In that state each high output is held up only by its weak input PMOS against the keeper NMOS of the other output, which is about 7 times stronger, so the pair collapses and the keepers split it into a differential state.

The stage current is mirrored 1:8 into every starver from three sources:

| Source | Current | Set by |
|---|---|---|
| floor | 11 uA | a 1.1:1 copy of the 10 uA that lo_bias sinks from ifloor |
| V-to-I | from its threshold up to the ceiling | nfet_01v8 3/1 um over 11 kOhm of res_high_po, copied 3.2:1 |
| ceiling | 110 uA | one PMOS feeding both V-to-I mirror devices, so their sum cannot exceed it |

The floor sets about 210 to 270 MHz at every corner, the V-to-I adds 0.63 to 1.48 GHz/V above its threshold, and the ceiling bounds f(vdd) at 596 to 992 MHz.

## LO buffers (lo_lobuf)

Every ring node drives the same first two inverters (2/4 and 4/8 um), so all eight nodes see the same load and the I/Q spacing depends on matching alone. i_p, i_n, q_p and q_n come from the ph0n, ph0p, ph2n and ph2p chains through an 8/16 um output inverter, so Q lags I by two stages, 90 degrees, and clk_div from the ph1p chain's. The ph1n, ph3p and ph3n chains are read by nothing and stop after their second inverter, which keeps the first inverter's load, and so the ring node's, the same as on the used taps. Their output inverters were dropped because they cost about a sixth of a loop run's CPU and 121 uA at tt and 450 MHz (doc/design_notes.md).

## PFD (lo_pfd)

Two static flip-flops of six NAND gates each, with D held high, are clocked by identical two-inverter buffers on ref and fb. A NAND of their outputs, one inverter and a NOR with the inverted rst_n drive the common clear. With ref and fb rising together, up and dn overlap for 250 to 488 ps over the corners (reset_ps, from the model bench at ss_cold, ss_hot, ff_cold and ff_hot and from the lock bench's block deck at tt, scratch runs at commit 1e14ec6), and the longer pulse, dn, lasts 268 to 571 ps, inside the 200 to 600 ps budget. The same deck (benches/model_pfd.sp) gave 223 to 434 ps and 301 to 601 ps with the first drivers, in scratch runs under signoff's header for each corner. rst_n low holds both outputs at 0, so both pump sources park in dum.

Each flop output splits into an inverter and an always-on transmission gate, held together by weak keepers, so that the true and complement lines cross within about 15 ps. Every one of the four lines then passes two inverters, 1.68/0.84 um and 8.4/3.36 um, into about 70 fF. The loads differ in the pump: up and upb each drive a 32 um PMOS switch pair, dn and dnb an 8 um NMOS pair. So that all four lines are the same circuit into the same load, each also carries a dummy of the other pump half's switch gates inside lo_pfd (an 8 um NMOS on up and upb, a 32 um PMOS on dn and dnb, with source, drain and bulk on their rail). The dummies cost about 4 uW at 10 MHz.

The first drivers were single 1.68/0.84 um inverters sized for about 15 fF, which left the up pair's 60 fF with edges nearly twice as slow as the down pair's. The pfd_cp bench (Verification, "Other figures") then showed what the loop sees: the gain near zero phase error was about twice Icp / 2 pi, and the net charge crossed zero 28 to 66 ps away from zero offset. The table compares the two at every corner, from scratch runs of `signoff sim signoff/lo_pll.toml pfd_cp --corner` at each corner with the extracted lo_cp and vctrl held at the corner's lock level for N = 45 (the first drivers on the tree of commit d979090 with the bench added, the new ones at commit ded2b35).

| Corner | 10 to 90% edge, up / dn pair (ps) | Least swing (% of vdd) | Gain near zero (times Icp) | Null offset (ps) | Least 10 ps step (times Icp) | Charge at fb -1 / +1 ns (fC) |
|---|---|---|---|---|---|---|
| tt, first drivers | 287 / 172 | 93.8 | 2.22 | 47.9 | 1.90 | -126.0 / 101.5 |
| tt, now | 87 / 95 | 101.2 | 1.20 | -2.3 | 1.13 | -101.8 / 102.8 |
| ss_cold, first drivers | 433 / 238 | 90.0 | 1.97 | 28.0 | 1.60 | -136.8 / 102.2 |
| ss_cold, now | 118 / 122 | 101.8 | 1.24 | -3.8 | 1.10 | -103.0 / 103.4 |
| ss_hot, first drivers | 364 / 221 | 93.1 | 2.04 | 55.0 | 1.94 | -130.2 / 102.0 |
| ss_hot, now | 113 / 127 | 101.1 | 1.19 | -3.9 | 1.12 | -101.7 / 103.8 |
| ff_cold, first drivers | 245 / 146 | 90.2 | 2.26 | 40.4 | 2.04 | -122.7 / 101.9 |
| ff_cold, now | 71 / 76 | 101.0 | 1.24 | -2.9 | 1.00 | -101.8 / 102.7 |
| ff_hot, first drivers | 253 / 161 | 92.6 | 1.90 | 66.2 | 1.69 | -122.6 / 101.2 |
| ff_hot, now | 80 / 94 | 100.6 | 1.18 | -3.3 | 1.14 | -101.6 / 103.5 |

A swing above 100% is the overshoot that the switch gates couple back. Both halves of the table come from the same deck, except that the runs with the first drivers laid their grid of breakpoints every 20 ps over the whole edge window, which with the new drivers gave the same charges within 0.2 fC at tt. The gain near zero still reads about 1.2 times the pump current, and falls back to the pump current beyond about 200 ps of offset. The switch gates show most of it. In a scratch run at tt that also timed up and dn at half the supply, the pulse that starts later also ends later, by 5 to 8 ps at 50 ps of offset and 8 to 16 ps at 100 ps and beyond, so within 50 ps of zero the widths at the gates differ by 1.15 times the offset. This points at the flops and their clear rather than at the pump, and we have not looked further. It is inside the pfd_gain row's band of 0.8 to 1.5, which keeps the sampled loop's margins (the row's reason gives the arithmetic).

In the loop at tt and N = 45 (scratch run of `signoff sim signoff/lo_pll.toml lock --corner tt --at n=45` at commit ded2b35) the new drivers locked at cycle 38 against the model's 39 (lock_error_pct 2.63), with 1.58 mV of ripple, a 319 ps reset pulse (pulse_ps) and 4.094 mW. The CI run at commit 2db4613, with the first drivers, gave 35 against 39 cycles (11.43%) and 4.087 mW there. The loop now follows the model, whose detector is linear, more closely, which fits the lower gain near zero.

At ss_cold and N = 40 (`signoff sim signoff/lo_pll.toml lock --corner ss_cold --at n=40`, same commit) the loop locked at cycle 13, as in the CI run at commit 2db4613, with 1.43 mV of ripple (1.56 mV there) and a 410 ps reset pulse. The model took 20 cycles against 19 there (lock_error_pct 53.85, where no row reads N = 40).

## Prescaler (lo_presc)

A two-flop TSPC state machine clocked at the VCO frequency. With A and B as the flop states, the next A is NOR(A, B) and the next B is A and p0 and mod_in, so the cell divides by 3 for one output period when p0 and mod_in are both high, and by 2 otherwise. fo rises on the same clock edge that samples mod_in and p0.

Each flop is a true single-phase chain of three stages (clocked pull-up, precharged evaluate, clocked output). In both first stages the clock PMOS is the device next to the output, so the node between the data PMOS and the clock PMOS cannot share its charge with the output while clk is high. Weak keepers (0.42/1 um) hold the nodes that the clock leaves floating: the precharged a2 and b2 through a PMOS gated by na and nb, and the flop outputs na and nb through a weak inverter from a and b. The cell therefore keeps its state for any clock period, and the divchain bench counts through it from the VCO floor to its ceiling.

## Divider logic (rtl/lo_divider.sv)

The remaining cells of the modulus chain are one synchronous down-counter clocked by fo, in place of four rippled 2/3 cells, so that the logic has one clock for the flow. It counts 16 + P[4:1] fo periods per division and asks the prescaler for one divide-by-3 period when P[0] is set, which gives 2 (16 + P[4:1]) + P[0] = 32 + P VCO cycles. P is taken when the count reaches zero. mod1 and p0q are registered one fo period ahead of the period they stretch. div_out rises at the start of each division and falls half way. A two-flop synchroniser releases the reset.

In ngspice the logic runs in Icarus through d_cosim (spice/lo_divider.spice). Input bridges switch at vdd/2 with 10 ps of delay, output bridges give 50 ps edges, and the d_cosim delay stands for the clock-to-output of sky130_fd_sc_hd__dfrtp_1 from the kit's Liberty: 0.36 ns at tt_025C_1v80, 0.77 ns at ss_n40C_1v60 and 0.23 ns at ff_n40C_1v95, chosen in the deck by vdd. Each output passes a kit inverter before it reaches an analog block.

The logic goes through the kit's stock OpenROAD flow on sky130hd (flow/run.sh) at 250 MHz with a 5% derate, timed with the slow and fast Liberty. The prescaler must see mod1 and p0q one VCO period at its ceiling, less its 0.2 ns setup, after fo. That period follows the corner, so the flow's slow Liberty (ss_100C_1v60) is held to the ss_hot ceiling of about 595 MHz, where mod1 and p0q are due 1.48 ns after fo. Held to the ff_cold ceiling instead (0.78 ns), the slow Liberty misses by 0.55 ns, since its flops alone take about 0.9 ns from clock to output behind a 0.44 ns clock tree. The routed design is then timed once more at each corner with fo at half that corner's ceiling, against the kit's Liberty nearest to the corner. ss_cold is the hard case: its logic is as slow as at ss_hot but its ring is faster (741 MHz), and the count decode misses by 0.45 ns (signoff/pending). The divchain bench counts right up to the ceiling at every corner, but its logic runs in Icarus with one fixed clock-to-output delay, so it cannot show this path.

## PLL model (model/lo_pll_model.sv)

The chip's own simulations use a real-number SystemVerilog model of the macro with the macro's pins (ref_in, rst_n, p[4:0] in, i_p, i_n, q_p, q_n out) and vctrl as a real output. It is event-driven and runs in Icarus (`iverilog -g2012`). The blocks follow their equations:

- The PFD sets up on a rising reference edge and dn on a rising divider edge, and clears both once both are high, after the corner's reset pulse. rst_n low holds both at 0, and an edge that arrives during reset or during the clear is lost, as in lo_pfd.
- The pump puts Iup(vctrl) into the filter while up alone is high, takes Idn(vctrl) while dn alone is high, and gives Iup - Idn while both are. Both come from tables against the output voltage, taken at the event that starts a pulse and held to its end.
- The filter (R1 and C1 in series, C2 across them) is solved exactly between events for a constant current. With Ct = C1 + C2, Cs = C1 C2 / Ct and tau = R1 Cs, a current I moves the charge at the rate I / Ct, and the difference between vctrl and C1's voltage relaxes toward I R1 C1 / Ct with time constant tau.
- The VCO's frequency is its measured f(vctrl), interpolated, and its phase is integrated over quarter periods with the midpoint rule on the exact filter solution. I and Q are square waves a quarter period apart.
- The divider is the logic of rtl/lo_divider.sv itself, behind a behavioural 2/3 prescaler clocked by i_p, so the first division after reset ends on the same VCO cycle as in the circuit.

The model does not contain lo_preset, so the filter holds its start level during reset.

### Parameter file

The model reads its corner's figures from a text file (`+params=FILE`), one record a line, fields separated by spaces and `#` starting a comment.

| Record | Fields | Meaning |
|---|---|---|
| corner | name, process, vdd (V), temperature (C) | where the figures were simulated |
| source | cell, schematic or extracted, file | the netlist that each block's figures came from |
| param | name, value in SI units, unit, the deck that made it | vdd_v, fref_hz, r1_ohm, c1_f, c2_f, reset_s, mismatch_sigma_pct, divider_delay_s |
| table | table name, the unit of each column, the deck that made it | names the deck of the pump and vco rows |
| pump | vout (V), Iup (A), Idn (A) | pump currents against output voltage, vout increasing |
| vco | vctrl (V), f (Hz) | tuning curve, vctrl increasing |

A missing table or parameter, an unknown record or a field that is not a number stops the model with an error. The model bench writes one file per corner (model.params in its run folder), and model/lo_pll_model.params is the file that it wrote at tt, kept as an example. Every number in the file comes from a block deck at that corner, and none from a loop run.

The model draws the pump's up/down mismatch once per run, as mismatch_sigma_pct times a standard normal number from the seed `+seed` (1 unless given), and scales Idn by (1 - mismatch / 100); the log prints the draw. The module parameter mismatch_pct adds to the draw for studies, and the module parameter divider_delay_s adds to the file's divider delay. The divider delay is the time from a rising clk_div edge to the rising fb edge that it causes, through lo_presc, the divider logic with its d_cosim delay at the corner's supply, the bridges and the output inverter; the model puts it between the divider logic and the PFD.

The testbench model/lo_pll_model_tb.sv drives the lock bench's stimulus (reference edges at 50.25 ns plus whole periods, rst_n released at 100 ns, N from `+n`, vctrl from `+vstart`) and writes the lock bench's waveform columns (`+wave=FILE`), so the lock detector of scripts/lock.tcl judges both.

### Model bench

The model bench (scripts/model_bench.sh, a command bench of signoff/lo_pll.toml) simulates the model's parameters at each corner from the same netlists that the other benches use, with these block decks:

| Step | Deck | Result |
|---|---|---|
| pump | benches/cp.sp, extracted lo_cp with lo_bias and lo_lpf | Iup and Idn from 0.5 to 1.1 V |
| mismatch | benches/cp.sp with the kit's mismatch on, seeds 1 to 8 | mismatch_sigma_pct |
| filter | benches/model_filter.sp, AC of lo_lpf | R1, C1, C2, fitted to the impedance |
| PFD | benches/model_pfd.sp, lo_pfd driving the extracted pump | the reset pulse (up and dn both high with ref and fb rising together) |
| VCO | benches/model_vco.sp, lo_vco with lo_bias and lo_lobuf under the loop deck's simulator settings | f(vctrl) from 0 V to vdd in 0.05 V steps, each measured 40 ns after its start |
| divider | benches/model_divider.sp, lo_presc and the divider logic clocked at 450 MHz, the PFD's input stage as the load on fb | divider_delay_s, clk_div to fb |
| noise | benches/model_noise.sp, without KLU, at the lock level of N = 45 on the VCO step's curve | current noise of the pump with both sources in out, voltage noise of the filter and of the VCO's bias path referred to vctrl |

The model bench runs the VCO step first and reads the control voltage at which its curve reaches 450 MHz, and the noise deck then runs at that level, where Kvco is taken too. The lock bench (scripts/lock_bench.sh) runs the same block decks except the noise deck, then the transistor loop, then the model from the loop's own vctrl at release, and lock_error_pct is the difference of the two lock times, in cycles from the same detector, over the transistor loop's. It also prints curve_offset_mv, the loop's locked vctrl less the level at which the VCO deck's curve reaches the same frequency, which checks the VCO deck against the loop and enters nothing. The reference spur is the model's VCO fed with the transistor loop's ripple: the component of vctrl at 10 MHz over its ten locked cycles, after the drift is taken out, times Kvco at the lock point gives the FM index beta, and the spur is beta / 2. The phase noise at 100 kHz adds the pump's noise (its current noise density times the reset pulse over the reference period, referred to the input by 2 pi / Icp and multiplied by N), the filter's and the VCO's (both at vctrl, times Kvco / fm), each shaped by the continuous loop at 100 kHz (scripts/loop.tcl). The bench writes the same sum from 10 kHz to 10 MHz, with its three parts, to noise_closed.txt and prints the peak of the total and its offset (pn_peak_dbchz, pn_peak_khz). The continuous loop gain holds only well below fref / 2, so the curve's top decade is rough. ngspice has no periodic noise analysis, so this is an estimate. It leaves out the ring transistors' own jitter and the reference's noise.

The sampled loop's margins at N = 40 and 50 use Icp and Kvco at each lock point and the fitted filter. The pump delivers a short charge once a reference period, so the sampled open-loop gain is the sum of the continuous gain over all images of the reference, L(f) = sum over k of Lc(f + k fref), which scripts/loop.tcl evaluates in closed form. fc is where abs(L) falls through 1, the phase margin is 180 degrees plus its phase there, and the gain margin is read at fref / 2, where L is real and negative.
