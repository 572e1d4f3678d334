# Tool notes

Facts about the tools that cost time to find here, beside the ones the team already shares.

## ngspice

- `stop when` works in batch mode, and `resume` continues the run. A condition that already holds fires again at the next step after `resume`, so delete the breakpoint (`delete all`) or arm it only once the condition is false.
- A control block can read a figure back from a script through an ASCII raw file: the script writes one vector with type `notype` and a trailing blank line, and `load` makes it a new plot. Go back with `setplot tran1` before `resume`.
- `meas` in a control block prints `name = value`, which signoff reads as a figure. Send such measures to /dev/null.
- In a control block, `wrdata name_$level.txt` reads a variable called `level.txt`. Write `name_{$level}.txt`.
- A vector from an op run is gone once a dc run makes a new plot. Copy it into a variable first (`set supply = $&supply`).
- `.ic` without `uic` holds the nodes only while the operating point is found, and then frees them. `alterparam` with `reset` re-evaluates the `.ic` expressions and keeps the sample's mismatch.
- nfet_03v3_nvt has model bins for L from 0.5 to 0.908 um only; L = 1 um stops ngspice with "could not find a valid modelname".
- ngspice sets trtol to 1 for the whole circuit when it holds XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), so `.options trtol` has no effect there. `set xtrtol=7` in the control block puts it back. The print step of `tran` also bounds every step.
- A `.control` block inside an `.include`d file runs, before the deck's own block. spice/loop_options.spice uses this to give the lock and divchain decks one set of simulator settings, with `set xtrtol=7` among them.
- `rusage all > file` writes ngspice's time and iteration counts to a file, out of the run log.
- On the whole loop, dynamic gmin stepping fails and the true gmin stepping that follows reports success on a state that is no DC solution (ibias at 11 mV with 10 uA flowing in, latches at half the supply); the transient then settles the circuit. `.nodeset v(ibias)` did not change that, and `.options gminsteps=0` (source stepping alone) failed.
- reltol moves a ring oscillator's simulated frequency: on the whole loop, 2e-3 against 1e-3 moved the locked vctrl by 3 mV (about 0.7% of frequency), 5e-4 by 0.7 mV. A larger step bound changed nothing, and gear integration ran slower.
- For the whole loop, `set xtrtol=7`, a 50 ps step bound, `bypass=1` and `klu` ran about three times faster than the defaults on the same trajectory. `reltol=3e-3` was faster still but changed the acquisition. About two thirds of the time goes into loading the devices.
- Each sky130 transistor adds about five equations (its internal nodes), and costs load and factoring time whether it switches or not: on the whole loop an idle extra copy of the PFD's 104 transistors made a run 67% slower. Fewer instances is the first speed-up.
- Magic's `ext2spice merge conservative` merges extracted devices that share all four nets and their size into one with `M=`, and gives it the first unit's diffusion areas. The sky130 models draw mismatch with an area of w l mult and ignore M, so a merged device needs `mult=` equal to its M, or a mismatch run gives the whole group one unit's mismatch. On the pump core it left 48 transistors of 163, and the loop ran within 0.74 mV of the unmerged netlist. signoff accepts such a netlist as `extracted =` once it matches the schematic.
- trtol 14 (`set xtrtol=14`) takes a third fewer timepoints than 7 on the whole loop, with the lock figures within a cycle. A ring's simulated frequency moves with trtol by up to about 1% (against trtol 1, at 7 and at 14 alike).
- `compose v values -1n -0.5n` reads a run of negative values as one subtraction (-1.5n). Put each negative value in parentheses.
- `alter @v1[pwl] = [ $&vec ]` sets a PWL from a vector, but stops with "alter: too many args" somewhere between 400 and 1000 numbers. A PWL altered while a transient is stopped sets no breakpoints after `resume`; one altered before the run with `alter @v1[r] = 0` repeats its breakpoints every repetition, which makes a zero-volt PWL a cheap grid of breakpoints over chosen windows.
- The current through a voltage source that holds a node is no state that the truncation error checks, so it sets no step. With a 0.5 ns bound its integral over a pump pulse was off by several fC, and trapezoidal integration rang on it (alternating signs from step to step); gear stopped the ringing.
- A transient that needed gmin stepping for its operating point printed "Too many iterations without convergence" at its first `stop when`, and resumed from it as from every later stop.

## signoff

- A bench's `minutes` is a time-out in wall minutes, so a run on a loaded machine can meet it where its CPU time would not: a lock run at reltol = 5e-4 stopped at 45 minutes with four runs sharing eight cores.
- A stretch row whose bench does not exist is only noted, so it fails nothing, and a pending row NAME:spec:ROW for it fails the run ("nothing fails under the pending row"; seen with signoff 1.6c, while the previous landing's CI passed with the same rows). List such a row under a key of the project's own.
- `signoff run` starts its runs in the order of the rows, the included file's first, all cores at once; a configuration of its own, started in the background, is the way to start the longest runs first.
- `signoff sim` runs mismatch samples, and the values of a row's `at`, in parallel over every core unless `-j` is given, and empties its output folder on every run (give each run its own `--out` to keep tables).
- Device internals such as `@m.xcp.xmup_src0.msky130_fd_pr__pfet_01v8[vdsat]` are reachable while a block is simulated from its schematic. An extracted netlist renames the devices.
- signoff simulates with the kit's continuous models in libs.tech/combined. The binned models in libs.tech/ngspice gave noticeably different corner frequencies for the same VCO, so tune with the combined set.
- Tcl's `string is double` accepts `nan` and `Inf`; scripts/wave.tcl refuses both.

## Icarus

- `$isunknown` on a concatenation returned 1 with every bit known (Icarus 13); on a plain vector it works. The divider benches test each output on its own.
