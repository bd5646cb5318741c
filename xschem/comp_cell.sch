v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loss-compensation cell} 120 -800 0 0 0.3 0.3 {}
T {Figures are from the comp_cell bench and from an operating point of the whole
amplifier, at tt unless a corner is named.} 120 -760 0 0 0.2 0.2 {}
T {2.1 kOhm. With Cc1 it sets the sense corner,
and above it Rg loads the drain tap with
about 0.34 mS.} 140 -520 0 0 0.2 0.2 {}
T {38 fF. The corner 1/(2 pi Rg Cc1)
is near 2 GHz. Against the gate node
Cc1 passes about 0.8 of the sense
swing, which helps linearity. Bottom
plate (c1) on SENSE, where it adds to
M2's drain rather than to Mc's gate.} 140 -370 0 0 0.2 0.2 {}
T {600 ohm. Ic Rd is 0.44 V at code 11 (732 uA), which
leaves Mc 0.39 V of Vds against 0.29 V of vdss. At
790 ohm Mc fell into triode at code 11. Through Cc2
Rd is also a loss on the gate tap, so it is no smaller.} 720 -580 0 0 0.2 0.2 {}
T {38 fF. The corner 1/(2 pi Rd Cc2) is near 5 GHz.
Below it nearly all of Cc2 sits on the gate tap
(37 fF at 1 GHz), so it is kept small. Bottom
plate (c1) on INJ, away from the drain.} 880 -480 0 0 0.2 0.2 {}
T {10 um in 1 um fingers as one device, 59 uA/um and gm
3.8 mS at code 10 (594 uA). Narrower than 14 um, because
the smaller Cgs lets Cc1 pass more sense swing (bandwidth
gain at slow_cold 13.7 to 14.4 %, extracted). One device,
because its 40 ohm gate offset sits behind Cc1 and Rg, and
two devices of five fingers moved the bandwidth 0.05 GHz
(sparam bench at tt, fingers joined by hand). Vgs 0.80 V.} 720 -215 0 0 0.2 0.2 {}
T {3 um square (14 fF), which puts the pole
g'm/(2 pi (Cs + Cgs)) near 17 GHz (7 GHz at 5 um).
The negative conductance then grows above 10 GHz,
where S11 is no longer judged, and S11 closed at
fast_cold. At code 10 Re Gm is -0.074 mS at 2 GHz
and 0.94 mS at 20 GHz, and Ic/abs(Gm) at 10 GHz
is 0.86 V.} 920 -110 0 0 0.2 0.2 {}
T {About 33 ohm, the DC path to the tail.
Ic Rs comes out of the Vds of Mt, so Rs
is 6 um wide and short (24 mV at code 11).} 140 -80 0 0 0.2 0.2 {}
T {35 um in 2.5 um fingers, seven times MBN in bias_gen,
so a full leg gives Iu = 306 uA (316, 588 and 718 uA at
codes 01, 10 and 11, comp_cell bench). L = 0.5 um for ro.
The width keeps vdss low, yet at code 11 Mt reaches
triode at the slow corners (0.20 V against 0.21 V at
slow_cold, 0.22 V against 0.28 V at slow_hot).} 140 110 0 0 0.2 0.2 {}
N 120 -640 600 -640 {lab=VDD}
N 600 -640 600 -530 {lab=VDD}
N 600 -470 600 -380 {lab=drain}
N 600 -380 600 -250 {lab=drain}
N 600 -380 700 -380 {lab=drain}
N 700 -380 770 -380 {lab=drain}
N 830 -380 1080 -380 {lab=INJ}
N 120 -220 270 -220 {lab=SENSE}
N 330 -220 440 -220 {lab=gate}
N 440 -220 510 -220 {lab=gate}
N 510 -220 560 -220 {lab=gate}
N 120 -420 440 -420 {lab=VBC}
N 440 -420 440 -350 {lab=VBC}
N 440 -290 440 -220 {lab=gate}
N 600 -190 600 -120 {lab=source}
N 600 -120 600 -90 {lab=source}
N 600 -120 720 -120 {lab=source}
N 720 -120 840 -120 {lab=source}
N 600 -30 600 20 {lab=tail}
N 600 20 600 50 {lab=tail}
N 120 80 560 80 {lab=VBN}
N 120 200 600 200 {lab=VSS}
N 600 200 740 200 {lab=VSS}
N 740 200 840 200 {lab=VSS}
N 840 200 1240 200 {lab=VSS}
N 600 110 600 200 {lab=VSS}
N 600 80 740 80 {lab=VSS}
N 740 80 740 200 {lab=VSS}
N 840 -60 840 200 {lab=VSS}
N 600 -220 1240 -220 {lab=VSS}
N 1240 -220 1240 200 {lab=VSS}
C {ipin.sym} 120 -220 0 0 {name=p1 lab=SENSE}
C {opin.sym} 1080 -380 0 0 {name=p2 lab=INJ}
C {ipin.sym} 120 -420 0 0 {name=p3 lab=VBC}
C {ipin.sym} 120 80 0 0 {name=p4 lab=VBN}
C {iopin.sym} 120 -640 0 1 {name=p5 lab=VDD}
C {iopin.sym} 120 200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -220 1 0 {name=Cc1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 440 -320 0 0 {name=Rg w=1e-6 l=1.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -220 0 0 {name=Mc l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=Rd w=1e-6 l=2.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 -380 3 0 {name=Cc2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 -90 0 0 {name=Cs model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=Rs w=6e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 80 0 0 {name=Mt l=0.5u w=35u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 700 -380 0 0 {name=l1 lab=drain}
C {lab_wire.sym} 510 -220 0 0 {name=l2 lab=gate}
C {lab_wire.sym} 720 -120 0 0 {name=l3 lab=source}
C {lab_wire.sym} 600 20 0 0 {name=l4 lab=tail}
