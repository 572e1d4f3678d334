Design review
=============

The plan was reviewed before design work by readers who had no part in it
and were given only the requirements and the plan. They worked cases by
hand from the kit's model files and Liberty tables. The table keeps each
fault they could show, what was changed, and the run that now covers it.
Rows S1 to S3 come from a second reading of the plan and the
specification, and rows L1 to L5 from runs on the landed design. Rows T1
to T7 come from a review of the second and third landings with scratch
runs on a copy, and rows P1 to P4 from a reading of the changed plan that
followed it. Rows T9 to T12 come from a layout review of the drawn pump
core, and T13 from a reading of the published figures. T2, T3 and T8 (the
locked-state spur and the supply path) are still open and have no row yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - With a constant-gm floor and 0.5 GHz/V, no floor size met both
       coverage rows: f(0.5 V) at ff_hot came out far above 400 MHz or
       f(1.1 V) at ss_cold far below 500 MHz.
     - blocks vco_low, vco_high, lock
     - The floor comes from the fixed 10 uA ibias (about 250 MHz), the
       V-to-I adds about 0.8 GHz/V above its threshold, and coverage is
       budgeted 10% inside the rows at each corner.
     - vco bench at all five corners, vctrl in 0.1 V steps (rows
       vco_low, vco_high)
   * - R2
     - A constant-gm pump current spans about 50 to 210 uA over corners,
       which makes the sampled loop unstable at ff_hot, N = 40, and slow
       at ss_cold, N = 50.
     - blocks lock, ripple
     - Pump and floor both come from the 10 uA ibias pin, so ICP is
       100 uA at every corner. The loop is to be budgeted in sampled form
       at every corner and N.
     - cp bench prints icp_ua at every corner; lock rows at ff_hot N = 40
       and ss_cold N = 50; model bench prints fc, phase and gain margin
       of the sampled loop at N = 40 and 50 at every corner
   * - R3
     - The logic is timed at 250 MHz, but acquisition drives the VCO to
       600 MHz and more, and d_cosim checks no setup time, so every loop
       bench would pass while silicon miscounts.
     - hidden in simulation
     - A ceiling on the stage current bounds f(vdd) to 560 to 750 MHz,
       and the bridges carry the Liberty clock-to-output per corner.
     - vco bench prints f_max_mhz; divchain bench and the flow at half
       the ceiling frequency are pending
   * - R4
     - A 250 to 500 ps reset pulse cannot be built, since gate delay
       spreads about 2.8:1 over corners.
     - degrades margin
     - The budget is 200 to 600 ps, and the lock bench prints pulse_ps.
     - lock bench at every corner (pulse_ps); the model takes the PFD's
       own reset pulse at each corner (model bench, reset_ps)
   * - R5
     - Planted faults on loop benches would add five loop runs each and
       break the CI time aim.
     - CI time
     - No planted fault on a loop bench. A loop run ends at 100 reference
       cycles at the most.
     - loop run time measured at tt and given in the README; the four
       planted faults aim at the vco, cp, lvs and divider benches
   * - R6
     - With rst_n reaching only the divider, the PFD pumps vctrl up while
       reset is held, so the lock bench did not start from 0.8 V.
     - blocks lock (wrong start)
     - rst_n clears the PFD, so both sources park in dum while reset is
       low. The lock bench refuses a run whose vctrl is not 0.8 V within
       10 mV at release. Charged by the pump alone, the 745 pF filter
       then took over 80 cycles to lock from 0 V, so rst_n also drives
       lo_preset, which charges C1 to about 0.8 V from a replica of the
       VCO's V-to-I while reset is low and is cut off at release.
     - lock bench (vctrl at release); preset bench (rows preset_level,
       preset_drift, preset_leak, every corner and the eight crossed
       corners); lock_zero bench (rst_n low for 5 us with vctrl at 0 V,
       N = 50, start checked at time 0), row lock_from_zero at ss_hot
       and ss_cold in CI and at every corner through make lock-zero
   * - R7
     - A loop locked to the wrong N passed the pulse-only lock test, and
       ripple read near zero on a rail.
     - false pass
     - Lock also needs the LO's mean frequency over the ten cycles to be
       n x 10 MHz within 0.1% and vctrl away from both rails; ripple is
       printed only once locked.
     - tcltest cases in tests/cases/lock.test: wrong N, silent PFD,
       silent dn, vctrl at either rail, missing waveform
   * - R8
     - A 1 us supply ramp can start a dead bias through displacement
       current, and the ring was never started from a stalled state.
     - false pass of start-up
     - There is no self-biased core. The ring is released from a forced
       stalled state at vctrl = 0 and 0.5 V beside the ramp, at both
       temperature ends.
     - startup bench (rows bias_startup, vco_startup)
   * - R9
     - Both lock rows use even P, so the prescaler never divides by 3 in
       a loop row.
     - untested path
     - The model bench's loop runs at N = 49, and divchain runs odd P.
     - model bench (lock_error_pct, loop at N = 49), divchain bench at
       N = 41
   * - R10
     - Regular or LVT complementary pairs leave an input range hole near
       0.6 to 0.7 V at ss, 1.62 V, -40 C, where dum stops tracking.
     - risks lock and ripple at ss_cold
     - The NMOS pair is native (nfet_03v3_nvt, L at least 0.5 um).
     - buffer bench at every corner in 0.05 V steps, track_mv at
       1.2 x ICP
   * - R11
     - Pump headroom budgeted at ss_cold misses ss_hot, where saturation
       voltage is largest, so Iup sags above about 0.85 V.
     - blocks cp_mismatch at ss_hot
     - Saturation voltages are budgeted at ss_hot and thresholds at
       ss_cold. The schematic kept at least 63 mV of margin (device
       probes, before the core was drawn).
     - cp bench on the extracted core at every corner (row cp_mismatch
       over 0.5 to 1.1 V); the extracted netlist renames the devices, so
       the margin itself is no longer printed
   * - S1
     - The logic is signed off at 250 MHz but is clocked at up to 375 MHz
       during acquisition, and d_cosim has no setup checks.
     - hidden in simulation
     - The flow bench times the routed logic at half of each corner's
       measured VCO ceiling with mod1 and p0q held to their budget. It
       closes at four corners and misses by 0.45 ns at ss_cold.
     - flow bench (row flow_half_ceiling, in signoff/pending with its
       figure)
   * - S2
     - An even ring held differential only by keepers can latch with
       alternate stages high/high and low/low, a state the ramp and a
       common start never visit.
     - no LO after a brown-out
     - The startup bench forces exactly that state, in both polarities
       and with a few millivolts of imbalance, and requires oscillation.
     - startup bench
   * - S3
     - The mismatch row is for the extracted pump, but the cp and buffer
       benches would still read the schematic once the core is drawn.
     - false pass
     - lo_cp is drawn (layout/lo_cp.tcl) and has its layout key, so the
       lock, cp and buffer benches simulate its extracted netlist.
     - signoff/lo_cp.toml (DRC, LVS, cp_mismatch on the core alone);
       lock, ripple, cp, cp_mismatch_mc and buffer rows in
       signoff/lo_pll.toml
   * - L1
     - The divchain deck with vctrl at 0.4 V on a skewed process counted
       20 VCO cycles a division at N = 41 (257 MHz), and ff_hot at the
       floor did the same, so acquisition from 0.8 V, which undershoots
       toward the floor, was caught there.
     - blocks lock at ff_hot
     - lo_presc: the clock PMOS of each first stage moved next to the
       output, which ends the charge sharing that made the flop toggle
       twice per clock, and weak keepers hold every floating node.
     - divchain bench, vctrl ramped from 0 V to vdd, N = 41 and 50, every
       corner (row divchain_miscount); also at eight crossed corners
       through make crossed
   * - L2
     - At ff_cold the loop settled near 30 times the reference. The
       prescaler's count flipped with the step control (47 with a 10 ps
       bound, 29 to 39 with the loop's bypass, KLU, xtrtol = 7 and 50 ps).
     - blocks lock at ff_cold
     - Same cause and fix as L1. The lock and divchain decks read their
       simulator settings from one include (spice/loop_options.spice),
       so the settings that judge lock are the ones proven on the
       prescaler.
     - divchain bench under the loop's settings, every corner; lock rows
       at ff_cold
   * - L3
     - A clean clone's CI took 3721 s and 434 core-minutes on 8 cores,
       and one locking loop run 19 CPU-minutes, where the README said
       8 minutes and 40 minutes in all.
     - CI may not land on a smaller machine
     - Every run of the lock bench and of the lock_zero bench now
       locks, so none runs to the 100-cycle ceiling. The lock and
       divchain decks write ngspice's rusage to rusage.txt (device load
       is about 60% of a loop run's time). A 100 ps step bound changed
       nothing, gear integration ran slower, and reltol = 2e-3, 31%
       faster, moved the ring's frequency by 0.7% and was not taken
       (doc/design_notes.md). The two lock_zero runs, the longest of CI,
       sit in signoff/lo_pll_powerup.toml, which make signoff starts
       first. After a CI that ran out of its 120 minutes, the drawn
       core's netlist merges its parallel units (48 transistors in
       place of 163) and the loop decks run at trtol 14, proven on the
       prescaler at every corner and within a cycle of trtol 7 on the
       lock rows (doc/design_notes.md). The README gives CI's wall time
       and core-minutes as measured.
     - CI run on a clean clone (README)
   * - L4
     - Bench stimulus was written in seven decks, and the ring-node wire
       load of the VCO benches was missing from the top level.
     - figures from a different circuit
     - One include each under spice/ for the bias source, the LO loads,
       the program pins and the ring wires, which the top level uses too.
     - vco, iq, startup, divchain and lock decks read the same includes
   * - L5
     - Compared with the model, the lock bench's first division after
       release moved vctrl by under 2 mV where it should have moved it
       by about 70 mV: its operating point left the bias off (ibias at
       11 mV), and the bias was still coming up at release.
     - figures from a different start
     - The lock deck starts ibias and the bias cascodes' sources near
       their level by .ic, so the operating point is solved around a
       running bias.
     - lock bench (vctrl at release); model bench at every corner
       (lock_error_pct)
   * - T1
     - CI took 6992 s of its 7200 and about 700 core-minutes. The model
       bench ran five loop runs of its own, ff_cold took 14.5 Newton
       iterations per timepoint against 5.0 at tt, and the LO buffers'
       output edges set the step (the three spare chains about 17% of a
       loop run).
     - nothing more can land
     - One loop run per corner and N carries the model's comparison (the
       lock bench is a command bench that runs the block decks, the loop
       and the model), and the model bench runs no loop. The spare
       chains' output stages are gone, the first two inverters kept on
       every tap. The lock deck ends at 90.5 cycles, and its stopping
       check reads only the tail of the wave. The costly corners come
       first in the locked corner list, and make signoff starts the
       power-up runs and lo_cp beside lo_pll at once, with the tcltest
       cases. ff_cold's loop and divchain runs take a 20 ps step bound,
       set from the deck's own temperature and supply (0.75 of the CPU
       on 1.1 us of the lock deck), and the divchain deck loads fb with
       the detector's input stage only (0.52 of its CPU).
     - CI run on a clean clone, wall time and core-minutes with their
       split (README); ff_cold window tables, the bound's divchain and
       lock runs at ff_cold (doc/design_notes.md)
   * - T4
     - The model was tuned on the run that it is judged against: its
       curve was moved to the loop's own lock point (vco_offset_v, 4.9
       to 19.4 mV), the divider delay was typed in as 0 against 230 to
       770 ps in the deck, and the mismatch sigma was read and never
       used.
     - the model comparison partly circular
     - The offset was the VCO deck's: it measured each step within 20 ns
       of a start with the ring stalled, before the bias settled, and
       read the ring 2.2 to 2.6% fast at tt. The model's VCO deck now
       measures from 40 ns on, and the loop's lock point lies within
       0.81 mV of its curve. The divider delay comes from a
       divider deck (lo_presc and the logic with the lock deck's own
       d_cosim delay, clk_div to fb, 622 to 1476 ps), the pump mismatch is
       a seeded draw from the mismatch samples' sigma, printed, and the
       parameter file names the deck and unit of each number.
     - lock bench lock_error_pct at N = 50, every corner (1.61 to 6.06%),
       with curve_offset_mv; parameter file of every lock and model
       run; tcltest cases param-no-origin, vco-offset-refused and
       mismatch-draw
   * - T5
     - The noise deck held vctrl at 0.8 V at every corner while Kvco was
       taken at the corner's lock point.
     - estimate at the wrong point
     - The model bench reads each corner's lock level for N = 45 from
       its own VCO deck's curve and runs the noise deck there, and stops
       if the deck ran elsewhere. It prints pn_100k_dbchz, the peak of
       the closed-loop curve and its offset, and writes the curve with
       its parts (pump, filter, VCO bias path) from 10 kHz to 10 MHz,
       which the datasheet plots at tt and at the worst corner.
     - model bench pn_100k_dbchz (-77.88 to -75.05 dBc/Hz, peaks -75.80 to -74.67 dBc/Hz at 150 to 266 kHz), pn_peak_dbchz and
       pn_peak_khz at every corner; tcltest cases level-known,
       noise-curve and noise-wrong-level
   * - T6
     - lo_pfd drove the 60 fF up switch pair with inverters sized for
       15 fF: up and upb took 245 to 433 ps from 10 to 90% against 146
       to 238 ps for dn and dnb, up peaked at 90 to 96% of the supply
       inside the pulse, the gain near zero phase error was 1.9 to 2.3
       times Icp / 2 pi, and the net charge crossed zero 28 to 66 ps
       from zero offset. No bench measured charge per cycle.
     - offset and gain error, dead zone unmeasured
     - Every line has two stages (1.68/0.84 um, then 8.4/3.36 um) and a
       dummy of the other pump half's switch gates, so all four lines
       drive the same 70 fF. The pfd_cp bench integrates the pump's
       charge per cycle into vctrl held at the lock level, fb offset
       from -1 to 1 ns, with project rows on the gain near zero, the
       null offset, the least step and the charge at 1 ns either way.
     - pfd_cp bench at every corner (rows pfd_gain, 1.18 to 1.24;
       pfd_null, -3.9 to -2.3 ps; pfd_dead_zone, 1.00 to 1.14;
       pfd_charge_late, 102.7 to 103.8 fC; pfd_charge_early, -103.0
       to -101.6 fC); lock bench at tt, N = 45 (38 cycles, model 39,
       ripple 1.58 mV, pulse_ps 319, 4.094 mW) and at ss_cold, N = 40
       (13 cycles, ripple 1.43 mV, pulse_ps 410)
   * - T7
     - The flow held mod1 and p0q to one VCO period after fo, but
       lo_presc takes them on the VCO edge that raises fo next; the
       count decode's miss at half the ss_cold ceiling (-0.45 ns) was
       real.
     - wrong constraint, open row
     - The budget is two VCO periods less 1.0 ns after fo, from the
       prescaler probe (0.72 ns of overhead at ss_cold, 0.45 ns at
       ff_cold). The count end, the borrow and div_out's half mark are
       registered one fo period early, and the slowest stacked gates are
       kept out of the mapping.
     - make presc-probe at ss_cold and ff_cold; flow_half_ceiling
       (+0.288 ns at ss_cold); divider_bench, divider_reset, divider_pbit
   * - T9
     - lo_cp's supply tracks were 0.32 um and joined their spines through
       one via1: row 6 (568 uA at tt) was fed through one cut on vdd and
       row 2 (599 uA) returned through one on vss, against 0.29 mA per
       cut at 90 C in the kit's LEF. The feeds from one side moved dum -
       out by -1.5 mV, which a capacitance-only extraction cannot show.
     - electromigration, offset
     - Supply tracks of 1.0 and 1.5 um with 18 and 24 cuts at each end,
       2 um spines on both sides mirrored about the rows' axis, two cuts
       on every stub onto a track of 0.7 um or more. At ff_hot and 125 C
       the busiest supply cut carries 25.2 uA and the busiest cut of all
       52.1 uA (tail_n), against 82 uA after derating. The worst drop
       between matched devices is 107.5 uV (mbot_a against mbot_b), which
       moves dum - out by -0.16 mV.
     - current and drop table in doc/design.md (operating point of the
       extracted core at ff_hot, 125 C); ``signoff run
       signoff/lo_cp.toml`` at commit f71b4f3, SIGNOFF PASS, cp_mismatch
       -0.13 to -0.18%
   * - T10
     - up, upb, dn and dnb were labelled 21 to 54 um inside lo_cp, under
       the MIM, so their routes were not in the extraction and a router
       could not reach them.
     - integration
     - Every port is labelled 0.16 um from the cell's edge. vdd, vss,
       iref, out and dum end on their spines at the bottom edge (vdd and
       vss on both supply spines), and up, upb, dn and dnb run along
       their own tracks to the left edge, up beside upb and dn beside
       dnb, with 14 to 19 fF each in the extraction.
     - tests/cases/lo_cp_pins.test in ``make unit`` (every port label
       within 1 um of the boundary); LVS, 9 ports matched
   * - T11
     - Tracks were sorted by name, so out ran beside mid_a (11.1 fF) and
       tail_n (7.9 fF) and dum beside vbn (9.9 fF), and dum's down-switch
       track was 44 um long with eight crossings against out's 39 um with
       one. mtop_a and mtop_b, and mbot_a and mbot_b, had no dummies and
       only mtop_b faced the well edge. The core script was a placer and
       channel router of about 420 lines.
     - symmetry, and a router in a core script
     - The tracks of each channel and the spines are tables in
       layout/lo_cp.tcl (310 lines; the device cells, stubs and
       capacitor are helpers in layout/lo_cp_draw.tcl), and nothing
       chooses a route. out and dum have five 0.7 um tracks each, side
       by side in channels 1, 3, 4 (two) and 5, drawn to the same span with vss shields below, between
       and above them, and side by side spines of one length between
       shields. The buffer's loads sit mirrored about the axis between
       end dummies in rows 2 and 6 (mtp moved to row 5).
     - extracted coupling in doc/design.md: up_d 8.4 and 8.0 fF on out
       and dum, tail_n 4.7 and 5.2, tail_p 3.9 and 4.9, dn_d 3.1 and 2.8,
       out to dum 3.7 fF (8.6 before); LVS with the new dummies
   * - T12
     - ``load lo_cp`` read a stray lo_cp.mag from the working folder into
       the GDS (shown with a planted 2 x 2 um shape).
     - build hygiene
     - Both Magic scripts work in their own scratch folder under build/,
       emptied at the start, and stop with an error when a lo_cp.mag lies
       there or in the folder make runs from.
     - ``make -B layout`` with an empty lo_cp.mag planted in the
       project's root, and again in build/lo_cp_cells: both stop with
       "stray ... remove it" and leave no GDS
   * - P1
     - Without the model's loops CI still came to about 553 core-minutes,
       69 minutes on 8 cores at perfect packing, and two cores cannot
       hold the rows' eleven loop runs within 120 minutes.
     - CI does not land with room
     - The cuts of T1, each measured on its own (doc/design_notes.md);
       block decks before the loop, so a broken block costs seconds. The
       README states that CI needs eight cores.
     - CI run on a clean clone, split in the README
   * - P2
     - With model_lock at N = 40 and 50, ss_cold locks at N = 40 in 11
       cycles, so the model may differ by two cycles only.
     - a met row at risk on noise
     - model_lock reads N = 50, the longer lock at every corner; the
       lock bench prints lock_error_pct at N = 40 too, and the README
       records it.
     - lock bench at N = 50 (model_lock); N = 40 figures in the README
   * - P3
     - Odd P lost its closed-loop model comparison once the run at N = 49
       went.
     - untested path
     - A project row on lock_error_pct at the power run (tt, N = 45),
       and the model alone at every N from 40 to 50 from 0.8 V, which
       must lock at N x 10 MHz.
     - rows model_lock_odd and model_sweep
   * - P4
     - Moving the block decks into the lock bench could drop the
       mismatch run that the model needs.
     - the model stops or loses its mismatch
     - The eight-seed pump run stays with the block decks of both
       command benches.
     - mismatch_sigma_pct in the parameter file of every lock and model
       run
   * - T13
     - The README's lock-from-0 V cells at tt, ff_hot and ff_cold came
       from older trees, and the datasheet labelled the half-ceiling
       slack of -0.447 ns "(tt)" though it was ss_cold's.
     - figures not from the named run
     - CI runs the lock from 0 V at ss_hot and ss_cold only, so the
       other three cells carry "(older tree)" and the commits that made
       them. The datasheet marks a figure from a bench that runs once
       "(one run)", and the README's half-ceiling row gives the slack at
       every corner's Liberty, the least of which (ss_cold) is the row's.
     - README and datasheet tables from one CI run, each other cell
       marked with its run
