* gerfalcon-lo divider chain: VCO ramped from its floor to its ceiling, counted through the prescaler and the divider logic

.param n = 41
.param trelease = 20n

* vctrl held at 0 V, ramped to vdd, then held at vdd
.param tfloor = 400n
.param tceiling = 1900n
.param tstop = 2100n
.csparam tstop = {tstop}

* the lock deck's own simulator settings
.include $ROOT/spice/loop_options.spice

.include $ROOT/spice/lo_divider.spice
.model lo_divider_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/lo_divider_cosim.vvp"]
+ delay={logic_delay}

* supply
vsup vdd 0 {vdd}

* 10 uA bias from the chip, 10 MOhm source resistance
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias vdd ifloor lo_bias

* control ramp through the loop filter's series resistance
vctl vctlsrc 0 pwl(0 0 {tfloor} 0 {tceiling} {vdd})
rctl vctlsrc vctrl 1.8k

* oscillator and LO buffers
.include $ROOT/spice/lo_ring_wires.spice
xvco vdd 0 vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
xring 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_ring_wires
xlobuf vdd 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n i_p i_n q_p q_n clk_div lo_lobuf

* modulus chain
xpresc vdd 0 clk_div p0q mod1 fo lo_presc
xdiv vdd 0 fo rst_n p4 p3 p2 p1 p0 mod1 p0q fb lo_divider_ams

* fb's load, lo_pfd's input stage
.include $ROOT/spice/lo_fb_load.spice
xfbload vdd 0 fb lo_fb_load

* reset, released at trelease
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + 0.5n} {vdd})
rrst rstsrc rst_n 50

* program pins
.include $ROOT/spice/program_bits.spice

* LO loads
.include $ROOT/spice/lo_loads.spice

* wire loads as in the top level; the steering lines, the pump's bias line
* and its idle branch are not in this deck, so their wires are tied to ground
.include $ROOT/spice/lo_wires.spice
xwires 0 0 0 0 0 0 ifloor vctrl 0 clk_div fo fb mod1 p0q lo_wires

* differential kick so that the ring starts at once
.ic v(ph0p)={vdd} v(ph0n)=0

.control
save v(i_p) v(i_n) v(fb) v(rst_n)
set wr_singlescale
set wr_vecnames
tran $&loopstep $&tstop

let lo = v(i_p) - v(i_n)
let div_out = v(fb)
let rst_n = v(rst_n)
wrdata divchain_wave.txt lo div_out rst_n
rusage all > rusage.txt
.endc

.end
