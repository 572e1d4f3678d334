* gerfalcon-lo filter preset bench: level after a long reset, drift in a
* short one, and leakage into the filter with rst_n high over 0 V to vdd

vsup vdd 0 {vdd}
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias vdd vdd lo_bias

* A: power-up, filter empty, rst_n low for 5 us
vrsta rsta 0 pwl(0 0 5u 0 5.0005u {vdd})
xpra vdd 0 ibias rsta zeroa lo_preset
xlpfa vctrla 0 zeroa lo_lpf

* B: the lock bench's release, filter at 0.8 V, rst_n low for 100 ns
vrstb rstb 0 pwl(0 0 100n 0 100.5n {vdd})
xprb vdd 0 ibias rstb zerob lo_preset
xlpfb vctrlb 0 zerob lo_lpf

* C: rst_n high, out held across the whole control range
xprc vdd 0 ibias vdd outc lo_preset
vleak outc 0 dc 0

.ic v(vctrla)=0 v(zeroa)=0 v(vctrlb)=0.8 v(zerob)=0.8

.control
set wr_singlescale
set wr_vecnames
tran 5n 5.5u
let level = v(vctrla)[length(time) - 1]
meas tran preseta find v(vctrla) at=4.995u > /dev/null
meas tran releaseb find v(vctrlb) at=100n > /dev/null
let drift = 1000 * (releaseb - 0.8)
wrdata preset_wave.txt v(vctrla) v(zeroa) v(vctrlb)
echo "preset_v = $&preseta"
echo "drift_mv = $&drift"
* leakage into the filter with the preset off, vctrl from 0 V to vdd
let supply = v(vdd)[0]
dc vleak 0 $&supply 0.01
let leak = 1e9 * abs(i(vleak))
let worst = vecmax(leak)
echo "leak_na = $&worst"
.endc
.end
