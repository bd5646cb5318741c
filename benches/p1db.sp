ridgeline-amp output P1dB at 10 GHz, one stepped transient
.include ../netlist/ridgeline_da.spice
.include fixture.inc

* open-circuit source amplitude for an available power in dBm into 50 ohm
.func amplitude(dbm) {sqrt(8 * 50 * 1e-3 * pow(10, dbm / 10))}

* 16 steps of 1 ns, each starting at a zero crossing of the 10 GHz carrier.
* The first two sit far below compression. The lowest gives the small-signal
* reference and the next shows that it has settled. The rest climb in 1 dB
* steps through compression.
Venvelope envelope 0 pwl(0 {amplitude(-30)} 1n {amplitude(-30)}
+ 1.001n {amplitude(-25)} 2n {amplitude(-25)}
+ 2.001n {amplitude(-13)} 3n {amplitude(-13)}
+ 3.001n {amplitude(-12)} 4n {amplitude(-12)}
+ 4.001n {amplitude(-11)} 5n {amplitude(-11)}
+ 5.001n {amplitude(-10)} 6n {amplitude(-10)}
+ 6.001n {amplitude(-9)} 7n {amplitude(-9)}
+ 7.001n {amplitude(-8)} 8n {amplitude(-8)}
+ 8.001n {amplitude(-7)} 9n {amplitude(-7)}
+ 9.001n {amplitude(-6)} 10n {amplitude(-6)}
+ 10.001n {amplitude(-5)} 11n {amplitude(-5)}
+ 11.001n {amplitude(-4)} 12n {amplitude(-4)}
+ 12.001n {amplitude(-3)} 13n {amplitude(-3)}
+ 13.001n {amplitude(-2)} 14n {amplitude(-2)}
+ 14.001n {amplitude(-1)} 15n {amplitude(-1)}
+ 15.001n {amplitude(0)} 16n {amplitude(0)})
Bcarrier source 0 V = v(envelope) * sin(2 * 3.14159265 * 10e9 * time)
Rsource source in 50

Cblock out load 10n
Rload load 0 50

.control
tran 2p 16n 0 2p
set wr_singlescale
set wr_vecnames
linearize v(source) v(load)
wrdata p1db.dat v(source) v(load)
.endc
.end
