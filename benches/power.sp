ridgeline-amp supply power at code 11, from a supply ramp
.include ../netlist/ridgeline_da.spice
.include fixture.inc
.param tr1=1 tr0=1 ramp0=0

Rsource in 0 50
Cblock out load 10n
Rload load 0 50

.control
* The average starts after the 12 us start-up limit, because at tt the gain
* cells settle only near 6 us. The two halves of the window must agree within
* 0.5 %, or no power is printed.
tran 1n 14u 0 5n
meas tran supply_a avg i(vsupply) from=12u to=14u
meas tran supply_early_a avg i(vsupply) from=12u to=13u
meas tran supply_late_a avg i(vsupply) from=13u to=14u
meas tran vdd_ripple_v pp v(vdd_pin) from=12u to=14u
meas tran vdd_peak_v max v(vdd_pin) from=100n to=1u
meas tran vd1_v avg v(xdut.d1) from=12u to=14u
meas tran vgt_v avg v(xdut.vgt) from=12u to=14u
meas tran vgt_early_v find v(xdut.vgt) at=2u
let supply_drift_pct = 100 * abs(supply_late_a - supply_early_a) / abs(supply_a)
print supply_drift_pct
let supply_mw = -1000 * supply_a * v(supply)[length(v(supply)) - 1]
if supply_drift_pct < 0.5
  print supply_mw
else
  echo "supply current still drifts between 12 and 14 us, so supply_mw is not printed"
end
.endc
.end
