* gerfalcon-lo lock bench: whole loop released from a set control level

.param n = 45
.param vstart = 0.8
.param trelease = 100n
.param tstop = {trelease + 100.5 * 100n}
.csparam tstop = {tstop}

* simulator settings, proven on the prescaler by the divchain deck
.include $ROOT/spice/loop_options.spice

.include $ROOT/spice/lo_pll.spice
.include $ROOT/spice/lo_divider.spice
.model lo_divider_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/lo_divider_cosim.vvp"]
+ delay={vdd < 1.7 ? 770p : vdd > 1.9 ? 230p : 360p}

* supply
vsup vdd 0 {vdd}

* reference from 50 Ohm, first rising edge 50 ns before release
vref refsrc 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rref refsrc ref_in 50

* reset, released at trelease
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + 0.5n} {vdd})
rrst rstsrc rst_n 50

* program pins
.include $ROOT/spice/program_bits.spice

* 10 uA bias from the chip, 10 MOhm source resistance
.include $ROOT/spice/bench_bias.spice

* LO loads
.include $ROOT/spice/lo_loads.spice

xpll vdd 0 ibias ref_in rst_n p4 p3 p2 p1 p0 i_p i_n q_p q_n vctrl lo_pll

* filter charged to the start level before release
.ic v(vctrl)={vstart} v(xpll.zero)={vstart} v(xpll.dum)={vstart}

* Bias nodes started near their level. Without them the operating point ends
* with the bias off (ibias at 11 mV), the pump's current builds up only after
* release, and the first division's correction is lost. ibias is 0.86 to
* 0.89 V and the cascodes' sources about 0.17 V at every corner, and
* the rest settles within 0.5% by release.
.ic v(ibias)=0.87 v(xpll.xbias.n_in)=0.17 v(xpll.xbias.n_cp)=0.17 v(xpll.xbias.n_floor)=0.17

.csparam nval = {n}
.csparam vddval = {vdd}
.csparam release = {trelease}
.csparam firstcheck = {trelease + 15.5 * 100n}

.control
save v(ref_in) v(xpll.up) v(xpll.dn) v(vctrl) v(i_p) v(i_n) i(vsup)
set wr_singlescale
set wr_vecnames

* Run in steps of five reference cycles and stop once the detector has
* seen ten locked cycles, so a run ends soon after lock and at 100 cycles
* at the latest.
let check = firstcheck
stop when time > $&check
tran $&loopstep $&tstop
let running = 1
while running > 0
  let reached = time[length(time) - 1]
  let ref = v(ref_in)
  let up = v(xpll.up)
  let dn = v(xpll.dn)
  let lo = v(i_p) - v(i_n)
  let isupply = i(vsup)
  wrdata lock_wave.txt ref up dn vctrl lo isupply
  if reached > tstop - 1n
    let running = 0
  else
    shell tclsh $ROOT/scripts/lock.tcl check lock_wave.txt $&nval $&vddval $&release lock_flag.raw
    load lock_flag.raw
    set lockseen = "$&locked"
    setplot tran1
    if $lockseen > 0
      let running = 0
    else
      delete all
      let check = check + 500n
      stop when time > $&check
      resume
    end
  end
end
rusage all > rusage.txt
.endc
.end
