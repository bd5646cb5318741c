v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loss-compensation cell: capacitively degenerated Mc senses the drain line and injects into the gate line} 40 -320 0 0 0.3 0.3 {}
C {iopin.sym} 40 -240 0 0 {name=p1 lab=SENSE}
C {iopin.sym} 40 -220 0 0 {name=p2 lab=INJ}
C {iopin.sym} 40 -200 0 0 {name=p3 lab=VBC}
C {iopin.sym} 40 -180 0 0 {name=p4 lab=VBN}
C {iopin.sym} 40 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -140 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cc1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=SENSE}
T {38 fF, smallest plate. With Rg the corner is 2 GHz,
and against the gate node it taps the sense down
by about 0.8, which buys linearity.
Bottom plate on SENSE, where the drain line needs padding anyway} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=Rg w=1e-6 l=1.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=VBC}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=gate}
T {2.0 kOhm, sets the sense corner.
Loads the drain line with 0.35 mS above 10 GHz} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=Mc l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 480 -30 0 0 {name=l6 lab=drain}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=source}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {30 uA/um at code 10, gm near 2 mS and fT near 30 GHz.
Narrower raises Vgs, which slow_cold cannot afford,
and wider adds Cgd across the two lines.
The kit model computes the junction areas} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rd w=1e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=drain}
T {794 Ohm keeps Ic Rd near 0.27 V at code 11.
Through Cc2 it is a 1 mS loss on the gate line,
so it is as large as the headroom allows} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=Cc2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l11 lab=drain}
C {lab_pin.sym} 760 30 0 0 {name=l12 lab=INJ}
T {38 fF, corner near 5 GHz with Rd. Kept small
because all of it sits on the gate tap at 1 GHz.
Bottom plate on INJ, not on the drain} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 200 0 0 {name=Cs model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l13 lab=source}
C {lab_pin.sym} 460 230 0 0 {name=l14 lab=VSS}
T {38 fF with Cgs and the tail parasitics puts the
pole near 7 GHz. A higher pole needs more current
for the same Gm at 20 GHz and clips earlier} 420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 200 0 0 {name=Rs w=1e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l15 lab=source}
C {lab_pin.sym} 640 230 0 0 {name=l16 lab=tail}
T {199 Ohm, about 0.05 V at code 10} 600 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mt l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 820 170 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 820 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=VSS}
T {Four fingers of the bias generator diode, a 4:1 mirror.
ro near 13 kOhm gives gm Rdc near 26 at code 10} 780 260 0 0 0.2 0.2 {}
