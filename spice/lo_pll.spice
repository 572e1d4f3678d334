* gerfalcon-lo top level: leaves, divider logic and estimated wire loads

.include $ROOT/spice/lo_ring_wires.spice
.include $ROOT/spice/lo_wires.spice

.subckt lo_pll vdd vss ibias ref_in rst_n p4 p3 p2 p1 p0 i_p i_n q_p q_n vctrl

* bias
xbias vdd vss ibias iref_cp ifloor lo_bias

* phase detector and pump
xpfd vdd vss rst_n ref_in fb up upb dn dnb lo_pfd
xcp vdd vss iref_cp up upb dn dnb vctrl dum lo_cp
xlpf vctrl vss zero lo_lpf

* filter preset while rst_n is low (power-up from vctrl = 0)
xpreset vdd vss ibias rst_n zero lo_preset

* oscillator and LO buffers
xvco vdd vss vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
xring vss ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_ring_wires
xlobuf vdd vss ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n i_p i_n q_p q_n clk_div lo_lobuf

* modulus chain
xpresc vdd vss clk_div p0q mod1 fo lo_presc
xdiv vdd vss fo rst_n p4 p3 p2 p1 p0 mod1 p0q fb lo_divider_ams

* wire loads between the blocks (spice/lo_wires.spice)
xwires vss up upb dn dnb iref_cp ifloor vctrl dum clk_div fo fb mod1 p0q lo_wires

.ends lo_pll
