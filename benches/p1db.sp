ridgeline-amp output P1dB at 10 GHz, one stepped transient
.include ../netlist/ridgeline_da.spice
.include fixture.inc

* open-circuit source amplitude for an available power in dBm into 50 ohm
.func amplitude(dbm) {sqrt(8 * 50 * 1e-3 * pow(10, dbm / 10))}

* 16 steps of 2 ns, each starting at a zero crossing of the 10 GHz carrier.
* The first two sit far below compression. The lowest gives the small-signal
* reference and the next shows that it has settled. The rest climb in 1 dB
* steps through compression.
Venvelope envelope 0 pwl(0 {amplitude(-30)} 2n {amplitude(-30)}
+ 2.001n {amplitude(-25)} 4n {amplitude(-25)}
+ 4.001n {amplitude(-13)} 6n {amplitude(-13)}
+ 6.001n {amplitude(-12)} 8n {amplitude(-12)}
+ 8.001n {amplitude(-11)} 10n {amplitude(-11)}
+ 10.001n {amplitude(-10)} 12n {amplitude(-10)}
+ 12.001n {amplitude(-9)} 14n {amplitude(-9)}
+ 14.001n {amplitude(-8)} 16n {amplitude(-8)}
+ 16.001n {amplitude(-7)} 18n {amplitude(-7)}
+ 18.001n {amplitude(-6)} 20n {amplitude(-6)}
+ 20.001n {amplitude(-5)} 22n {amplitude(-5)}
+ 22.001n {amplitude(-4)} 24n {amplitude(-4)}
+ 24.001n {amplitude(-3)} 26n {amplitude(-3)}
+ 26.001n {amplitude(-2)} 28n {amplitude(-2)}
+ 28.001n {amplitude(-1)} 30n {amplitude(-1)}
+ 30.001n {amplitude(0)} 32n {amplitude(0)})
Bcarrier source 0 V = v(envelope) * sin(2 * 3.14159265 * 10e9 * time)
Rsource source in 50

Cblock out load 10n
Rload load 0 50

.control
tran 2p 32n 0 2p
set wr_singlescale
set wr_vecnames
linearize v(source) v(load)
wrdata p1db.dat v(source) v(load)
.endc
.end
