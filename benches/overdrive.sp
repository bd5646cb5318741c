ridgeline-amp overdrive at 10 GHz: output cell voltages past compression, one stepped transient
.include ../netlist/ridgeline_da.spice
.include fixture.inc

* open-circuit source amplitude for an available power in dBm into 50 ohm
.func amplitude(dbm) {sqrt(8 * 50 * 1e-3 * pow(10, dbm / 10))}

* 27 steps of 2 ns at zero crossings of the carrier, as in the p1db bench.
* The two lowest are the small-signal reference for the input P1dB. The rest
* climb in 1 dB steps from -14 dBm, 10 dB below the input P1dB at fast_cold,
* to +10 dBm, 14 dB past it.
Venvelope envelope 0 pwl(0 {amplitude(-30)} 2n {amplitude(-30)}
+ 2.001n {amplitude(-25)} 4n {amplitude(-25)}
+ 4.001n {amplitude(-14)} 6n {amplitude(-14)}
+ 6.001n {amplitude(-13)} 8n {amplitude(-13)}
+ 8.001n {amplitude(-12)} 10n {amplitude(-12)}
+ 10.001n {amplitude(-11)} 12n {amplitude(-11)}
+ 12.001n {amplitude(-10)} 14n {amplitude(-10)}
+ 14.001n {amplitude(-9)} 16n {amplitude(-9)}
+ 16.001n {amplitude(-8)} 18n {amplitude(-8)}
+ 18.001n {amplitude(-7)} 20n {amplitude(-7)}
+ 20.001n {amplitude(-6)} 22n {amplitude(-6)}
+ 22.001n {amplitude(-5)} 24n {amplitude(-5)}
+ 24.001n {amplitude(-4)} 26n {amplitude(-4)}
+ 26.001n {amplitude(-3)} 28n {amplitude(-3)}
+ 28.001n {amplitude(-2)} 30n {amplitude(-2)}
+ 30.001n {amplitude(-1)} 32n {amplitude(-1)}
+ 32.001n {amplitude(0)} 34n {amplitude(0)}
+ 34.001n {amplitude(1)} 36n {amplitude(1)}
+ 36.001n {amplitude(2)} 38n {amplitude(2)}
+ 38.001n {amplitude(3)} 40n {amplitude(3)}
+ 40.001n {amplitude(4)} 42n {amplitude(4)}
+ 42.001n {amplitude(5)} 44n {amplitude(5)}
+ 44.001n {amplitude(6)} 46n {amplitude(6)}
+ 46.001n {amplitude(7)} 48n {amplitude(7)}
+ 48.001n {amplitude(8)} 50n {amplitude(8)}
+ 50.001n {amplitude(9)} 52n {amplitude(9)}
+ 52.001n {amplitude(10)} 54n {amplitude(10)})
Bcarrier source 0 V = v(envelope) * sin(2 * 3.14159265 * 10e9 * time)
Rsource source in 50

Cblock out load 10n
Rload load 0 50

* Last gain cell: M2 from D5 to its source S2 under VCAS, M1 from S2 to
* ground under G5. S2 and VCAS are named as on the extracted da_core, whose
* nets are flat (xgain5_s2, not xgain5.s2).
.control
tran 2p 54n 0 2p
set wr_singlescale
set wr_vecnames
linearize v(source) v(load) v(xdut.d5) v(xdut.xcore.xgain5_s2) v(xdut.xcore.vcas) v(xdut.g5)
wrdata overdrive.dat v(source) v(load) v(xdut.d5) v(xdut.xcore.xgain5_s2) v(xdut.xcore.vcas) v(xdut.g5)
.endc
.end
