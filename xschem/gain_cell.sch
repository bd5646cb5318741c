v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode gain cell} 40 -500 0 0 0.3 0.3 {}
T {The kit model computes as, ad, ps and pd from w and ng, so they are not set here.
Figures are from the gain_cell bench at tt, which takes VGT from the bias generator (5.89 mA).
The VCAS corner is from the whole amplifier.} 40 -460 0 0 0.2 0.2 {}
T {0.73 pF. At 10 GHz VCAS moves about 14 %
as much as S2. With RCAS in bias_gen and
the five cells, the corner 1/(2 pi RCAS 5 C1)
is near 20 MHz.} 40 -320 0 0 0.2 0.2 {}
T {168 um as seven devices of four 6 um fingers, each
over one M1 device. As one device of 28 fingers its 40
ohm gate offset sat between the gate and C1 and cost
2.4 GHz at tt and 0.25 of K at fast_cold (sparam bench,
fingers joined by hand). Its drain brings the cell to
112 fF, which fills the drain tap without padding.
Inner pole 48 GHz.} 530 -330 0 0 0.2 0.2 {}
T {56 um as seven devices of four 2 um fingers. The RF
model adds its 40 ohm gate offset once a device (RGO/m),
so 5.7 ohm here against 40 ohm as one device. Four, not
two fingers, because under three the model lengthens the
charge length by 40 nm: fourteen devices of two gave
16.62 GHz at slow_hot against 17.80, and four of seven
17.00 (sparam bench, fingers joined by hand). gm 29.1 mS
at 1 GHz and 25.3 mS at 20 GHz, gate 103 fF at 10 GHz.
MR1 in bias_gen copies two 2 um fingers.} 530 -170 0 0 0.2 0.2 {}
N 400 -340 400 -230 {lab=D}
N 400 -340 680 -340 {lab=D}
N 400 -170 400 -150 {lab=S2}
N 400 -150 400 -130 {lab=S2}
N 240 -100 360 -100 {lab=G}
N 80 -200 160 -200 {lab=VCAS}
N 160 -200 360 -200 {lab=VCAS}
N 80 0 160 0 {lab=VSS}
N 160 0 400 0 {lab=VSS}
N 400 0 500 0 {lab=VSS}
N 160 -140 160 0 {lab=VSS}
N 400 -70 400 0 {lab=VSS}
N 400 -200 500 -200 {lab=VSS}
N 500 -200 500 -100 {lab=VSS}
N 500 -100 500 0 {lab=VSS}
N 400 -100 500 -100 {lab=VSS}
C {ipin.sym} 240 -100 0 0 {name=p1 lab=G}
C {opin.sym} 680 -340 0 0 {name=p2 lab=D}
C {ipin.sym} 80 -200 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 80 0 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=M1 l=0.13u w=8u ng=4 m=7 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -200 0 0 {name=M2 l=0.13u w=24u ng=4 m=7 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/cap_cmim.sym} 160 -170 0 0 {name=C1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 400 -150 0 0 {name=l1 lab=S2}
