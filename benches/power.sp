ridgeline-amp supply power at code 11, from the settled operating point
.include ../netlist/ridgeline_da.spice
.include fixture.inc
.param tr1=1 tr0=1

Rsource in 0 50
Cblock out load 10n
Rload load 0 50

.control
* The transient starts at the operating point, with the supply and IREF
* already on. From a supply ramp the whole amplifier takes steps of about
* 0.3 ps once the bias starts to move, so the 12 us that the bias needs
* cannot be simulated in CI's time; start-up has its own bench. The two halves
* of the window must agree within 0.5 %, or no power is printed.
tran 1n 2u 0 5n
meas tran supply_a avg i(vsupply) from=1u to=2u
meas tran supply_early_a avg i(vsupply) from=1u to=1.5u
meas tran supply_late_a avg i(vsupply) from=1.5u to=2u
meas tran vdd_ripple_v pp v(vdd_pin) from=1u to=2u
meas tran vd1_v avg v(xdut.d1) from=1u to=2u
meas tran vgt_v avg v(xdut.vgt) from=1u to=2u
meas tran vgt_start_v find v(xdut.vgt) at=0
let supply_drift_pct = 100 * abs(supply_late_a - supply_early_a) / abs(supply_a)
print supply_drift_pct
let supply_mw = -1000 * supply_a * v(supply)[length(v(supply)) - 1]
if supply_drift_pct < 0.5
  print supply_mw
else
  echo "supply current still drifts between 1 and 2 us, so supply_mw is not printed"
end
.endc
.end
