ridgeline-amp supply power at code 11, after start-up
.include ../netlist/ridgeline_da.spice
.include fixture.inc
.param tr1=1 tr0=1 ramp0=0 iref_delay=1.1u

Rsource in 0 50
Cblock out load 10n
Rload load 0 50

.control
* IREF arrives 1 us after the supply ramp, as in the start-up bench. With
* IREF on during the ramp, ngspice took steps of about 0.3 ps from the end
* of the ramp and did not reach 1 us in 12 minutes. The average starts 12 us
* after IREF, the start-up limit, and the two halves of the window must
* agree within 0.5 %, or no power is printed.
tran 2n 15.1u 0 5n
meas tran supply_a avg i(vsupply) from=13.1u to=15.1u
meas tran supply_early_a avg i(vsupply) from=13.1u to=14.1u
meas tran supply_late_a avg i(vsupply) from=14.1u to=15.1u
meas tran vdd_ripple_v pp v(vdd_pin) from=13.1u to=15.1u
meas tran vdd_peak_v max v(vdd_pin) from=100n to=1u
meas tran vd1_v avg v(xdut.d1) from=13.1u to=15.1u
meas tran vgt_v avg v(xdut.vgt) from=13.1u to=15.1u
let supply_drift_pct = 100 * abs(supply_late_a - supply_early_a) / abs(supply_a)
print supply_drift_pct
let supply_mw = -1000 * supply_a * v(supply)[length(v(supply)) - 1]
if supply_drift_pct < 0.5
  print supply_mw
else
  echo "supply current still drifts between 13.1 and 15.1 us, so supply_mw is not printed"
end
.endc
.end
