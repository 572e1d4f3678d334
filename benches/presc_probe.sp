* gerfalcon-lo prescaler probe: VCO at its ceiling, mod1 and p0q delayed by late_ps after fo

.param n = 41
.param late_ps = 0
.param late = {late_ps}
.param trelease = 20n
.param tstop = 420n
.csparam tstop = {tstop}

.include $ROOT/spice/loop_options.spice

* logic delay of the divchain deck, plus late (ps) on every output
.include $ROOT/spice/lo_divider.spice
.model lo_divider_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/lo_divider_cosim.vvp"]
+ delay={logic_delay + late * 1p}

vsup vdd 0 {vdd}

.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias vdd ifloor lo_bias

* vctrl at vdd from the start
vctl vctlsrc 0 {vdd}
rctl vctlsrc vctrl 1.8k

.include $ROOT/spice/lo_ring_wires.spice
xvco vdd 0 vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
xring 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_ring_wires
xlobuf vdd 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n i_p i_n q_p q_n clk_div lo_lobuf

xpresc vdd 0 clk_div p0q mod1 fo lo_presc
xdiv vdd 0 fo rst_n p4 p3 p2 p1 p0 mod1 p0q fb lo_divider_ams

vref refsrc 0 0
rref refsrc ref_in 50
xpfd vdd 0 rst_n ref_in fb up upb dn dnb lo_pfd

vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + 0.5n} {vdd})
rrst rstsrc rst_n 50

.include $ROOT/spice/program_bits.spice
.include $ROOT/spice/lo_loads.spice
.include $ROOT/spice/lo_wires.spice
xwires 0 up upb dn dnb 0 ifloor vctrl 0 clk_div fo fb mod1 p0q lo_wires

.ic v(ph0p)={vdd} v(ph0n)=0

.control
save v(i_p) v(i_n) v(fb) v(rst_n) v(clk_div) v(fo) v(mod1) v(p0q)
+ v(xpresc.a) v(xpresc.b1) v(xpresc.b2) v(xpresc.nb)
set wr_singlescale
set wr_vecnames
tran $&loopstep $&tstop

let lo = v(i_p) - v(i_n)
let div_out = v(fb)
let rst_n = v(rst_n)
let clk_div = v(clk_div)
let fo = v(fo)
let mod1 = v(mod1)
let p0q = v(p0q)
let a = v(xpresc.a)
let b1 = v(xpresc.b1)
let b2 = v(xpresc.b2)
let nb = v(xpresc.nb)
wrdata presc_probe_wave.txt lo div_out rst_n clk_div fo mod1 p0q a b1 b2 nb
.endc

.end
