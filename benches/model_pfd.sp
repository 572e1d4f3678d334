* gerfalcon-lo PFD reset pulse for the model: ref and fb rising together

.param tedge = 20n

* supply and bias, with the pump core as the PFD's load
vsup vdd 0 {vdd}
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias iref vdd lo_bias
xcp vdd 0 iref up upb dn dnb out dum lo_cp
vout out 0 dc 0.8

* reset released early; the reference pin's 0.5 ns edges, the divider's faster
* ones, both crossing half the supply at tedge
vrst rstsrc 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rstsrc rst_n 50
vref refsrc 0 pwl(0 0 {tedge - 0.25n} 0 {tedge + 0.25n} {vdd})
rref refsrc ref 50
vfb fbsrc 0 pwl(0 0 {tedge - 0.05n} 0 {tedge + 0.05n} {vdd})
rfb fbsrc fb 50

xpfd vdd 0 rst_n ref fb up upb dn dnb lo_pfd

.control
tran 5p 30n
meas tran up_rise when v(up)={vdd/2} rise=1
meas tran up_fall when v(up)={vdd/2} fall=1
meas tran dn_rise when v(dn)={vdd/2} rise=1
meas tran dn_fall when v(dn)={vdd/2} fall=1
let overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
print overlap up_width dn_width > pfd_reset.txt
.endc

.end
