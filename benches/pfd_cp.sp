* gerfalcon-lo PFD and pump: charge per reference cycle against the fb offset

* supply and bias, wired as in the macro
vsup vdd 0 {vdd}
.include $ROOT/spice/bench_bias.spice
.include $ROOT/spice/lo_wires.spice
xbias vdd 0 ibias iref_cp vdd lo_bias
xpfd vdd 0 rst_n ref fb up upb dn dnb lo_pfd
xcp vdd 0 iref_cp up upb dn dnb vctrl dum lo_cp
xlpf vctrl 0 zero lo_lpf
xwires 0 up upb dn dnb iref_cp vdd vctrl dum 0 0 fb 0 0 lo_wires

* vctrl held at the corner's lock level for N = 45, 450 MHz on the vco
* bench's curve (0.742 V at tt, 0.839 V at ss_cold, 0.826 V at ss_hot,
* 0.628 V at ff_hot, 0.700 V at ff_cold). A B source picks the level, since
* it can read the temperature. vmeas reads the pump's current.
bhold hold 0 v = vdd < 1.7 ? (temper < 50 ? 0.839 : 0.826) : vdd > 1.9 ? (temper < 50 ? 0.700 : 0.628) : 0.742
vmeas vctrl hold 0

* reset released early; ref and fb from 50 Ohm with 0.5 ns edges as in the
* lock deck, ref crossing half the supply at 50.25 ns plus whole periods
vrst rstsrc 0 pwl(0 0 10n 0 10.5n {vdd})
rrst rstsrc rst_n 50
vref refsrc 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rref refsrc ref 50
vfb fbsrc 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rfb fbsrc fb 50

* breakpoints only, a grid that the control section lays over every edge
vgrid grid 0 pwl(0 0 1n 0)
rgrid grid 0 1k

.options method=gear
.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames

* fb offsets in seconds, positive with fb late (up wider). Each offset is
* held for one period, the first three periods at zero let the bias and the
* idle branch settle after reset. Holding each offset for two periods and
* measuring the second moved no charge by more than 0.16 fC at tt.
compose offsets values (-1n) (-0.5n) (-0.2n) (-0.1n) (-50p) (-40p) (-30p) (-20p) (-10p) 0 10p 20p 30p 40p 50p 0.1n 0.2n 0.5n 1n
let steps = length(offsets)
let period = 100n
let settle = 3
let per_offset = 1
let tstop = (settle + per_offset * steps) * period

* The pump's current into a held node sets no step, so a grid of
* breakpoints, repeated every period, holds the step down across the edges:
* every 20 ps from 49.9 to 51.7 ns into the period, where the edges of the
* offsets within 0.2 ns and the reset lie, and every 40 ps over 48.9 to
* 49.9 ns and 51.7 to 52.5 ns. alter takes about 400 numbers at most.
let grid_count = 135
let index = vector(2 * grid_count)
let point = floor(index / 2)
let early = point * (point le 25) + 25 * (point gt 25)
let middle = (point - 25) * (point gt 25) * (point le 115) + 90 * (point gt 115)
let late = (point - 115) * (point gt 115)
let grid = (1 - (index - 2 * point)) * (48.9n + 40p * early + 20p * middle + 40p * late)
alter @vgrid[pwl] = [ 0 0 $&grid 100n 0 ]
alter @vgrid[r] = 0

save i(vmeas) v(up) v(upb) v(dn) v(dnb) v(ref) v(fb)

* The offset changes 25 ns into a period, with fb low and far from its
* edges. ngspice prints "Too many iterations without convergence" at the
* first stop and then resumes from it as from every other stop.
let step = 0
let change = (settle + 0.25) * period
stop when time > $&change
tran 10p $&tstop 0 0.5n
while step < steps
  let delay = 50n + offsets[step]
  alter @vfb[pulse] = [ 0 $&supply $&delay 0.5n 0.5n 49.5n 100n ]
  let step = step + 1
  let change = change + per_offset * period
  delete all
  if step < steps
    stop when time > $&change
  end
  resume
end

* charge into vctrl over the period of each offset
let charge = offsets * 0
let step = 0
while step < steps
  let t_from = (settle + per_offset * (step + 1) - 1) * period
  let t_to = t_from + period
  meas tran q integ i(vmeas) from=$&t_from to=$&t_to > /dev/null
  let charge[step] = q
  let step = step + 1
end

* the zero-offset period, for the switch-gate edges
let zero_step = mean(offsets lt 0) * steps
let t_from = (settle + per_offset * (zero_step + 1) - 1) * period + 40n
let t_to = t_from + 20n
let first = mean(time lt t_from) * length(time)
let last = mean(time le t_to) * length(time) - 1
let edge_time = time[first, last]
let edge_up = v(up)[first, last]
let edge_upb = v(upb)[first, last]
let edge_dn = v(dn)[first, last]
let edge_dnb = v(dnb)[first, last]
let edge_ref = v(ref)[first, last]
let edge_fb = v(fb)[first, last]
let edge_i = i(vmeas)[first, last]
let qcycle = charge

setplot new
let offset = tran1.offsets
let charge = tran1.qcycle
setscale offset
wrdata pfd_charge.txt charge
destroy $curplot

setplot new
let time = tran1.edge_time
let up = tran1.edge_up
let upb = tran1.edge_upb
let dn = tran1.edge_dn
let dnb = tran1.edge_dnb
let ref = tran1.edge_ref
let fb = tran1.edge_fb
let ipump = tran1.edge_i
setscale time
wrdata pfd_edges.txt up upb dn dnb ref fb ipump
destroy $curplot
rusage all > rusage.txt
.endc

.end
