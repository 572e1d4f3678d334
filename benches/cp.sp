* gerfalcon-lo charge pump bench: up and down currents over the control range

* supply and bias
vsup vdd 0 {vdd}
iib vdd ibias dc 10u
rib vdd ibias 10meg
xbias vdd 0 ibias iref vdd lo_bias

* pump and loop filter, out held by the sweep source
xcp vdd 0 iref up upb dn dnb out dum lo_cp
xlpf out 0 lo_lpf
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

* mirror and cascode operating points
save i(vctl) v(dum)
save @m.xcp.xmup_cas.msky130_fd_pr__pfet_01v8[vds] @m.xcp.xmup_cas.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcp.xmdn_cas.msky130_fd_pr__nfet_01v8[vds] @m.xcp.xmdn_cas.msky130_fd_pr__nfet_01v8[vdsat]
foreach unit 0 1 2 3 4 5 6 7 8 9
  save @m.xcp.xmup_src{$unit}.msky130_fd_pr__pfet_01v8[vds] @m.xcp.xmup_src{$unit}.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xcp.xmdn_src{$unit}.msky130_fd_pr__nfet_01v8[vds] @m.xcp.xmdn_src{$unit}.msky130_fd_pr__nfet_01v8[vdsat]
end

* up alone to out, down parked in dum
dc vctl 0.5 1.1 0.01
let margin_up_cas = @m.xcp.xmup_cas.msky130_fd_pr__pfet_01v8[vds] - @m.xcp.xmup_cas.msky130_fd_pr__pfet_01v8[vdsat]
let margin_dn_cas = @m.xcp.xmdn_cas.msky130_fd_pr__nfet_01v8[vds] - @m.xcp.xmdn_cas.msky130_fd_pr__nfet_01v8[vdsat]
foreach unit 0 1 2 3 4 5 6 7 8 9
  let margin_up_src{$unit} = @m.xcp.xmup_src{$unit}.msky130_fd_pr__pfet_01v8[vds] - @m.xcp.xmup_src{$unit}.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_dn_src{$unit} = @m.xcp.xmdn_src{$unit}.msky130_fd_pr__nfet_01v8[vds] - @m.xcp.xmdn_src{$unit}.msky130_fd_pr__nfet_01v8[vdsat]
end
wrdata cp_up.txt i(vctl) v(dum) margin_up_src0 margin_up_src1 margin_up_src2 margin_up_src3 margin_up_src4 margin_up_src5 margin_up_src6 margin_up_src7 margin_up_src8 margin_up_src9 margin_up_cas margin_dn_src0 margin_dn_src1 margin_dn_src2 margin_dn_src3 margin_dn_src4 margin_dn_src5 margin_dn_src6 margin_dn_src7 margin_dn_src8 margin_dn_src9 margin_dn_cas

* down alone to out, up parked in dum
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vctl 0.5 1.1 0.01
let margin_up_cas = @m.xcp.xmup_cas.msky130_fd_pr__pfet_01v8[vds] - @m.xcp.xmup_cas.msky130_fd_pr__pfet_01v8[vdsat]
let margin_dn_cas = @m.xcp.xmdn_cas.msky130_fd_pr__nfet_01v8[vds] - @m.xcp.xmdn_cas.msky130_fd_pr__nfet_01v8[vdsat]
foreach unit 0 1 2 3 4 5 6 7 8 9
  let margin_up_src{$unit} = @m.xcp.xmup_src{$unit}.msky130_fd_pr__pfet_01v8[vds] - @m.xcp.xmup_src{$unit}.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_dn_src{$unit} = @m.xcp.xmdn_src{$unit}.msky130_fd_pr__nfet_01v8[vds] - @m.xcp.xmdn_src{$unit}.msky130_fd_pr__nfet_01v8[vdsat]
end
wrdata cp_dn.txt i(vctl) v(dum) margin_up_src0 margin_up_src1 margin_up_src2 margin_up_src3 margin_up_src4 margin_up_src5 margin_up_src6 margin_up_src7 margin_up_src8 margin_up_src9 margin_up_cas margin_dn_src0 margin_dn_src1 margin_dn_src2 margin_dn_src3 margin_dn_src4 margin_dn_src5 margin_dn_src6 margin_dn_src7 margin_dn_src8 margin_dn_src9 margin_dn_cas
.endc

.end
