ridgeline-amp resistance of each line end at 1 GHz
.include ../netlist/ridgeline_da.spice
.include fixture.inc

Rsource in 0 50
Cblock out load 10n
Rload load 0 50

* A copy of each end is held at the operating point of the amplifier's own
* end by controlled sources, so the AC test sees RT and MT alone and not the
* line behind them. The copies draw their own mismatch.
Egret gret 0 xdut.vgt 0 1
Eggate ggate 0 xdut.vtrimg 0 1
Egterm gbias 0 xdut.gt 0 1
Vgtest gterm gbias dc 0 ac 1
Xgcopy gterm gret ggate 0 term_gate

Edret dret 0 vdd_pin 0 1
Edgate dgate 0 xdut.vtrimd 0 1
Edterm dbias 0 xdut.dt 0 1
Vdtest dterm dbias dc 0 ac 1
Xdcopy dterm dret dgate 0 term_drain

.control
op
let vtrimg_v = v(xdut.vtrimg)
let vtrimd_v = v(xdut.vtrimd)
let vgt_v = v(xdut.vgt)
let vdt_drop_mv = (v(vdd_pin) - v(xdut.dt))*1e3
print vtrimg_v vtrimd_v vgt_v vdt_drop_mv

* Each ac starts on an empty plot, so that a failed one leaves no vectors of
* the last analysis to measure.
setplot new
ac lin 1 1e9 1e9
let term_g_ohm = real(1/(-i(vgtest)))
let term_d_ohm = real(1/(-i(vdtest)))
print term_g_ohm term_d_ohm
.endc
.end
