* Clock receivers
* The two receivers are one drawn block, mirror images with equal input and output wiring.
.subckt clock_receivers clkp clkn dina dinb vdd vss
XCKA clkp dina vdd vss clock_buffer
XCKB clkn dinb vdd vss clock_buffer
.ends clock_receivers
