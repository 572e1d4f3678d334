* 10 uA bias from the chip, 10 MOhm source resistance
iib vdd ibias dc 10u
rib vdd ibias 10meg
