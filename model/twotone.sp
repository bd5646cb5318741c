ridgeline-amp model: two tones at 9.95 and 10.05 GHz
.include circuit.spice
.include fixture.inc

* open-circuit source amplitude for an available power in dBm into 50 ohm
.func amplitude(dbm) {sqrt(8 * 50 * 1e-3 * pow(10, dbm / 10))}

* -30 dBm a tone keeps the peak envelope 10 dB under the input 1 dB point
.param tone_dbm=-30
Vlower source middle dc 0 sin(0 {amplitude(tone_dbm)} 9.95e9)
Vupper middle 0 dc 0 sin(0 {amplitude(tone_dbm)} 10.05e9)
Rsource source in 50

Cblock out load 10n
Rload load 0 50

* 10 ns to settle, then two 20 ns periods in which every product of the
* two tones completes whole cycles
.control
tran 1p 50n 0 1p
set wr_singlescale
set wr_vecnames
linearize v(load)
wrdata ip3.dat v(load)
.endc
.end
