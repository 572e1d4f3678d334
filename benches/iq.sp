* gerfalcon-lo I/Q phase error at 450 MHz

.csparam supply = {vdd}

vsup vdd 0 {vdd}

* bias from the 10 uA reference pin
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias vdd ifloor lo_bias

* control voltage through a source resistance
vctl vsweep 0 dc 0.8
rctl vsweep vctrl 3.7k

* VCO and LO buffers with the top level's ring wires
.include $ROOT/spice/lo_ring_wires.spice
xvco vdd 0 vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
xring 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_ring_wires
xbuf vdd 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n i_p i_n q_p q_n clk_div lo_lobuf

* receiver LO inputs, and the prescaler clock input with its wire
.include $ROOT/spice/lo_loads.spice
cclk clk_div 0 15f

.ic v(ph0p)={vdd} v(ph0n)=0

.save v(i_p) v(i_n) v(q_p) v(q_n)

.control
set wr_singlescale
set wr_vecnames

* Secant search for 450 MHz, started from two points on the slope. Each
* point runs two start-up cycles and six measured ones. Measures go to
* /dev/null because their printed values would be read as figures.
let target = 450
let tolerance = 1.5
let vlow = 0.3
let vhigh = supply
let volts = vector(2)
let freqs = vector(2)
let step = 0
let found = 0
let vnext = 0.7
while step < 8
  let vc = const.vnext
  alter vctl dc = $&vc
  tran 10p 40n
  let lo_i = v(i_p) - v(i_n)
  meas tran tfirst when lo_i=0 rise=3 > /dev/null
  meas tran tlast when lo_i=0 rise=9 > /dev/null
  let f = 6e-6 / (tlast - tfirst)
  echo search step $&const.step: vctrl $&vc V gives $&f MHz
  let const.volts[0] = const.volts[1]
  let const.freqs[0] = const.freqs[1]
  let const.volts[1] = vc
  let const.freqs[1] = f
  destroy $curplot
  if abs(const.freqs[1] - const.target) < const.tolerance
    let const.found = 1
    break
  end
  if const.step = 0
    let const.vnext = 0.9
  else
    let const.vnext = const.volts[1] + (const.target - const.freqs[1]) * (const.volts[1] - const.volts[0]) / (const.freqs[1] - const.freqs[0])
  end
  if const.vnext < const.vlow
    let const.vnext = const.vlow
  end
  if const.vnext > const.vhigh
    let const.vnext = const.vhigh
  end
  let const.step = const.step + 1
end

* Nothing is written unless the search met 450 MHz, so the figure is then
* missing and the row fails.
if found = 1
  let vc = const.volts[1]
  alter vctl dc = $&vc
  tran 10p 50n
  let lo_i = v(i_p) - v(i_n)
  let lo_q = v(q_p) - v(q_n)
  wrdata iq_wave.txt lo_i lo_q
  echo lock point: vctrl $&vc V
else
  echo no control voltage within 1.5 MHz of 450 MHz after 8 steps
end
.endc

.end
