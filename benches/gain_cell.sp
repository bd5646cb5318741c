gain_cell block bench

* bias generator as in the amplifier, code 10, with the VGT decoupling
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Ven0 en0 0 {vdd}
Ven1 en1 0 {vdd}
Ven2 en2 0 0
Voff off 0 0
Xbias iref en0 en1 en2 off vgt vcas vbc vbn vdd 0 bias_gen
XCvgt vgt 0 cap_cmim w=70e-6 l=70e-6 m=8

* gate line tap, half a line each way, AC-coupled; the bench coil carries
* VGT to the gate as the gate line does
Vgate gsrc 0 dc 0 ac 1
Rgate gsrc gac 25
Cgate gac g 100n
Lgate vgt g 10u

* drain line at its DC level, AC-shorted
Vdrain d 0 dc {vdd-0.07} ac 0

Xdut g d vcas 0 gain_cell

* test current into the inner node, used only for the pole
Iinner 0 xdut.s2 dc 0 ac 0

.control
op
let id_ma = -i(vdrain)*1e3
let vds1_v = v(xdut.s2)
let vds2_v = v(d) - v(xdut.s2)
print id_ma vds1_v vds2_v

* gm and input, drain shorted
* Each ac starts on an empty plot, so that a failed one leaves no vectors of
* the last analysis to measure.
setplot new
ac lin 20 1e9 20e9
let omega = 2*pi*real(frequency)
let gm = -i(vdrain)/v(g)
let gm_1g_ms = abs(gm[0])*1e3
let gm_20g_ms = abs(gm[19])*1e3
let gm_ratio_20g = gm_20g_ms/gm_1g_ms
let y11 = (v(gsrc) - v(g))/(25*v(g))
let cin_ff = imag(y11[9])/omega[9]*1e15
print gm_1g_ms gm_20g_ms gm_ratio_20g cin_ff

* output admittance, gate shorted
alter vgate acmag=0
alter rgate resistance=1m
alter vdrain acmag=1
setplot new
ac lin 20 1e9 20e9
let omega = 2*pi*real(frequency)
let y22 = -i(vdrain)
let cout_ff = imag(y22[9])/omega[9]*1e15
let rout_ohm = 1/real(y22[0])
print cout_ff rout_ohm

* inner node admittance, gate on its source and drain shorted
alter rgate resistance=25
alter vdrain acmag=0
alter iinner acmag=1
setplot new
ac lin 20 1e9 20e9
let yinner = 1/v(xdut.s2)
let inner_pole_ghz = real(yinner[9])/imag(yinner[9])*real(frequency[9])/1e9
print inner_pole_ghz
.endc

.end
