ridgeline-amp eye at 25 Gb/s PRBS7, 50 mV incident swing
.include ../netlist/ridgeline_da.spice
.include fixture.inc
.include ../build/benches/prbs7.inc

Rsource pattern in 50
Cblock out load 10n
Rload load 0 50

.control
tran 1p 5.72n 0 1p
set wr_singlescale
set wr_vecnames
linearize v(pattern) v(load)
wrdata eye.dat v(pattern) v(load)
.endc
.end
