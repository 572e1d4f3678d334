* gerfalcon-lo lock bench: whole loop released from a set control level

.param n = 45
.param vstart = 0.8
.param trelease = 100n
.param tstop = {trelease + 90.5 * 100n}
.csparam tstop = {tstop}

* simulator settings, proven on the prescaler by the divchain deck
.include $ROOT/spice/loop_options.spice

.include $ROOT/spice/lo_pll.spice
.include $ROOT/spice/lo_divider.spice
.model lo_divider_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/lo_divider_cosim.vvp"]
+ delay={logic_delay}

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
.csparam overlap = {12.5 * 100n}

.control
save v(ref_in) v(xpll.up) v(xpll.dn) v(vctrl) v(i_p) v(i_n) i(vsup)
set wr_singlescale
set wr_vecnames

* Run in steps of five reference cycles and stop once the detector has
* seen ten locked cycles, so a run ends soon after lock and at 90 cycles
* at the latest.
let check = firstcheck
let tail_from = 0
stop when time > $&check
tran $&loopstep $&tstop
let running = 1
while running > 0
  let reached = time[length(time) - 1]
  if reached > tstop - 1n
    let running = 0
  else
    * Each check reads the wave from 12.5 reference periods before the
    * previous one. A ten-cycle window that the previous check could not
    * finish lies inside that, and every earlier window was judged whole.
    let tail_first = mean(time lt tail_from) * length(time)
    let tail_last = length(time) - 1
    let tail_time = time[tail_first, tail_last]
    let tail_ref = v(ref_in)[tail_first, tail_last]
    let tail_up = v(xpll.up)[tail_first, tail_last]
    let tail_dn = v(xpll.dn)[tail_first, tail_last]
    let tail_vctrl = v(vctrl)[tail_first, tail_last]
    let tail_lo = v(i_p)[tail_first, tail_last] - v(i_n)[tail_first, tail_last]
    let tail_isupply = i(vsup)[tail_first, tail_last]
    setplot new
    let time = tran1.tail_time
    let ref = tran1.tail_ref
    let up = tran1.tail_up
    let dn = tran1.tail_dn
    let vctrl = tran1.tail_vctrl
    let lo = tran1.tail_lo
    let isupply = tran1.tail_isupply
    setscale time
    wrdata lock_tail.txt ref up dn vctrl lo isupply
    destroy $curplot
    shell tclsh $ROOT/scripts/lock.tcl check lock_tail.txt $&nval $&vddval $&release lock_flag.raw
    load lock_flag.raw
    set lockseen = "$&locked"
    destroy $curplot
    setplot tran1
    if $lockseen > 0
      let running = 0
    else
      delete all
      let tail_from = check - overlap
      let check = check + 500n
      stop when time > $&check
      resume
    end
  end
end

* the whole wave, judged once by the bench
let ref = v(ref_in)
let up = v(xpll.up)
let dn = v(xpll.dn)
let lo = v(i_p) - v(i_n)
let isupply = i(vsup)
wrdata lock_wave.txt ref up dn vctrl lo isupply
rusage all > rusage.txt
.endc
.end
