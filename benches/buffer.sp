* gerfalcon-lo buffer bench: dum follower loop gain and tracking

* supply and bias
vsup vdd 0 {vdd}
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias iref vdd lo_bias

* pump idle, both sources parked in dum
xcp vdd 0 iref up upb dn dnb out dum lo_cp
vlow low 0 0
vhigh high 0 {vdd}
rup low up 1k
rupb high upb 1k
rdn low dn 1k
rdnb high dnb 1k

* control node with its loop filter
vctl ctl 0 dc 0.8 ac 1
rctl ctl out 100
xlpf out 0 zero lo_lpf

* forced current into dum, zero in the AC runs
iforce 0 dum dc 0

.control
set wr_singlescale
set wr_vecnames

* loop gain L = T/(1 - T) at each control level
foreach level 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10
  alter vctl dc = $level
  ac dec 40 1k 10g
  let follow = v(dum) / v(out)
  let follow_re = real(follow)
  let follow_im = imag(follow)
  wrdata buffer_ac_{$level}.txt follow_re follow_im
  destroy all
end

* 1.2 x ICP sunk, then sourced, by the buffer
alter iforce dc = 120u
dc vctl 0.5 1.1 0.01
wrdata buffer_sink.txt v(out) v(dum)
alter iforce dc = -120u
dc vctl 0.5 1.1 0.01
wrdata buffer_source.txt v(out) v(dum)
.endc

.end
