* gerfalcon-lo wire loads between the blocks, placed by the top level and by
* the divchain deck, so that both see the same

.subckt lo_wires vss up upb dn dnb iref_cp ifloor vctrl dum clk_div fo fb mod1 p0q
* wire loads, estimated at 0.1 fF/um of minimum-width metal 2 to 3
* steering lines, about 60 um each, matched
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
* bias lines across the macro, about 300 um
cw_iref iref_cp vss 30f
cw_ifloor ifloor vss 30f
* vctrl from the filter to the pump and VCO, about 200 um
cw_vctrl vctrl vss 20f
* idle branch, inside the pump core
cw_dum dum vss 3f
* prescaler clock, about 100 um
cw_clk clk_div vss 10f
* divider feedback and program lines to the logic, about 150 um
cw_fo fo vss 15f
cw_fb fb vss 15f
cw_mod mod1 vss 15f
cw_p0q p0q vss 15f
.ends lo_wires
