ridgeline-amp noise figure, 0.5 to 20 GHz, code 10
.include ../netlist/ridgeline_da.spice
.include fixture.inc

* KLU leaves .noise without its output vectors, so force the sparse solver.
.options sparse

* 50 ohm source and load
* Both resistors are noiseless, so that inoise holds only the amplifier's own
* noise referred to the source voltage. The load's noise belongs to the next
* stage, and meas/noise.tcl adds the source's at 290 K itself.
Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Cblock out load 10n
Rload load 0 50 noisy=0

* poly resistor probes
* Each kit resistor is fed by a current source and compared with an ideal
* resistor. For a resistor that makes thermal noise, onoise times inoise is
* 4kT at any value, so the ratio to the ideal one must be 1.
Iprobe_rsil 0 probe_rsil dc 0 ac 1
XRprobe_rsil probe_rsil 0 0 rsil w=3e-6 l=20.2e-6 m=1 b=0
Iprobe_rppd 0 probe_rppd dc 0 ac 1
XRprobe_rppd probe_rppd 0 0 rppd w=1e-6 l=2.1e-6 m=1 b=0
Iprobe_rhigh 0 probe_rhigh dc 0 ac 1
XRprobe_rhigh probe_rhigh 0 0 rhigh w=0.5e-6 l=35e-6 m=1 b=0
Iprobe_ideal 0 probe_ideal dc 0 ac 1
Rprobe_ideal probe_ideal 0 1k

.control
set wr_singlescale
set wr_vecnames

* noise leaves its integrated plot current, so step back to the spectra
noise v(load) Vsource dec 40 0.5e9 20e9
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum

* 1 MHz keeps the probes' own capacitance out of the ratio
foreach kind rsil rppd rhigh ideal
  noise v(probe_{$kind}) Iprobe_{$kind} lin 2 1e6 2e6
  setplot previous
  wrdata resistor_{$kind}.dat inoise_spectrum onoise_spectrum
end
.endc
.end
