* gerfalcon-lo VCO tuning curve, vctrl from 0 V to vdd in 0.1 V steps

.csparam vstep = 0.1
.csparam sweepstep = 10p
.csparam settle = 0
.csparam skip = 2
.include $ROOT/spice/vco_sweep.spice

.end
