* gerfalcon-lo VCO tuning curve for the model, under the loop deck's simulator settings

* The loop deck's options move the ring's frequency by up to about 2%, so
* the model takes its curve under the same ones. trtol is the value that the
* loop deck's xtrtol gives its circuit, which holds XSPICE devices, and the
* tran step is the loop deck's bound at the corner.
.include $ROOT/spice/loop_options.spice
.options trtol=14

.csparam vstep = 0.05
.csparam sweepstep = 50p
.control
let sweepstep = loopstep
.endc
.include $ROOT/spice/vco_sweep.spice

.end
