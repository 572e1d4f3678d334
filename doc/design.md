# gerfalcon-lo design

The macro is a type-II charge-pump PLL. A four-stage differential ring VCO runs at the LO frequency, 400 to 500 MHz, and a 32-to-63 modulus chain divides it down to the 10 MHz reference. The loop filter is passive and second order. I and Q are taken from ring taps two stages apart.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA into the macro from the chip's reference |
| ref_in | input | 10 MHz reference, full swing |
| rst_n | input | low clears the PFD and the divider logic, so vctrl holds |
| p[4:0] | input | channel, N = 32 + P, P = 8 to 18 for 400 to 500 MHz |
| i_p, i_n, q_p, q_n | output | LO, each for about 100 fF |
| vctrl | analog | control node, brought out for test only |

## Bias (lo_bias)

The 10 uA on ibias enters one stacked mirror (a 4/4 um device under an 8/1 um device, both gates on ibias). Two copies of the stack sink 10 uA each, one from the pump's reference input (iref_cp) and one from the VCO's floor input (ifloor). They hold their current down to about 0.3 V at every corner. There is no self-biased reference in the macro, so nothing needs a start-up circuit.

## Charge pump (lo_cp)

Each pump source is always on, and the PFD only steers it, either to out (vctrl) or to dum. The unity-gain buffer holds dum at vctrl, so a source that is switched back to out finds its drain where it left it and shares no charge with the filter.

The up source is ten 40/1 um PMOS units and the down source ten 20/2 um NMOS units, 40 um2 each. The up reference is a replica of one unit at one tenth of the output stack (source, cascode and a switch held on) and carries the 10 uA from lo_bias. The down reference is a second replica, four PMOS units feeding four NMOS units at 40 uA, so that a single unit's mismatch does not set Idn. Self-cascode generators bias the cascode gates about 0.2 V above each source. The vcn generator is fed from a PMOS copy without a cascode, so every bias current traces back to lo_bias and the bias loop has no zero-current state.

The buffer is a folded cascode with two input pairs. A native nfet_03v3_nvt pair (L = 0.6 um, 200 uA tail) covers the whole control range at 1.62 V and -40 C, where regular or low-Vt pairs leave a hole near 0.6 to 0.7 V. A pfet_01v8_lvt pair (100 uA tail) adds gain at the bottom of the range. The pairs fold into 240 uA top sources and a cascoded NMOS mirror. About 10 pF of MIM on dum sets the dominant pole, and it also holds dum through the switching.

## Loop filter (lo_lpf)

R1 is two 3.6 kOhm res_high_po segments in parallel (about 1.8 kOhm) in series with C1, 500 pF, and C2 is 40 pF, all to vss. Both capacitors are cap_mim_m3_1 in 30 x 30 um units, about 270,000 um2 in all.

The values come from the second-order charge-pump PLL equations, with the Kvco that the VCO gives (0.63 GHz/V at ss_hot, 1.14 at tt, 1.48 at ff_cold):

    wn = sqrt(Icp Kvco / (2 pi N (C1 + C2)))     (Kvco in rad/s/V)
    zeta = (R1 C1 / 2) wn

At tt and N = 45 this gives fn = 345 kHz and zeta = 0.98, for a closed-loop bandwidth of 0.84 MHz. The bandwidth runs from 0.53 MHz (ss_hot, N = 50, R1 high) to 1.03 MHz (ff_cold, N = 40, R1 low). These follow from the two equations above; the sampled loop's gain and phase margins at every corner and N belong to the model bench, which is not built yet.

C2 is larger than the plan's 10 pF because of the ripple row. The ripple is taken over the first ten locked cycles, and a locked cycle may still carry up to about 0.75 ns of phase error. 100 uA for 0.75 ns moves 40 pF by under 2 mV.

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

Every ring node drives the same three-inverter chain (2/4, 4/8 and 8/16 um), so all eight nodes see the same load and the I/Q spacing depends on matching alone. i_p, i_n, q_p and q_n come from the ph0n, ph0p, ph2n and ph2p chains, so Q lags I by two stages, 90 degrees. clk_div is the ph1p chain's output; the other unused chains end in their own wire load.

## PFD (lo_pfd)

Two static flip-flops of six NAND gates each, with D held high, are clocked by identical two-inverter buffers on ref and fb. A NAND of their outputs, one inverter and a NOR with the inverted rst_n drive the common clear, which gives a reset pulse of 265 to 585 ps over the corners. rst_n low holds both outputs at 0, so both pump sources park in dum. Each output leaves through an inverter on the true side and an always-on transmission gate on the complement side, then through equal drivers, so that up and upb cross within about 15 ps.

## Prescaler (lo_presc)

A two-flop TSPC state machine clocked at the VCO frequency. With A and B as the flop states, the next A is NOR(A, B) and the next B is A and p0 and mod_in, so the cell divides by 3 for one output period when p0 and mod_in are both high, and by 2 otherwise. fo rises on the same clock edge that samples mod_in and p0.

## Divider logic (rtl/lo_divider.sv)

The remaining cells of the modulus chain are one synchronous down-counter clocked by fo, in place of four rippled 2/3 cells, so that the logic has one clock for the flow. It counts 16 + P[4:1] fo periods per division and asks the prescaler for one divide-by-3 period when P[0] is set, which gives 2 (16 + P[4:1]) + P[0] = 32 + P VCO cycles. P is taken when the count reaches zero. mod1 and p0q are registered one fo period ahead of the period they stretch. div_out rises at the start of each division and falls half way. A two-flop synchroniser releases the reset.

In ngspice the logic runs in Icarus through d_cosim (spice/lo_divider.spice). Input bridges switch at vdd/2 with 10 ps of delay, output bridges give 50 ps edges, and the d_cosim delay stands for the clock-to-output of sky130_fd_sc_hd__dfrtp_1 from the kit's Liberty: 0.36 ns at tt_025C_1v80, 0.77 ns at ss_n40C_1v60 and 0.23 ns at ff_n40C_1v95, chosen in the deck by vdd. Each output passes a kit inverter before it reaches an analog block.
