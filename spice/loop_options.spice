* gerfalcon-lo simulator settings shared by the lock and divchain decks

* Device bypass, KLU, trtol 7 (below) and a 50 ps step bound run the loop
* about three times faster than ngspice's defaults. The divchain deck runs
* under exactly these settings, so the prescaler is proven on them at every
* corner. reltol stays at its default: against 5e-4, 1e-3 leaves the locked
* vctrl 0.7 mV away and follows the same acquisition, while 2e-3 (31% less
* CPU) moved the locked vctrl by 3 mV, the ring's frequency by about 0.7%,
* and the acquisition from the second cycle on (lock bench, tt, N = 50;
* doc/design_notes.md).
.options bypass=1 klu

* d_cosim output events can drive the step down to the rounding step of the
* time axis and stop the run; a finer breakpoint spacing avoids that.
.options minbreak=1e-15

* step bound, as the print step of tran; 100 ps gave the same run at tt,
* N = 50, so the bound does not set the step
.csparam loopstep = 50p

.control
* ngspice tightens trtol to 1 for the whole circuit when it holds XSPICE
* devices; put back the default of 7
set xtrtol=7
.endc
