v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode gain cell} 40 -260 0 0 0.3 0.3 {}
T {junction areas and perimeters are left to the kit model (as=0)} 40 -230 0 0 0.2 0.2 {}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=G}
C {iopin.sym} 40 -180 0 0 {name=p2 lab=D}
C {iopin.sym} 40 -160 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 40 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 x 2u fingers keep the gate near 70 fF a tap.
2u fingers match the bias replica.} 250 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=S2}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M2 l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 x M1 in 3u fingers lowers Vgs to give M1 headroom.
Wider would push the drain past 40 fF.} 250 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=VCAS}
C {lab_pin.sym} 220 -130 0 0 {name=l6 lab=D}
C {lab_pin.sym} 220 -70 0 0 {name=l7 lab=S2}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 -100 0 0 {name=C1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
T {about 0.73 pF, ten times the gate of M2} 590 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -130 0 0 {name=l9 lab=VCAS}
C {lab_pin.sym} 560 -70 0 0 {name=l10 lab=VSS}
