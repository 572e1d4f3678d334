* gerfalcon-lo VCO start-up: supply ramp, then release from the stalled ring

* ramp = 1 ramps vdd from 0 in 1 us with vctrl at 0 V. ramp = 0 holds vdd
* and releases the ring from the stalled state (stages 0 and 2 both high,
* 1 and 3 both low, or the reverse with flip = 1) with 5 mV between p and n.
.param ramp = 1
.param flip = 0
.param vc = 0
.param even = {(1 - ramp) * (flip > 0.5 ? 0 : vdd)}
.param odd = {(1 - ramp) * (flip > 0.5 ? vdd : 0)}
.param tilt = {(1 - ramp) * 5m}

vsup vdd 0 pwl(0 {(1 - ramp) * vdd} 1u {vdd})

* bias from the 10 uA reference pin, metered into the VCO
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias vdd ifloor_bias lo_bias
vprobe ifloor ifloor_bias 0

* control voltage through a source resistance
vctl vsweep 0 dc {vc}
rctl vsweep vctrl 3.7k

* VCO and LO buffers with the top level's ring wires
.include $ROOT/spice/lo_ring_wires.spice
xvco vdd 0 vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
xring 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_ring_wires
xbuf vdd 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n i_p i_n q_p q_n clk_div lo_lobuf

* receiver LO inputs, and the prescaler clock input with its wire
.include $ROOT/spice/lo_loads.spice
cclk clk_div 0 15f

* Held only while the operating point is found, so the ring starts from
* these levels and is then free. During the ramp they are all 0 V.
.ic v(ph0p)={even} v(ph0n)={even > 0.5 * vdd ? even - tilt : even + tilt}
+ v(ph1p)={odd} v(ph1n)={odd > 0.5 * vdd ? odd - tilt : odd + tilt}
+ v(ph2p)={even} v(ph2n)={even > 0.5 * vdd ? even - tilt : even + tilt}
+ v(ph3p)={odd} v(ph3n)={odd > 0.5 * vdd ? odd - tilt : odd + tilt}

.save v(vdd) v(i_p) i(vprobe)

.control
set wr_singlescale
set wr_vecnames

tran 20p 1.1u
wrdata startup_ramp.txt v(vdd) v(i_p) i(vprobe)
destroy $curplot

alterparam ramp = 0
foreach control 0 0.5
  foreach polarity 0 1
    alterparam vc = $control
    alterparam flip = $polarity
    reset
    tran 10p 60n
    wrdata startup_release_{$control}_{$polarity}.txt v(vdd) v(i_p) i(vprobe)
    destroy $curplot
  end
end
.endc

.end
