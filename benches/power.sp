ridgeline-amp supply power at code 11, from a supply ramp
.include ../netlist/ridgeline_da.spice
.include fixture.inc
.param tr1=1 tr0=1 ramp0=0

Rsource in 0 50
Cblock out load 10n
Rload load 0 50

.control
tran 1n 4u 0 1n
meas tran supply_a avg i(vsupply) from=3.5u to=4u
meas tran vdd_ripple_v pp v(vdd_pin) from=3.5u to=4u
meas tran vdd_peak_v max v(vdd_pin) from=100n to=1u
meas tran vd1_v avg v(xdut.d1) from=3.5u to=4u
meas tran vgt_v avg v(xdut.vgt) from=3.5u to=4u
meas tran vgt_early_v find v(xdut.vgt) at=2u
let supply_mw = -1000 * supply_a * v(supply)[length(v(supply)) - 1]
print supply_mw
.endc
.end
