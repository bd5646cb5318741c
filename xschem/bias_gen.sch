v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias generator} 80 -1060 0 0 0.3 0.3 {}
T {The kit model computes as, ad, ps and pd from w and ng, so they are not set here.
Figures are from an operating point of the whole amplifier at tt and code 10 unless a corner or code is named.
Corners of the bias nodes are from an AC current injected at the node in the same amplifier.} 80 -1020 0 0 0.2 0.2 {}
T {Replica-line diode, 108 um in
6 um fingers. MPGT is eight of it,
so an eighth of I_rep flows here
(53 uA). Sized with MPGT.} 560 -870 0 0 0.2 0.2 {}
T {8 x MPR, 418 uA into the two replica
fingers, at the current density it had
with one finger, so at slow_cold its
vdss (0.11 V) sits under its 0.19 V
of Vsd and I_rep follows M1's current
(187 uA against 188 uA a finger).} 860 -870 0 0 0.2 0.2 {}
T {2.0 kOhm from VDD. No DC flows,
so VCAS is VDD, which M1 needs.
With the five C1 the corner is
1/(2 pi RCAS 5 C1), near 20 MHz.} 1360 -870 0 0 0.2 0.2 {}
T {2.0 kOhm from VDD. No DC flows, so
VBC is VDD, because at slow_cold
anything under 1.05 V leaves Mt
without Vds. With CBC and the four
Mc gates behind Rg, the corner is
near 100 MHz.} 2500 -870 0 0 0.2 0.2 {}
T {Two 6 um fingers of M2 under VCAS,
so MR1 sees the Vds of M1 (0.50 V
against 0.52 V, and 0.351 V against
0.357 V at slow_cold). At fast_cold
its gate at VDD (1.32 V) takes it
66 mV out of saturation, which is
still open.} 1090 -255 0 0 0.2 0.2 {}
T {10.9 kOhm into VGT. No DC flows,
so VGT is Y. With the VGT decoupling
and the input capacitor behind the
gate line (about 60 pF) the replica
is filtered above 0.2 MHz.} 1360 -400 0 0 0.2 0.2 {}
T {0.60 pF, the VBC filter
and the AC ground of the
four Rg.} 2720 -290 0 0 0.2 0.2 {}
T {IREF diode, 12.5 uA in each
2 um finger. MNR and MNT
copy it.} 220 30 0 0 0.2 0.2 {}
T {Sets I_rep = 6.25 uA/um x 8 um x 8
= 400 uA, M1's current in two fingers,
so 5.6 mA in each gain cell by ratio
(5.89 mA at tt). That is about 7 %
under the first cut, which lowers M1's
vdss and M2's Vgs. The width trims I_rep.} 560 30 0 0 0.2 0.2 {}
T {Two 2 um fingers of M1 at 1/14
of its current, so its Vgs
(0.83 V) is VGT. In the layout it
sits beside gain cell 1 with a
dummy finger on each side. One
finger alone had twice the Vt
mismatch variance.} 900 30 0 0 0.2 0.2 {}
T {MIP0 to MIP2 and MIN0 to MIN2 invert EN0 to EN2
for the PMOS leg switches. They switch a static
trim, so they are small.} 160 660 0 0 0.2 0.2 {}
T {Always-on copy of a leg switch,
twice as wide because MPT carries
two legs' current, so MPT sees the
same drop as a leg (11 mV at code 11).} 1400 390 0 0 0.2 0.2 {}
T {Trim-line diode, twice a leg, so
each leg gets half of MNT's 50 uA.
Twice its first width with the legs,
which lowers its Vsg (0.64 V at
slow_hot), so MNT keeps 0.43 V of Vds
there against 0.29 V of vdss.} 1620 730 0 0 0.2 0.2 {}
T {MS0 to MS2 are PMOS switches at the rail,
6 mV at 25 uA, twice their first width
with the legs. An NMOS switch next to VBN
would get about 0.5 V of Vgs at slow_cold.} 1900 390 0 0 0.2 0.2 {}
T {ML0 and ML1 are unit legs, half of MPT,
25 uA each. ML2 is half a leg (12.5 uA), so
code 11 gives 2.5 units: the in-band Gm no
longer grows past code 10, and a full third
leg only took Mt's Vds. The 7:1 mirror into
every Mt makes a unit leg Iu (175 uA) a cell.} 2000 850 0 0 0.2 0.2 {}
T {50 uA into MPT, four fingers of
MN0. A unit leg gets half and each Mt
seven times that, so Iu = 175 uA. It was
seven fingers until the line ends were
held. The held ends left the bandwidth
gain room to spare, and four fingers give
Mt 57 mV over vdss at slow_hot at code 11
(-56 mV at seven).} 1400 1330 0 0 0.2 0.2 {}
T {VBN diode, 5 um in the 2.5 um fingers
of Mt, a seventh of it, so each tail runs
seven times the leg current. The ratio
sets the compensation current that closed
the bandwidth gain at slow_cold on the
extracted core. A plain diode, because a
cascode over it left saturation at code 01.} 3120 1040 0 0 0.2 0.2 {}
T {Holds VBN at VSS at code 00
(OFF high). No leg current flows
then, so it only discharges CBN
and the Mt gates.} 3720 1100 0 0 0.2 0.2 {}
T {0.60 pF beside the 0.46 pF of the
four Mt gates. With the diode's 1/gm
(1.4 kOhm at code 10) the corner is
near 100 MHz.} 4280 1020 0 0 0.2 0.2 {}
N 320 -60 320 0 {lab=VSS}
N 320 -90 420 -90 {lab=VSS}
N 420 -90 420 0 {lab=VSS}
N 120 -160 240 -160 {lab=IREF}
N 240 -160 320 -160 {lab=IREF}
N 320 -160 320 -120 {lab=IREF}
N 240 -90 280 -90 {lab=IREF}
N 240 -160 240 -90 {lab=IREF}
N 660 -760 660 -700 {lab=VDD}
N 660 -670 760 -670 {lab=VDD}
N 760 -760 760 -670 {lab=VDD}
N 600 -670 620 -670 {lab=PR}
N 600 -670 600 -600 {lab=PR}
N 600 -600 660 -600 {lab=PR}
N 660 -60 660 0 {lab=VSS}
N 660 -90 760 -90 {lab=VSS}
N 760 -90 760 0 {lab=VSS}
N 660 -640 660 -600 {lab=PR}
N 660 -600 660 -400 {lab=PR}
N 660 -400 660 -120 {lab=PR}
N 960 -760 960 -700 {lab=VDD}
N 960 -670 1060 -670 {lab=VDD}
N 1060 -760 1060 -670 {lab=VDD}
N 660 -600 880 -600 {lab=PR}
N 880 -670 880 -600 {lab=PR}
N 880 -670 920 -670 {lab=PR}
N 960 -60 960 0 {lab=VSS}
N 960 -180 960 -150 {lab=X}
N 960 -150 960 -120 {lab=X}
N 960 -210 1060 -210 {lab=VSS}
N 1060 -210 1060 -90 {lab=VSS}
N 1060 -90 1060 0 {lab=VSS}
N 960 -90 1060 -90 {lab=VSS}
N 960 -640 960 -520 {lab=Y}
N 960 -520 960 -400 {lab=Y}
N 960 -400 960 -320 {lab=Y}
N 960 -320 960 -240 {lab=Y}
N 820 -320 960 -320 {lab=Y}
N 820 -320 820 -90 {lab=Y}
N 820 -90 920 -90 {lab=Y}
N 960 -400 1160 -400 {lab=Y}
N 1160 -340 1160 -300 {lab=VGT}
N 1160 -300 1260 -300 {lab=VGT}
N 1460 -760 1460 -590 {lab=VDD}
N 1460 -530 1460 -460 {lab=VCAS}
N 1460 -460 1560 -460 {lab=VCAS}
N 2600 -760 2600 -590 {lab=VDD}
N 2600 -530 2600 -460 {lab=VBC}
N 2600 -460 2700 -460 {lab=VBC}
N 2600 -460 2600 -290 {lab=VBC}
N 2600 -230 2600 0 {lab=VSS}
N 320 500 320 850 {lab=VDD}
N 320 910 320 940 {lab=EN0B}
N 320 940 320 970 {lab=EN0B}
N 320 1030 320 1300 {lab=VSS}
N 280 880 280 940 {lab=EN0}
N 280 940 280 1000 {lab=EN0}
N 200 940 280 940 {lab=EN0}
N 320 940 380 940 {lab=EN0B}
N 320 880 460 880 {lab=VDD}
N 460 500 460 880 {lab=VDD}
N 320 1000 460 1000 {lab=VSS}
N 460 1000 460 1300 {lab=VSS}
N 700 500 700 850 {lab=VDD}
N 700 910 700 940 {lab=EN1B}
N 700 940 700 970 {lab=EN1B}
N 700 1030 700 1300 {lab=VSS}
N 660 880 660 940 {lab=EN1}
N 660 940 660 1000 {lab=EN1}
N 580 940 660 940 {lab=EN1}
N 700 940 760 940 {lab=EN1B}
N 700 880 840 880 {lab=VDD}
N 840 500 840 880 {lab=VDD}
N 700 1000 840 1000 {lab=VSS}
N 840 1000 840 1300 {lab=VSS}
N 1080 500 1080 850 {lab=VDD}
N 1080 910 1080 940 {lab=EN2B}
N 1080 940 1080 970 {lab=EN2B}
N 1080 1030 1080 1300 {lab=VSS}
N 1040 880 1040 940 {lab=EN2}
N 1040 940 1040 1000 {lab=EN2}
N 960 940 1040 940 {lab=EN2}
N 1080 940 1140 940 {lab=EN2B}
N 1080 880 1220 880 {lab=VDD}
N 1220 500 1220 880 {lab=VDD}
N 1080 1000 1220 1000 {lab=VSS}
N 1220 1000 1220 1300 {lab=VSS}
N 1500 500 1500 560 {lab=VDD}
N 1500 620 1500 650 {lab=PTS}
N 1500 650 1500 680 {lab=PTS}
N 1500 590 1600 590 {lab=VDD}
N 1600 500 1600 590 {lab=VDD}
N 1500 710 1600 710 {lab=VDD}
N 1600 590 1600 710 {lab=VDD}
N 1440 710 1460 710 {lab=PT}
N 1440 710 1440 800 {lab=PT}
N 1440 800 1500 800 {lab=PT}
N 1500 1240 1500 1300 {lab=VSS}
N 1500 1210 1600 1210 {lab=VSS}
N 1600 1210 1600 1300 {lab=VSS}
N 1500 740 1500 800 {lab=PT}
N 1500 800 1500 1100 {lab=PT}
N 1500 1100 1500 1180 {lab=PT}
N 2000 500 2000 560 {lab=VDD}
N 2000 620 2000 650 {lab=LS0}
N 2000 650 2000 680 {lab=LS0}
N 2000 590 2100 590 {lab=VDD}
N 2100 500 2100 590 {lab=VDD}
N 2000 710 2100 710 {lab=VDD}
N 2100 590 2100 710 {lab=VDD}
N 2000 740 2000 820 {lab=VBN}
N 2300 500 2300 560 {lab=VDD}
N 2300 620 2300 650 {lab=LS1}
N 2300 650 2300 680 {lab=LS1}
N 2300 590 2400 590 {lab=VDD}
N 2400 500 2400 590 {lab=VDD}
N 2300 710 2400 710 {lab=VDD}
N 2400 590 2400 710 {lab=VDD}
N 2300 740 2300 820 {lab=VBN}
N 2600 500 2600 560 {lab=VDD}
N 2600 620 2600 650 {lab=LS2}
N 2600 650 2600 680 {lab=LS2}
N 2600 590 2700 590 {lab=VDD}
N 2700 500 2700 590 {lab=VDD}
N 2600 710 2700 710 {lab=VDD}
N 2700 590 2700 710 {lab=VDD}
N 2600 740 2600 820 {lab=VBN}
N 3000 820 3000 980 {lab=VBN}
N 3000 980 3000 1030 {lab=VBN}
N 2920 980 3000 980 {lab=VBN}
N 2920 980 2920 1060 {lab=VBN}
N 2920 1060 2960 1060 {lab=VBN}
N 3000 1090 3000 1300 {lab=VSS}
N 3100 1060 3100 1300 {lab=VSS}
N 3000 1060 3100 1060 {lab=VSS}
N 2000 820 2300 820 {lab=VBN}
N 2300 820 2600 820 {lab=VBN}
N 2600 820 3000 820 {lab=VBN}
N 3460 1060 3560 1060 {lab=OFF}
N 3600 1090 3600 1300 {lab=VSS}
N 3600 1060 3700 1060 {lab=VSS}
N 3700 1060 3700 1300 {lab=VSS}
N 4160 1090 4160 1300 {lab=VSS}
N 3000 820 3600 820 {lab=VBN}
N 3600 820 3600 1030 {lab=VBN}
N 3600 820 4160 820 {lab=VBN}
N 4160 820 4160 940 {lab=VBN}
N 4160 940 4160 1030 {lab=VBN}
N 4160 940 4260 940 {lab=VBN}
N 80 -760 660 -760 {lab=VDD}
N 660 -760 760 -760 {lab=VDD}
N 760 -760 960 -760 {lab=VDD}
N 960 -760 1060 -760 {lab=VDD}
N 1060 -760 1460 -760 {lab=VDD}
N 1460 -760 2600 -760 {lab=VDD}
N 80 0 320 0 {lab=VSS}
N 320 0 420 0 {lab=VSS}
N 420 0 660 0 {lab=VSS}
N 660 0 760 0 {lab=VSS}
N 760 0 960 0 {lab=VSS}
N 960 0 1060 0 {lab=VSS}
N 1060 0 2600 0 {lab=VSS}
N 80 500 320 500 {lab=VDD}
N 320 500 460 500 {lab=VDD}
N 460 500 700 500 {lab=VDD}
N 700 500 840 500 {lab=VDD}
N 840 500 1080 500 {lab=VDD}
N 1080 500 1220 500 {lab=VDD}
N 1220 500 1500 500 {lab=VDD}
N 1500 500 1600 500 {lab=VDD}
N 1600 500 2000 500 {lab=VDD}
N 2000 500 2100 500 {lab=VDD}
N 2100 500 2300 500 {lab=VDD}
N 2300 500 2400 500 {lab=VDD}
N 2400 500 2600 500 {lab=VDD}
N 2600 500 2700 500 {lab=VDD}
N 80 1300 320 1300 {lab=VSS}
N 320 1300 460 1300 {lab=VSS}
N 460 1300 700 1300 {lab=VSS}
N 700 1300 840 1300 {lab=VSS}
N 840 1300 1080 1300 {lab=VSS}
N 1080 1300 1220 1300 {lab=VSS}
N 1220 1300 1500 1300 {lab=VSS}
N 1500 1300 1600 1300 {lab=VSS}
N 1600 1300 3000 1300 {lab=VSS}
N 3000 1300 3100 1300 {lab=VSS}
N 3100 1300 3600 1300 {lab=VSS}
N 3600 1300 3700 1300 {lab=VSS}
N 3700 1300 4160 1300 {lab=VSS}
C {ipin.sym} 120 -160 0 0 {name=p1 lab=IREF}
C {ipin.sym} 200 940 0 0 {name=p2 lab=EN0}
C {ipin.sym} 580 940 0 0 {name=p3 lab=EN1}
C {ipin.sym} 960 940 0 0 {name=p4 lab=EN2}
C {ipin.sym} 3460 1060 0 0 {name=p5 lab=OFF}
C {opin.sym} 1260 -300 0 0 {name=p6 lab=VGT}
C {opin.sym} 1560 -460 0 0 {name=p7 lab=VCAS}
C {opin.sym} 2700 -460 0 0 {name=p8 lab=VBC}
C {opin.sym} 4260 940 0 0 {name=p9 lab=VBN}
C {iopin.sym} 80 -760 0 1 {name=p10 lab=VDD}
C {iopin.sym} 80 0 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -90 0 0 {name=MN0 w=16u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -90 0 0 {name=MNR w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1210 0 0 {name=MNT w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -670 0 0 {name=MPR w=108u l=0.5u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -670 0 0 {name=MPGT w=864u l=0.5u ng=144 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1460 -560 0 0 {name=RCAS w=1e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -210 0 0 {name=MR2 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -90 0 0 {name=MR1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1160 -370 0 0 {name=RGT w=0.5e-6 l=3.27e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 -560 0 0 {name=RBC w=1e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2600 -260 0 0 {name=CBC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 590 0 0 {name=MPTS w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 710 0 0 {name=MPT w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 590 0 0 {name=MS0 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 590 0 0 {name=MS1 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 590 0 0 {name=MS2 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 710 0 0 {name=ML0 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 710 0 0 {name=ML1 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 710 0 0 {name=ML2 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 880 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1000 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 880 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1000 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1060 0 0 {name=MBN w=5u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 1060 0 0 {name=MOFF w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4160 1060 0 0 {name=CBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l1 lab=IREF}
C {lab_wire.sym} 660 -400 0 0 {name=l2 lab=PR}
C {lab_pin.sym} 920 -210 0 0 {name=l3 lab=VCAS}
C {lab_wire.sym} 960 -150 0 0 {name=l4 lab=X}
C {lab_wire.sym} 960 -520 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 380 940 0 1 {name=l10 lab=EN0B}
C {lab_pin.sym} 760 940 0 1 {name=l11 lab=EN1B}
C {lab_pin.sym} 1140 940 0 1 {name=l12 lab=EN2B}
C {lab_pin.sym} 1460 590 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} 1500 650 0 0 {name=l14 lab=PTS}
C {lab_pin.sym} 1460 1210 0 0 {name=l15 lab=IREF}
C {lab_wire.sym} 1500 1100 0 0 {name=l16 lab=PT}
C {lab_pin.sym} 1960 590 0 0 {name=l17 lab=EN0B}
C {lab_pin.sym} 1960 710 0 0 {name=l18 lab=PT}
C {lab_wire.sym} 2000 650 0 0 {name=l19 lab=LS0}
C {lab_pin.sym} 2260 590 0 0 {name=l20 lab=EN1B}
C {lab_pin.sym} 2260 710 0 0 {name=l21 lab=PT}
C {lab_wire.sym} 2300 650 0 0 {name=l22 lab=LS1}
C {lab_pin.sym} 2560 590 0 0 {name=l23 lab=EN2B}
C {lab_pin.sym} 2560 710 0 0 {name=l24 lab=PT}
C {lab_wire.sym} 2600 650 0 0 {name=l25 lab=LS2}
C {lab_pin.sym} 80 500 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l29 lab=VSS}
