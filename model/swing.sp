ridgeline-amp model: gain_cell compression at 10 GHz with its drain on the line's load
.include circuit.spice

* The gate is driven at 10 GHz in twelve 2 ns steps, each starting at a zero
* crossing. The drain works into n Z0/2 = 125 ohm, since the last tap swings
* with the current of all five cells into the line's two halves. The cell is
* the bench's drawn copy, as in blocks.sp.
.subckt trim_bias VGT VCAS VBC VBN VDD VSS t1=1 t0=0
Iref VDD iref 100u
Ven0 en0 VSS {vdd*max(t1, t0)}
Ven1 en1 VSS {vdd*t1}
Ven2 en2 VSS {vdd*t1*t0}
Voff off VSS {vdd*(1 - max(t1, t0))}
Xbias iref en0 en1 en2 off VGT VCAS VBC VBN VDD VSS bias_gen
XCvgt VGT VSS cap_cmim w=70e-6 l=70e-6 m=8
.ends

Vsupply vdd 0 {vdd}
Xbias vgt vcas vbc vbn vdd 0 trim_bias t1=1 t0=0

Venvelope envelope 0 pwl(0 0.01 2n 0.01 2.001n 0.02 4n 0.02 4.001n 0.04 6n 0.04
+ 6.001n 0.06 8n 0.06 8.001n 0.08 10n 0.08 10.001n 0.10 12n 0.10
+ 12.001n 0.12 14n 0.12 14.001n 0.15 16n 0.15 16.001n 0.18 18n 0.18
+ 18.001n 0.22 20n 0.22 20.001n 0.26 22n 0.26 22.001n 0.30 24n 0.30)
Bgate gsrc 0 V = v(envelope) * sin(2 * 3.14159265 * 10e9 * time)
Cgate gsrc g 100n
Lgate vgt g 10u

Vline line 0 {vdd-0.07}
Lfeed line d 10u
Cblock d load 100n
Rload load 0 125
Xdut g d vcas 0 gain_cell_drawn

.control
tran 1p 24n 0 1p
set wr_singlescale
set wr_vecnames
linearize v(gsrc) v(load)
wrdata swing.dat v(gsrc) v(load)
.endc
.end
