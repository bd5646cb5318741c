v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} 40 -380 0 0 {name=p2 lab=EN0}
C {iopin.sym} 40 -360 0 0 {name=p3 lab=EN1}
C {iopin.sym} 40 -340 0 0 {name=p4 lab=EN2}
C {iopin.sym} 40 -320 0 0 {name=p5 lab=OFF}
C {iopin.sym} 40 -300 0 0 {name=p6 lab=VGT}
C {iopin.sym} 40 -280 0 0 {name=p7 lab=VCAS}
C {iopin.sym} 40 -260 0 0 {name=p8 lab=VBC}
C {iopin.sym} 40 -240 0 0 {name=p9 lab=VBN}
C {iopin.sym} 40 -220 0 0 {name=p10 lab=VDD}
C {iopin.sym} 40 -200 0 0 {name=p11 lab=VSS}
T {as, ad, ps and pd are left out: the kit model computes them from w and ng} 200 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN0 w=16u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {IREF diode, 12.5 uA a finger} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 200 0 0 {name=MNR w=9.08u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 170 0 0 {name=l5 lab=PR}
C {lab_pin.sym} 520 200 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 560 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 560 200 0 0 {name=l8 lab=VSS}
T {replica current knob:
I_rep = 25 uA/um x w
227 uA = 6.35 mA / 28 M1 fingers} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=MNB w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 860 200 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 900 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 900 200 0 0 {name=l12 lab=VSS}
T {25 uA for VBCR} 820 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 200 0 0 {name=MNT w=10u l=2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l13 lab=PT}
C {lab_pin.sym} 1200 200 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 1240 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1240 200 0 0 {name=l16 lab=VSS}
T {trim knob:
Iu = 25 uA x ng at each Mt, 125 uA} 1160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MPR w=12u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 520 0 0 {name=l18 lab=PR}
C {lab_pin.sym} 220 550 0 0 {name=l19 lab=PR}
C {lab_pin.sym} 220 520 0 0 {name=l20 lab=VDD}
T {replica line diode, 1/4 of I_rep} 140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 520 0 0 {name=MPGT w=48u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 490 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 520 520 0 0 {name=l22 lab=PR}
C {lab_pin.sym} 560 550 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 560 520 0 0 {name=l24 lab=VDD}
T {I_rep into the VGT replica} 480 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 520 0 0 {name=RCAS w=1e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 490 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 550 0 0 {name=l27 lab=VCAS}
T {2 k into the cells' VCAS caps, a 20 MHz filter.
VCAS is VDD: at 6 mA M1 needs all of it.} 820 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 520 0 0 {name=MPB w=8u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 490 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1200 520 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 1240 550 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 1240 520 0 0 {name=l32 lab=VDD}
T {VBCR line diode} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=MPBC w=8u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1540 520 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1580 550 0 0 {name=l35 lab=VBCR}
C {lab_pin.sym} 1580 520 0 0 {name=l36 lab=VDD}
T {25 uA into VBCR} 1500 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 840 0 0 {name=MR2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 180 840 0 0 {name=l38 lab=VCAS}
C {lab_pin.sym} 220 870 0 0 {name=l39 lab=X}
C {lab_pin.sym} 220 840 0 0 {name=l40 lab=VSS}
T {one finger of gain-cell M2,
so MR1 sees the Vds of M1} 140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 840 0 0 {name=MR1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 810 0 0 {name=l41 lab=X}
C {lab_pin.sym} 520 840 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 560 870 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 560 840 0 0 {name=l44 lab=VSS}
T {one finger of gain-cell M1} 480 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 840 0 0 {name=RGT w=0.5e-6 l=3.27e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 810 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 880 870 0 0 {name=l46 lab=VGT}
T {10 k to the decoupled gate line} 820 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 840 0 0 {name=RBC w=1e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 810 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 870 0 0 {name=l49 lab=VBC}
T {2 k from VDD: Mc's gate sits at VDD,
or Mt loses its Vds at slow_cold} 1160 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 840 0 0 {name=MBC w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 810 0 0 {name=l53 lab=VBCR}
C {lab_pin.sym} 1880 840 0 0 {name=l54 lab=VBCR}
C {lab_pin.sym} 1920 870 0 0 {name=l55 lab=XB}
C {lab_pin.sym} 1920 840 0 0 {name=l56 lab=VSS}
T {tracks the Vth of Mc} 1840 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 840 0 0 {name=RB w=0.5e-6 l=11.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 810 0 0 {name=l57 lab=XB}
C {lab_pin.sym} 2240 870 0 0 {name=l58 lab=VSS}
T {6.1 k, VBCR 0.80 V at tt, so the
diode's drain sits near Mt's} 2180 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2580 840 0 0 {name=CBC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 810 0 0 {name=l59 lab=VBC}
C {lab_pin.sym} 2580 870 0 0 {name=l60 lab=VSS}
T {0.6 pF} 2520 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1160 0 0 {name=MPTS w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 180 1160 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 220 1190 0 0 {name=l63 lab=PTS}
C {lab_pin.sym} 220 1160 0 0 {name=l64 lab=VDD}
T {always-on copy of a leg switch,
twice as wide for the 2:1 diode} 140 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1160 0 0 {name=MPT w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1130 0 0 {name=l65 lab=PTS}
C {lab_pin.sym} 520 1160 0 0 {name=l66 lab=PT}
C {lab_pin.sym} 560 1190 0 0 {name=l67 lab=PT}
C {lab_pin.sym} 560 1160 0 0 {name=l68 lab=VDD}
T {trim line diode, two legs} 480 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1160 0 0 {name=MS0 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1130 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 860 1160 0 0 {name=l70 lab=EN0B}
C {lab_pin.sym} 900 1190 0 0 {name=l71 lab=LS0}
C {lab_pin.sym} 900 1160 0 0 {name=l72 lab=VDD}
T {leg switch} 820 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1160 0 0 {name=MS1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1130 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1200 1160 0 0 {name=l74 lab=EN1B}
C {lab_pin.sym} 1240 1190 0 0 {name=l75 lab=LS1}
C {lab_pin.sym} 1240 1160 0 0 {name=l76 lab=VDD}
T {leg switch} 1160 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1160 0 0 {name=MS2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1130 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1540 1160 0 0 {name=l78 lab=EN2B}
C {lab_pin.sym} 1580 1190 0 0 {name=l79 lab=LS2}
C {lab_pin.sym} 1580 1160 0 0 {name=l80 lab=VDD}
T {leg switch} 1500 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1160 0 0 {name=ML0 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1130 0 0 {name=l81 lab=LS0}
C {lab_pin.sym} 1880 1160 0 0 {name=l82 lab=PT}
C {lab_pin.sym} 1920 1190 0 0 {name=l83 lab=VBN}
C {lab_pin.sym} 1920 1160 0 0 {name=l84 lab=VDD}
T {unit leg, Iu/4} 1840 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1160 0 0 {name=ML1 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1130 0 0 {name=l85 lab=LS1}
C {lab_pin.sym} 2220 1160 0 0 {name=l86 lab=PT}
C {lab_pin.sym} 2260 1190 0 0 {name=l87 lab=VBN}
C {lab_pin.sym} 2260 1160 0 0 {name=l88 lab=VDD}
T {unit leg, Iu/4} 2180 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 1160 0 0 {name=ML2 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 1130 0 0 {name=l89 lab=LS2}
C {lab_pin.sym} 2560 1160 0 0 {name=l90 lab=PT}
C {lab_pin.sym} 2600 1190 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 2600 1160 0 0 {name=l92 lab=VDD}
T {unit leg, Iu/4} 2520 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1480 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 180 1480 0 0 {name=l94 lab=EN0}
C {lab_pin.sym} 220 1510 0 0 {name=l95 lab=EN0B}
C {lab_pin.sym} 220 1480 0 0 {name=l96 lab=VDD}
T {EN inverters} 140 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1480 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1450 0 0 {name=l97 lab=EN0B}
C {lab_pin.sym} 520 1480 0 0 {name=l98 lab=EN0}
C {lab_pin.sym} 560 1510 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 560 1480 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1480 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1450 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 860 1480 0 0 {name=l102 lab=EN1}
C {lab_pin.sym} 900 1510 0 0 {name=l103 lab=EN1B}
C {lab_pin.sym} 900 1480 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1480 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1450 0 0 {name=l105 lab=EN1B}
C {lab_pin.sym} 1200 1480 0 0 {name=l106 lab=EN1}
C {lab_pin.sym} 1240 1510 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1240 1480 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1480 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1450 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1540 1480 0 0 {name=l110 lab=EN2}
C {lab_pin.sym} 1580 1510 0 0 {name=l111 lab=EN2B}
C {lab_pin.sym} 1580 1480 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1480 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1450 0 0 {name=l113 lab=EN2B}
C {lab_pin.sym} 1880 1480 0 0 {name=l114 lab=EN2}
C {lab_pin.sym} 1920 1510 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1920 1480 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MBNC w=40u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l117 lab=VBN}
C {lab_pin.sym} 180 1800 0 0 {name=l118 lab=VBCR}
C {lab_pin.sym} 220 1830 0 0 {name=l119 lab=XN}
C {lab_pin.sym} 220 1800 0 0 {name=l120 lab=VSS}
T {gated by VBC as Mc is, so the
diode drain sits near 0.3 V like
the drain of Mt} 140 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1800 0 0 {name=MBN w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1770 0 0 {name=l121 lab=XN}
C {lab_pin.sym} 520 1800 0 0 {name=l122 lab=VBN}
C {lab_pin.sym} 560 1830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 560 1800 0 0 {name=l124 lab=VSS}
T {one finger of Mt} 480 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1800 0 0 {name=MOFF w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l125 lab=VBN}
C {lab_pin.sym} 860 1800 0 0 {name=l126 lab=OFF}
C {lab_pin.sym} 900 1830 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 900 1800 0 0 {name=l128 lab=VSS}
T {turns the tails off at code 00} 820 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 1800 0 0 {name=CBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l129 lab=VBN}
C {lab_pin.sym} 1220 1830 0 0 {name=l130 lab=VSS}
T {0.6 pF} 1160 1850 0 0 0.2 0.2 {}
