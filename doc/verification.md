# Verification

Every bench is a plain ngspice deck under benches/, run by `signoff` at the five corners of the locked limits (tt; ss at 1.62 V, -40 and 125 C; ff at 1.98 V, -40 and 125 C), with fixed-seed mismatch runs where a row asks for them. A Tcl script under scripts/ reads what the deck wrote and prints the figures. The analog leaves are simulated from their xschem netlists, with the kit's junction areas and estimated wire loads; nothing is drawn yet.

| Bench | Circuit | Stimulus | Figures |
|---|---|---|---|
| lock | whole macro (spice/lo_pll.spice), logic in Icarus through d_cosim | reference from 50 Ohm with 0.5 ns edges, ibias 10 uA with 10 MOhm, rst_n low for 100 ns with vctrl charged to 0.8 V, 100 fF on each LO pin | lock_cycles, ripple_mv, pulse_ps, power_mw |
| cp | lo_bias and lo_cp, out forced over 0.5 to 1.1 V | up alone, then dn alone, steered to out | mismatch_pct, icp_ua, sat_margin_mv |
| buffer | lo_bias and lo_cp idle, out driven with its filter | AC on out at 0.5 to 1.1 V in 0.05 V steps; 120 uA forced into and out of dum | pm_deg, track_mv |
| vco | lo_bias, lo_vco, lo_lobuf | vctrl from 0 V to vdd in 0.1 V steps | f_low_mhz, f_high_mhz, f_max_mhz, kvco |
| iq | lo_bias, lo_vco, lo_lobuf | vctrl searched to give 450 MHz in each sample | error_deg |
| startup | lo_bias, lo_vco, lo_lobuf | vdd ramped from 0 in 1 us; ring released from the alternate stalled state, both polarities, at vctrl = 0 and 0.5 V | bias_ns, vco_ns |
| divchain | lo_bias, lo_vco at vctrl = vdd, lo_lobuf, lo_presc, the logic, lo_pfd as load | N = 41 and 50 | miscount |

## Lock

Reference cycle k is the window from half a period before the k-th rising edge of ref_in after release to half a period after it. A cycle is clean when up and dn each pulse exactly once in it and both pulses are under 1 ns. lock_cycles is the first cycle that starts ten clean cycles in a row over which the LO's mean frequency, from its first to its last rising zero crossing, is n x 10 MHz within 0.1%, and vctrl stays at least 0.1 V from both rails. Over those ten cycles, ripple_mv is the peak-to-peak of vctrl, pulse_ps the mean of the shorter pulse of each cycle (the reset pulse), and power_mw the mean supply current times vdd. A run whose vctrl is not 0.8 V within 10 mV at release fails, and so does a run with no lock.

The deck stops itself. It runs in steps of five reference cycles from cycle 15, runs the lock detector on what it has after each step, and ends once the detector has seen ten locked cycles, or after 100 cycles. The loop run uses device bypass, KLU, trtol 7 in place of the 1 that ngspice sets for circuits with XSPICE devices, and a 50 ps step bound. Together they run about three times faster than ngspice's defaults and follow the same acquisition over the first 200 ns after release. The other benches keep the defaults.

## Other figures

- mismatch_pct is 100 (Iup - Idn) over their mean, at the output voltage where it is largest in magnitude, sign kept. sat_margin_mv is the least drain-source voltage above saturation of the pump's mirror and cascode devices over the sweep, read from the devices' own vds and vdsat.
- pm_deg is the least phase margin of L = T / (1 - T), T = v(dum) / v(out), over the control range. track_mv is the largest abs(v(dum) - v(out)) with 1.2 x ICP forced either way.
- kvco is the slope between the control voltages at which the tuning curve first passes 400 and 500 MHz.
- error_deg is the phase of Q after I minus 90 degrees, from differential zero crossings, averaged over rising and falling crossings.
- bias_ns is the time after which the VCO's floor current stays within 10% of its final value, and vco_ns the time to ten full-swing cycles of i_p, the worse of the ramp and the four releases.
- miscount is the largest departure of the VCO cycles per div_out period from N, sign kept, over four divisions after the first one that follows reset.

The measurement scripts have tcltest cases in tests/cases/ with known answers, worst-case picks in both orders, and missing or garbled input.
