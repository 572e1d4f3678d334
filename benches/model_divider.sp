* gerfalcon-lo divider delay for the model: clk_div edge to fb edge through lo_presc and the divider logic

.param n = 45
.param trelease = 20n
.param tstop = 300n
.csparam tstop = {tstop}

* clk_div at 450 MHz with 60 ps edges, about those of lo_lobuf's divider tap
.param fclk = 450meg
.param tedge = 60p

* the lock deck's simulator settings and logic delay
.include $ROOT/spice/loop_options.spice
.include $ROOT/spice/lo_divider.spice
.model lo_divider_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/lo_divider_cosim.vvp"]
+ delay={logic_delay}

vsup vdd 0 {vdd}
vclk clk_div 0 pulse(0 {vdd} 5n {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})

* modulus chain
xpresc vdd 0 clk_div p0q mod1 fo lo_presc
xdiv vdd 0 fo rst_n p4 p3 p2 p1 p0 mod1 p0q fb lo_divider_ams

* fb's load, lo_pfd's input stage
.include $ROOT/spice/lo_fb_load.spice
xfbload vdd 0 fb lo_fb_load

vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + 0.5n} {vdd})
rrst rstsrc rst_n 50
.include $ROOT/spice/program_bits.spice

* wire loads as in the top level, the detector's and the pump's lines tied to ground
.include $ROOT/spice/lo_wires.spice
xwires 0 0 0 0 0 0 0 0 0 clk_div fo fb mod1 p0q lo_wires

.csparam half = {vdd / 2}
.csparam clock = {fclk}

.control
save v(clk_div) v(fo) v(fb)
tran $&loopstep $&tstop

* The fb edge that ends the last whole division, the fo edge before it and
* the clk_div edge before that. Each step is shorter than its own clock's
* period, so the last edge before is the one that caused it.
meas tran fb_rise when v(fb)=$&half rise=last
meas tran fo_rise when v(fo)=$&half rise=last to=$&fb_rise
meas tran clk_rise when v(clk_div)=$&half rise=last to=$&fo_rise
let delay = fb_rise - clk_rise
let presc_delay = fo_rise - clk_rise
let logic_path = fb_rise - fo_rise
meas tran fb_count_1 when v(fb)=$&half rise=1
meas tran fb_count_2 when v(fb)=$&half rise=2
let cycles = (fb_count_2 - fb_count_1) * clock
print delay presc_delay logic_path cycles > divider_delay.txt
.endc

.end
