# Charge pump, buffer and bias notes

## Design

lo_bias takes the 10 uA ibias current into one self-cascode stack (a 4/4 um mirror device under an 8/1 um cascode, both gates on ibias) and copies it into two identical stacks that sink iref_cp and ifloor. The sinks hold 10 uA down to about 0.3 V at every corner, so no separate cascode bias is needed.

In lo_cp the iref current enters a replica of the up stack (one 40/1 um PMOS unit, a one-tenth cascode and a one-tenth switch held on) whose drain is the gate line of every PMOS unit. The up source is ten such units, the down source ten 20/2 um NMOS units, each 40 um2. The down reference is a second replica of four PMOS units feeding four NMOS units at 40 uA. The cascode gates come from self-cascode generators (a long device under a copy of the replica cascode), which set about 0.2 V across each source. The vcn generator is fed by a PMOS copy without a cascode, so every bias current traces back to the lo_bias sink and the bias loop has no zero-current state.

The buffer is a folded cascode with a native NMOS pair (nfet_03v3_nvt, 200 uA tail) and a low-Vt PMOS pair (100 uA tail), summed into 240 uA top sources and a cascoded NMOS mirror. Eight 25 x 25 um MIM units (about 10 pF) on dum set the dominant pole. The native pair alone covers 0.5 to 1.1 V at every corner, and the PMOS pair adds gain at the bottom of the range.

## Results

Schematic runs through `signoff sim` on a scratch configuration that adds the `post` scripts.

| Corner | mismatch_pct | icp_ua | sat_margin_mv | pm_deg | track_mv |
|---|---|---|---|---|---|
| tt | -0.14 | 100.7 | 93 | 84.2 | 52 |
| ss_hot | -0.14 | 100.5 | 63 | 85.5 | 68 |
| ss_cold | -0.13 | 99.9 | 75 | 84.2 | 59 |
| ff_hot | -0.18 | 101.4 | 101 | 84.1 | 64 |
| ff_cold | -0.17 | 101.0 | 84 | 82.4 | 41 |

The 30-sample mismatch run at tt gives mismatch_pct with a sigma of 1.02%, so the mean plus and minus 3 sigma is -3.26 to 2.85%.

## Failures met

**Mismatch run out of limits.** With one PMOS copy and one NMOS reference unit in the down path, the 30-sample run gave a sigma of 1.96% and a 3-sigma low end of -6.49%. Each single unit carried its full mismatch into Idn, while the ten-unit sources averaged theirs. The down reference now uses four units on each side at 40 uA, which brought the sigma to 1.02%.

**Parked up cascode near the edge.** At ss_hot with out at 1.1 V and the up source parked, dum sat 67 mV above out because the buffer was sinking 100 uA from a 140 uA native tail, and the up cascode kept only 31 mV of margin. The native tail went to 200 uA (top sources 240 uA, PMOS tail 100 uA), and the PMOS generator device widened from 3 to 3.6 um to move some drop from the source to the cascode. The least margin is now 63 mV.

**Down source margin.** With a 2/1 um generator device the NMOS units kept only 40 to 49 mV of margin. A 1.2/1 um device raised it to about 100 mV.

**PMOS threshold and iref compliance.** pfet_01v8 needs about 1.19 V of gate drive for 10 uA at ss_cold, so a resistor-biased cascode would have left iref near 0.2 V, below the lo_bias sink's compliance. The iref node is therefore the PMOS diode itself, at 0.43 V at ss_cold and 1.08 V at ff_hot.

## Tool facts

- nfet_03v3_nvt has model bins for L from 0.5 to 0.908 um only. L = 1 um stops ngspice with "could not find a valid modelname".
- In a control block, `wrdata name_$level.txt` reads a variable called `level.txt`. Write `name_{$level}.txt`.
- A vector such as `supply` from an op run is gone once a dc run makes a new plot. Copy it into a variable with `set supply = $&supply` first.
- `signoff sim` empties its output folder on every run. Give each run its own `--out` to keep the tables.
- With `--samples 30`, `signoff sim` spreads the samples over every core unless `-j` is given.
- Device internals such as `@m.xcp.xmup_src0.msky130_fd_pr__pfet_01v8[vdsat]` are reachable under `signoff sim` while lo_cp is simulated from its schematic. An extracted netlist renames the devices, so the cp bench's saturation margin will need another measure once the drawn core replaces the schematic.
