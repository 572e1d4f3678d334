* gerfalcon-lo divider chain: VCO at vctrl = vdd counted through the prescaler and the divider logic

.param n = 41
.param pval = {n - 32}
.param trelease = 20n

* program bits of N = 32 + P
.param b4 = {floor(pval / 16)}
.param b3 = {floor(pval / 8) - 2 * floor(pval / 16)}
.param b2 = {floor(pval / 4) - 2 * floor(pval / 8)}
.param b1 = {floor(pval / 2) - 2 * floor(pval / 4)}
.param b0 = {pval - 2 * floor(pval / 2)}

.include $ROOT/spice/lo_divider.spice
.model lo_divider_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/lo_divider_cosim.vvp"]
+ delay={vdd < 1.7 ? 770p : vdd > 1.9 ? 230p : 360p}

* supply
vsup vdd 0 {vdd}

* 10 uA bias from the chip, 10 MOhm source resistance
iib vdd ibias dc 10u
rib vdd ibias 10meg
xbias vdd 0 ibias vdd ifloor lo_bias

* control voltage at the top rail through the loop filter's series resistance
vctl vctlsrc 0 {vdd}
rctl vctlsrc vctrl 1.8k

* oscillator and LO buffers
xvco vdd 0 vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
xlobuf vdd 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n i_p i_n q_p q_n clk_div lo_lobuf

* modulus chain
xpresc vdd 0 clk_div p0q mod1 fo lo_presc
xdiv vdd 0 fo rst_n p4 p3 p2 p1 p0 mod1 p0q fb lo_divider_ams

* phase detector as the load on fb, reference held low
vref refsrc 0 0
rref refsrc ref_in 50
xpfd vdd 0 rst_n ref_in fb up upb dn dnb lo_pfd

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

* LO loads
cip i_p 0 100f
cin i_n 0 100f
cqp q_p 0 100f
cqn q_n 0 100f

* wire loads as in the top level
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_ifloor ifloor 0 30f
cw_vctrl vctrl 0 20f
cw_clk clk_div 0 10f
cw_fo fo 0 15f
cw_fb fb 0 15f
cw_mod mod1 0 15f
cw_p0q p0q 0 15f

* differential kick so that the ring starts at once
.ic v(ph0p)={vdd} v(ph0n)=0

* d_cosim output events can drive the step down to the rounding step of the
* time axis and stop the run; a finer breakpoint spacing avoids that.
.options minbreak=1e-15

.csparam release = {trelease}
.csparam half = {vdd / 2}
.csparam ceiling = {trelease + 8 * n * 5n}

.control
save v(i_p) v(i_n) v(fb) v(rst_n)
set wr_singlescale
set wr_vecnames

* Stop at every fb rising edge after release and end 5 ns after the sixth,
* which leaves the first division after reset and four more for the count.
* fb must be seen low before each rising edge counts. The ceiling (eight
* divisions at 200 MHz) only ends a run whose chain is dead.
let edges = 0
let wanted = 6
let state = 0
let running = 1
stop when time > $&release
tran 10p $&ceiling
while running > 0
  let reached = time[length(time) - 1]
  delete all
  if reached > ceiling - 1p
    let running = 0
  end
  if state = 3
    let running = 0
  end
  if running > 0
    if state = 1
      let state = 2
      stop when v(fb) > $&half
    else
      if state = 2
        let edges = edges + 1
      end
      let state = 1
      stop when v(fb) < $&half
      if edges >= wanted
        delete all
        let state = 3
        let finish = reached + 5n
        stop when time > $&finish
      end
    end
    resume
  end
end
echo fb rising edges after release: $&edges

let lo = v(i_p) - v(i_n)
let div_out = v(fb)
let rst_n = v(rst_n)
wrdata divchain_wave.txt lo div_out rst_n
.endc

.end
