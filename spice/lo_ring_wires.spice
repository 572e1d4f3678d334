* ring-node wires from lo_vco to lo_lobuf, about 30 um each (estimated)

.subckt lo_ring_wires vss ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
cw0p ph0p vss 3f
cw0n ph0n vss 3f
cw1p ph1p vss 3f
cw1n ph1n vss 3f
cw2p ph2p vss 3f
cw2n ph2n vss 3f
cw3p ph3p vss 3f
cw3n ph3n vss 3f
.ends lo_ring_wires
