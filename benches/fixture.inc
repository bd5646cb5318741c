* Bench fixture around ridgeline_da: bench supply, 1 nH bond wire, output
* bias tee, IREF source with a finite output impedance, and trim pins
* through series resistors. Input source and output load are the bench's own.
* ramp0 = 0 starts the bench supply at 0 V and ramps it up in 100 ns.
* Each PWL source also carries its time-zero value as its dc value. In an
* operating point ngspice's source stepping ramps dc values only, and without
* them it failed at every corner.
.param tr1=1 tr0=0 ramp0=1

Vsupply supply 0 dc {vdd*ramp0} pwl(0 {vdd*ramp0} 100n {vdd})
Lbond supply bond 1n
Rbond bond vdd_pin 0.2

* bias tee, 100 nH with 0.5 ohm, ahead of the bond wire
Ltee supply tee 100n
Rtee tee out 0.5

* IREF ramps in over the 100 ns before iref_delay, so the default of 0 has it
* on from the start
.param iref_delay=0
Iref supply iref dc {100u*min(1, max(0, (100n - iref_delay)/100n))} pwl({iref_delay-100n} 0 {iref_delay} 100u)
Rref supply iref 10meg

Vtrim1 trim1_drive 0 {vdd*tr1}
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 {vdd*tr0}
Rtrim0 trim0_drive trim0 1k

Xdut in out iref trim0 trim1 vdd_pin 0 ridgeline_da
