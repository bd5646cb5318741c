ridgeline-amp model: admittances at the core's taps, one tap driven at a time
.include circuit.spice

* The core is biased as in the amplifier at code 00, where the fit is made:
* IREF, the decoder's EN levels, the VGT decoupling, the gate taps on VGT
* and the drain taps on the line level through coils. Each tap has a 0 V
* port behind a DC block.
.param tr1=0 tr0=0
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Ven0 en0 0 {vdd*max(tr1, tr0)}
Ven1 en1 0 {vdd*tr1}
Ven2 en2 0 {vdd*tr1*tr0}
Voff off 0 {vdd*(1 - max(tr1, tr0))}
XCvgt vgt 0 cap_cmim w=70e-6 l=70e-6 m=8
Vline line 0 {vdd-0.07}

Lg1 vgt g1 1u
Cg1 pg1 g1 1u
Vg1 pg1 0 dc 0 ac 0
Lg2 vgt g2 1u
Cg2 pg2 g2 1u
Vg2 pg2 0 dc 0 ac 0
Lg3 vgt g3 1u
Cg3 pg3 g3 1u
Vg3 pg3 0 dc 0 ac 0
Lg4 vgt g4 1u
Cg4 pg4 g4 1u
Vg4 pg4 0 dc 0 ac 0
Lg5 vgt g5 1u
Cg5 pg5 g5 1u
Vg5 pg5 0 dc 0 ac 0

Ld1 line d1 1u
Cd1 pd1 d1 1u
Vd1 pd1 0 dc 0 ac 0
Ld2 line d2 1u
Cd2 pd2 d2 1u
Vd2 pd2 0 dc 0 ac 0
Ld3 line d3 1u
Cd3 pd3 d3 1u
Vd3 pd3 0 dc 0 ac 0
Ld4 line d4 1u
Cd4 pd4 d4 1u
Vd4 pd4 0 dc 0 ac 0
Ld5 line d5 1u
Cd5 pd5 d5 1u
Vd5 pd5 0 dc 0 ac 0

Xcore g1 g2 g3 g4 g5 d1 d2 d3 d4 d5 iref en0 en1 en2 off vgt vtrimg vtrimd vdd 0 da_core

.control
set wr_singlescale
set wr_vecnames
foreach port g1 g2 g3 g4 g5 d1 d2 d3 d4 d5
  alter v{$port} acmag=1
  ac lin 20 1e9 20e9
  foreach tap g1 g2 g3 g4 g5 d1 d2 d3 d4 d5
    let re_{$tap} = real(-i(v{$tap}))
    let im_{$tap} = imag(-i(v{$tap}))
  end
  wrdata taps_{$port}_c00.dat re_g1 im_g1 re_g2 im_g2 re_g3 im_g3 re_g4 im_g4 re_g5 im_g5 re_d1 im_d1 re_d2 im_d2 re_d3 im_d3 re_d4 im_d4 re_d5 im_d5
  alter v{$port} acmag=0
end
.endc
.end
