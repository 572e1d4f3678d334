* gerfalcon-lo simulator settings shared by the lock and divchain decks

* Device bypass, KLU, trtol 14 (below) and a 50 ps step bound. The divchain
* deck runs under exactly these settings, so the prescaler is proven on them
* at every corner. reltol stays at its default: 2e-3 moved the locked vctrl
* by 3 mV and the acquisition from the second cycle on (doc/design_notes.md).
.options bypass=1 klu

* d_cosim output events can drive the step down to the rounding step of the
* time axis and stop the run; a finer breakpoint spacing avoids that.
.options minbreak=1e-15

* step bound, as the print step of tran; 100 ps gave the same run at tt,
* N = 50, so the bound does not set the step
.csparam loopstep = 50p
.csparam loopvdd = {vdd}

.control
* ngspice tightens trtol to 1 for the whole circuit when it holds XSPICE
* devices. 14 takes a third fewer timepoints than the default of 7 and
* follows the same lock within a cycle; against trtol 1 the ring's frequency
* is off by 1.1% at most at either (doc/verification.md).
set xtrtol=14

* At ff_cold the LO buffers' edges are far faster than 50 ps, and a step
* taken across one often fails to converge and is cut. A 20 ps bound there
* halves the Newton iterations of a loop run (doc/design_notes.md); at the
* other corners it only adds timepoints.
if $?temp
  if $temp < 0
    if loopvdd > 1.9
      let loopstep = 20p
    end
  end
end
.endc
