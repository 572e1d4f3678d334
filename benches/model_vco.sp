* gerfalcon-lo VCO tuning curve for the model, under the loop deck's simulator settings

* The loop deck's options move the ring's frequency by up to about 2%, so
* the model takes its curve under the same ones. trtol is the value that the
* loop deck's xtrtol gives its circuit, which holds XSPICE devices, and the
* tran step is the loop deck's bound at the corner.
.include $ROOT/spice/loop_options.spice
.options trtol=14

* Each step starts from an operating point with the ring stalled, and the
* bias nodes take some 40 ns to reach their level with the ring running
* (pbias about 13 mV higher at tt). The first cycles run up to 2.6% fast, so
* every step is measured from 40 ns on, as the loop sees the ring, and the
* start-up cycles need no skip of their own.
.csparam vstep = 0.05
.csparam sweepstep = 50p
.csparam settle = 40n
.csparam skip = 0
.control
let sweepstep = loopstep
.endc
.include $ROOT/spice/vco_sweep.spice

.end
