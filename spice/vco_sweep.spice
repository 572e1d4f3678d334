* gerfalcon-lo VCO tuning sweep, shared by the vco bench and the model bench:
* vctrl from 0 V to vdd in steps of .csparam vstep, tran step sweepstep,
* each step measured from .csparam settle after its start and skip cycles on

.csparam supply = {vdd}

* supplies, split so that the VCO and its buffers are metered apart
vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}
vbias vdd 0 {vdd}

* bias from the 10 uA reference pin
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias vdd ifloor lo_bias

* control voltage through a source resistance
vctl vsweep 0 dc 0
rctl vsweep vctrl 3.7k

* VCO and LO buffers with the top level's ring wires
.include $ROOT/spice/lo_ring_wires.spice
xvco vdd_vco 0 vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
xring 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_ring_wires
xbuf vdd_buf 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n i_p i_n q_p q_n clk_div lo_lobuf

* receiver LO inputs, and the prescaler clock input with its wire
.include $ROOT/spice/lo_loads.spice
cclk clk_div 0 15f

* differential kick so that every step starts oscillating at once
.ic v(ph0p)={vdd} v(ph0n)=0

.save v(i_p) v(i_n) i(vvco) i(vbuf)

.control
set wr_singlescale
set wr_vecnames

let npoints = floor((supply - 0.001)/vstep) + 2
let vctrl = vector(npoints) * vstep
let vctrl[npoints - 1] = supply
let freq_mhz = vector(npoints) * 0
let vco_mw = vector(npoints) * 0
let buf_mw = vector(npoints) * 0

* Each step runs skip start-up cycles and six measured ones. The window is
* sized from the last step's period, since f rises with vctrl. Measures go
* to /dev/null because their printed values would be read as figures.
let cycles = 6
let period = 8n
let index = 0
while index < npoints
  let vc = const.vctrl[const.index]
  alter vctl dc = $&vc
  let tstop = const.settle + 2n + (const.skip + const.cycles + 1) * 1.3 * const.period
  tran $&sweepstep $&tstop
  let vd = v(i_p) - v(i_n)
  let window_from = const.settle
  let rise_first = const.skip + 1
  let rise_last = const.skip + const.cycles + 1
  meas tran tfirst when vd=0 rise=$&rise_first td=$&window_from > /dev/null
  meas tran tlast when vd=0 rise=$&rise_last td=$&window_from > /dev/null
  meas tran ivco avg i(vvco) from=tfirst to=tlast > /dev/null
  meas tran ibuf avg i(vbuf) from=tfirst to=tlast > /dev/null
  let const.period = (tlast - tfirst) / const.cycles
  let const.freq_mhz[const.index] = 1e-6 / const.period
  let const.vco_mw[const.index] = -1e3 * const.supply * ivco
  let const.buf_mw[const.index] = -1e3 * const.supply * ibuf
  destroy
  let const.index = const.index + 1
end

setplot const
setscale vctrl
wrdata vco_curve.txt freq_mhz vco_mw buf_mw
.endc
