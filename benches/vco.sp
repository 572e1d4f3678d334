* gerfalcon-lo VCO tuning curve, vctrl from 0 V to vdd in 0.1 V steps

.csparam vstep = 0.1
.csparam sweepstep = 10p
.include $ROOT/spice/vco_sweep.spice

.end
