* gerfalcon-lo lock bench: whole loop released from vctrl = 0.8 V

.param n = 45
.param pval = {n - 32}
.param trelease = 100n
.param tstop = {trelease + 100.5 * 100n}
.csparam tstop = {tstop}

* program bits of N = 32 + P
.param b4 = {floor(pval / 16)}
.param b3 = {floor(pval / 8) - 2 * floor(pval / 16)}
.param b2 = {floor(pval / 4) - 2 * floor(pval / 8)}
.param b1 = {floor(pval / 2) - 2 * floor(pval / 4)}
.param b0 = {pval - 2 * floor(pval / 2)}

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
vp4 p4src 0 {b4 * vdd}
vp3 p3src 0 {b3 * vdd}
vp2 p2src 0 {b2 * vdd}
vp1 p1src 0 {b1 * vdd}
vp0 p0src 0 {b0 * vdd}
rp4 p4src p4 1k
rp3 p3src p3 1k
rp2 p2src p2 1k
rp1 p1src p1 1k
rp0 p0src p0 1k

* 10 uA bias from the chip, 10 MOhm source resistance
iib vdd ibias dc 10u
rib vdd ibias 10meg

* LO loads
cip i_p 0 100f
cin i_n 0 100f
cqp q_p 0 100f
cqn q_n 0 100f

xpll vdd 0 ibias ref_in rst_n p4 p3 p2 p1 p0 i_p i_n q_p q_n vctrl lo_pll

* filter charged to 0.8 V before release
.ic v(vctrl)=0.8 v(xpll.xlpf.zero)=0.8 v(xpll.dum)=0.8

* Loop run only: device bypass, KLU, trtol 7 (below) and a 50 ps step
* bound run about three times faster than ngspice's defaults and follow
* the same acquisition. reltol stays at its default, since 3e-3 moved the
* acquisition within 200 ns of release.
.options bypass=1 klu

* d_cosim output events can drive the step down to the rounding step of the
* time axis and stop the run; a finer breakpoint spacing avoids that.
.options minbreak=1e-15

.csparam nval = {n}
.csparam vddval = {vdd}
.csparam release = {trelease}
.csparam firstcheck = {trelease + 15.5 * 100n}

.control
save v(ref_in) v(xpll.up) v(xpll.dn) v(vctrl) v(i_p) v(i_n) i(vsup)
set wr_singlescale
set wr_vecnames

* ngspice tightens trtol to 1 for the whole circuit when it holds XSPICE
* devices; put back the default of 7
set xtrtol=7

* Run in steps of five reference cycles and stop once the detector has
* seen ten locked cycles, so a run ends soon after lock and at 100 cycles
* at the latest.
let check = firstcheck
stop when time > $&check
tran 50p $&tstop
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
.endc
.end
