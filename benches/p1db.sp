ridgeline-amp output P1dB at 10 GHz, one stepped transient
.include ../netlist/ridgeline_da.spice
.include fixture.inc

* 16 steps of 1 dB, 2 ns each; every step starts at a zero crossing of the
* 10 GHz carrier. a{k} is the open-circuit amplitude for pstart + k dBm
* of available power into 50 ohm.
.param pstart = -15
.param a0 = {sqrt(0.4*exp(2.302585*(pstart+0)/10))}
.param a1 = {sqrt(0.4*exp(2.302585*(pstart+1)/10))}
.param a2 = {sqrt(0.4*exp(2.302585*(pstart+2)/10))}
.param a3 = {sqrt(0.4*exp(2.302585*(pstart+3)/10))}
.param a4 = {sqrt(0.4*exp(2.302585*(pstart+4)/10))}
.param a5 = {sqrt(0.4*exp(2.302585*(pstart+5)/10))}
.param a6 = {sqrt(0.4*exp(2.302585*(pstart+6)/10))}
.param a7 = {sqrt(0.4*exp(2.302585*(pstart+7)/10))}
.param a8 = {sqrt(0.4*exp(2.302585*(pstart+8)/10))}
.param a9 = {sqrt(0.4*exp(2.302585*(pstart+9)/10))}
.param a10 = {sqrt(0.4*exp(2.302585*(pstart+10)/10))}
.param a11 = {sqrt(0.4*exp(2.302585*(pstart+11)/10))}
.param a12 = {sqrt(0.4*exp(2.302585*(pstart+12)/10))}
.param a13 = {sqrt(0.4*exp(2.302585*(pstart+13)/10))}
.param a14 = {sqrt(0.4*exp(2.302585*(pstart+14)/10))}
.param a15 = {sqrt(0.4*exp(2.302585*(pstart+15)/10))}
Venvelope envelope 0 pwl(0 {a0} 2n {a0}
+ 2.001n {a1} 4n {a1}
+ 4.001n {a2} 6n {a2}
+ 6.001n {a3} 8n {a3}
+ 8.001n {a4} 10n {a4}
+ 10.001n {a5} 12n {a5}
+ 12.001n {a6} 14n {a6}
+ 14.001n {a7} 16n {a7}
+ 16.001n {a8} 18n {a8}
+ 18.001n {a9} 20n {a9}
+ 20.001n {a10} 22n {a10}
+ 22.001n {a11} 24n {a11}
+ 24.001n {a12} 26n {a12}
+ 26.001n {a13} 28n {a13}
+ 28.001n {a14} 30n {a14}
+ 30.001n {a15} 32n {a15})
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
