* gerfalcon-lo charge pump bench: up and down currents over the control range

* supply and bias
vsup vdd 0 {vdd}
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias iref vdd lo_bias

* pump and loop filter, out held by the sweep source
xcp vdd 0 iref up upb dn dnb out dum lo_cp
xlpf out 0 zero lo_lpf
vctl out 0 dc 0.8

* PFD outputs through their drive resistance, up steered to out
vup upsrc 0 {vdd}
vupb upbsrc 0 0
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply

save i(vctl) v(dum)

* up alone to out, down parked in dum
dc vctl 0.5 1.1 0.01
wrdata cp_up.txt i(vctl) v(dum)

* down alone to out, up parked in dum
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vctl 0.5 1.1 0.01
wrdata cp_dn.txt i(vctl) v(dum)
.endc

.end
