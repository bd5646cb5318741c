v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate channel bridge, its replica centred on VGT} 600 -1420 0 0 0.3 0.3 {}
T {VGT buffer: holds MIDG, the replica mid-point, at VGT through the gate leg sink} 1900 -1420 0 0 0.3 0.3 {}
T {gate channel OTA: resistor-loaded preamp, second pair, common-source output} 3800 -1420 0 0 0.3 0.3 {}
T {drain channel bridge, from VDD like MT} 5800 -1420 0 0 0.3 0.3 {}
T {drain channel OTA, as the gate channel but for its input pair} 7100 -1420 0 0 0.3 0.3 {}
T {termination servo} 80 -2000 0 0 0.2 0.2 {}
T {The kit model computes as, ad, ps and pd from w and ng, so they are not set here. Figures are from the
term_servo bench at tt unless a corner is named. A device's margin is its Vds over vdss in an operating point
of the same circuit with the amplifier's loads on the bias generator. The bench prints the least of them as
sat_margin_mv.} 80 -1960 0 0 0.2 0.2 {}
T {RFEED: 4.4 kOhm of rppd from VDD. The bridge
top TG sits half a replica drop over VGT,
0.16 V under VDD at slow_cold, where no MOS
would stay in saturation. The leg current
follows VDD less VGT, 33 uA at slow_cold, 70
uA at tt and 111 uA at fast_cold.} 600 80 0 0 0.2 0.2 {}
T {RTG and MRG: the gate end's replica at k =
40, forty RT units with one 1.5 um finger of
MT across them (MT's 60 um over 40). Forty
is the most that keeps MT's finger. The
nwell is on MIDG, as MT's is on VGT.} 600 324 0 0 0.2 0.2 {}
T {RRG: the reference, forty short rppd units
of 99.7 Ohm, twice the replica. Their head
resistance sets the 0.947 to 1.075 spread of
the target.} 600 534 0 0 0.2 0.2 {}
T {RVG1 to RVG6: 10 kOhm segments across the
bridge (6 uA). MIDG after the first is the
replica's mid-point at balance, so MRG sees
MT's Vsg in the middle of its channel. MG
after the second is the replica's foot at
balance. RVG1 and RVG2 are 0.65 % short,
which puts the target at 40 x 49.5 Ohm
instead of 40 x 49.85 Ohm.} 1000 80 0 0 0.2 0.2 {}
T {MLG: 8 x MF9, wide for a low vdss. At
fast_cold the 189 mV replica drop leaves CG
at 0.31 V and MLG 140 mV over vdss.} 1000 392 0 0 0.2 0.2 {}
T {MF1, MF2: 20/2 um pair at 6.3 uA. VGT only
drives this gate, so it moves by under 0.01
mV, and MIDG stays within 0.6 mV of VGT at
every corner.} 1900 80 0 0 0.2 0.2 {}
T {RF1, RF2: 42 kOhm of rhigh, 0.29 V of drop,
as much as the inputs 0.19 V under VDD
allow. MF1 and MF2 keep 65 mV over vdss at
slow_hot.} 1900 256 0 0 0.2 0.2 {}
T {MF0: two IREF units (12.5 uA). MF5: a 0.25
um unit (1.6 uA), so that the second pair's
low gm keeps the buffer loop's unity gain at
0.9 to 4.4 MHz with CF.} 1900 432 0 0 0.2 0.2 {}
T {MF3, MF4: 2/8 um for a Vgs of 0.39 V, which
leaves them 93 mV over vdss at tt and 50 mV
at ff, 1.08 V, 85 C (35 mV at 2/4 um). MF6,
MF7: 4/2 um, the unit of MF8.} 2300 80 0 0 0.2 0.2 {}
T {MF8: 10 x MF6 at the same length, 7 uA at
tt, so FX balances near FD1 over the leg
current's range. MF9: the diode for MLG, an
eighth of it.} 2300 256 0 0 0.2 0.2 {}
T {CF: 14.6 pF, the buffer loop's dominant
pole. RFZ: 1.1 kOhm, a zero near 10 MHz.
Phase margin 75 degrees or more at the four
corners, from an AC run of a netlist copy
with the loop broken at FX.} 2300 432 0 0 0.2 0.2 {}
T {GM1, GM2: 40/5 um, 200 um2 each for offset,
at 6.2 uA. At slow_hot the replica drops
only 67 mV and two thirds of its change
reach the pair, so 1 mV of offset moves the
gate end 2 %.} 3800 80 0 0 0.2 0.2 {}
T {GR1, GR2: 39 kOhm of rppd, 0.24 V of drop
and a preamp gain of 3.9 (slow_hot) to 5.2
(slow_cold). More drop takes the drain
channel's pair, whose inputs sit 0.19 V
under VDD, out of saturation.} 3800 290 0 0 0.2 0.2 {}
T {GM0: two IREF units (12.5 uA). GM5: one
(6.25 uA).} 3800 500 0 0 0.2 0.2 {}
T {GM3, GM4: 16/4 um (64 um2), their offset
divided by the preamp gain. GM6, GM7: 64/2
um in weak inversion, whose Vsg of 0.35 V
leaves GM3 and GM4 80 mV over vdss at tt.} 4250 80 0 0 0.2 0.2 {}
T {GM8: the same as GM6, so GX balances at GD1.
GRY: 100 kOhm of rhigh to VSS, 2.5 uA at tt.
A resistor, not a MOS sink, lets VTRIMG
reach 0 V (MT fully on) with no device out
of saturation.} 4250 256 0 0 0.2 0.2 {}
T {GCC: 7.3 pF Miller cap. GRZ: 24 kOhm of
rhigh, which puts the zero in the left half-
plane. The loop's unity gain is 0.26 to 0.82
MHz at the four corners, phase margin 83
degrees or more.} 4700 80 0 0 0.2 0.2 {}
T {GCY: 1.9 pF on VTRIMG, which holds MT's gate
still against the line's RF that its Cgd
couples in.} 4700 290 0 0 0.2 0.2 {}
T {RTD and MRD: the drain end's replica at k =
20, twenty RT units with one 1.5 um finger
(MT's 30 um over 20), nwell on VDD like MT.
At 95 uA it runs at twice the end's current
density, so its large-signal drop (94 mV)
matches MT's small-signal resistance at the
end's 47 mV of DC drop.} 5800 80 0 0 0.2 0.2 {}
T {RRD: the reference, fifty short rppd units,
five replicas. It is compared at QD10, one
replica down, where the OTA's inputs sit
0.19 V under VDD and two thirds of the
bridge signal remain.} 5800 358 0 0 0.2 0.2 {}
T {RVD1 to RVD3: 25 kOhm segments (7.6 uA).
RVD1 is 0.35 % short, which puts the target
at 20 x 49.5 Ohm.} 6250 80 0 0 0.2 0.2 {}
T {MSD: the same as MN0 in bias_gen, 103 uA, of
which 95 uA flow through the replica.} 6250 222 0 0 0.2 0.2 {}
T {DM1, DM2: 20/10 um, the same 200 um2 as GM1
and GM2 but with about 70 mV more Vgs,
because their inputs sit 0.19 V under VDD.
At 40/5 um they kept 28 mV over vdss at ff,
1.08 V, 85 C, at 20/10 um 70 mV.} 7100 80 0 0 0.2 0.2 {}
T {DM0 to DRZ otherwise: the same as the gate
channel's OTA.} 7100 290 0 0 0.2 0.2 {}
N 600 -1300 1700 -1300 {lab=VDD}
N 600 0 1700 0 {lab=VSS}
N 1000 -1300 1000 -1200 {lab=VDD}
N 1000 -1140 1000 -1100 {lab=TG}
N 1000 -1100 1000 -970 {lab=TG}
N 1000 -830 1000 -700 {lab=BG}
N 1000 -1100 820 -1100 {lab=TG}
N 820 -1100 820 -930 {lab=TG}
N 820 -870 820 -700 {lab=BG}
N 820 -700 1000 -700 {lab=BG}
N 820 -900 780 -900 {lab=MIDG}
N 1000 -700 1000 -570 {lab=BG}
N 1000 -430 1000 -300 {lab=CG}
N 1000 -1100 1400 -1100 {lab=TG}
N 1400 -1100 1400 -1080 {lab=TG}
N 1400 -1020 1400 -1000 {lab=MIDG}
N 1400 -1000 1400 -980 {lab=MIDG}
N 1400 -920 1400 -900 {lab=MG}
N 1400 -900 1400 -880 {lab=MG}
N 1400 -820 1400 -800 {lab=VG3}
N 1400 -800 1400 -780 {lab=VG3}
N 1400 -720 1400 -700 {lab=VG4}
N 1400 -700 1400 -680 {lab=VG4}
N 1400 -620 1400 -600 {lab=VG5}
N 1400 -600 1400 -580 {lab=VG5}
N 1400 -520 1400 -500 {lab=CG}
N 1400 -500 1400 -300 {lab=CG}
N 1400 -300 1000 -300 {lab=CG}
N 1400 -1000 1540 -1000 {lab=MIDG}
N 1400 -900 1540 -900 {lab=MG}
N 1000 -700 1140 -700 {lab=BG}
N 1000 -300 1000 -180 {lab=CG}
N 1000 -150 1040 -150 {lab=VSS}
N 1000 -120 1000 0 {lab=VSS}
N 1900 -1300 3800 -1300 {lab=VDD}
N 1900 0 3800 0 {lab=VSS}
N 2100 -1300 2100 -1130 {lab=VDD}
N 2420 -1300 2420 -1130 {lab=VDD}
N 2100 -1070 2100 -590 {lab=FP1}
N 2420 -1070 2420 -590 {lab=FP2}
N 2100 -560 2140 -560 {lab=VSS}
N 2420 -560 2380 -560 {lab=VSS}
N 2100 -530 2100 -420 {lab=FS1}
N 2100 -420 2260 -420 {lab=FS1}
N 2420 -530 2420 -420 {lab=FS1}
N 2420 -420 2260 -420 {lab=FS1}
N 2260 -420 2260 -330 {lab=FS1}
N 2260 -300 2300 -300 {lab=VSS}
N 2260 -270 2260 0 {lab=VSS}
N 2720 -1300 2720 -1130 {lab=VDD}
N 3040 -1300 3040 -1130 {lab=VDD}
N 2720 -1100 2760 -1100 {lab=VDD}
N 3040 -1100 3000 -1100 {lab=VDD}
N 2720 -560 2760 -560 {lab=VSS}
N 3040 -560 3000 -560 {lab=VSS}
N 2720 -1070 2720 -900 {lab=FD1}
N 2720 -900 2720 -590 {lab=FD1}
N 2720 -900 2780 -900 {lab=FD1}
N 2780 -900 2780 -1100 {lab=FD1}
N 2680 -1100 2680 -1160 {lab=FD1}
N 2680 -1160 2780 -1160 {lab=FD1}
N 2780 -1160 2780 -1100 {lab=FD1}
N 2780 -1160 3080 -1160 {lab=FD1}
N 3080 -1160 3080 -1100 {lab=FD1}
N 3040 -1070 3040 -900 {lab=FX}
N 3040 -900 3040 -590 {lab=FX}
N 2720 -530 2720 -420 {lab=FS2}
N 2720 -420 2880 -420 {lab=FS2}
N 3040 -530 3040 -420 {lab=FS2}
N 3040 -420 2880 -420 {lab=FS2}
N 2880 -420 2880 -330 {lab=FS2}
N 2880 -300 2920 -300 {lab=VSS}
N 2880 -270 2880 0 {lab=VSS}
N 3040 -900 3200 -900 {lab=FX}
N 3200 -900 3200 -730 {lab=FX}
N 3200 -670 3200 -430 {lab=FZ}
N 3200 -370 3200 0 {lab=VSS}
N 3500 -1300 3500 -1130 {lab=VDD}
N 3500 -1100 3540 -1100 {lab=VDD}
N 3200 -900 3200 -1100 {lab=FX}
N 3200 -1100 3460 -1100 {lab=FX}
N 3500 -1070 3500 -500 {lab=FN}
N 3500 -500 3500 -330 {lab=FN}
N 3500 -500 3420 -500 {lab=FN}
N 3420 -500 3420 -300 {lab=FN}
N 3420 -300 3460 -300 {lab=FN}
N 3500 -300 3540 -300 {lab=VSS}
N 3500 -270 3500 0 {lab=VSS}
N 3500 -500 3700 -500 {lab=FN}
N 3800 -1300 5600 -1300 {lab=VDD}
N 3800 0 5600 0 {lab=VSS}
N 4000 -1300 4000 -1130 {lab=VDD}
N 4320 -1300 4320 -1130 {lab=VDD}
N 4000 -1070 4000 -590 {lab=GP1}
N 4320 -1070 4320 -590 {lab=GP2}
N 4000 -560 4040 -560 {lab=VSS}
N 4320 -560 4280 -560 {lab=VSS}
N 4000 -530 4000 -420 {lab=GS1}
N 4000 -420 4160 -420 {lab=GS1}
N 4320 -530 4320 -420 {lab=GS1}
N 4320 -420 4160 -420 {lab=GS1}
N 4160 -420 4160 -330 {lab=GS1}
N 4160 -300 4200 -300 {lab=VSS}
N 4160 -270 4160 0 {lab=VSS}
N 4620 -1300 4620 -1130 {lab=VDD}
N 4940 -1300 4940 -1130 {lab=VDD}
N 4620 -1100 4660 -1100 {lab=VDD}
N 4940 -1100 4900 -1100 {lab=VDD}
N 4620 -560 4660 -560 {lab=VSS}
N 4940 -560 4900 -560 {lab=VSS}
N 4620 -1070 4620 -900 {lab=GD1}
N 4620 -900 4620 -590 {lab=GD1}
N 4620 -900 4680 -900 {lab=GD1}
N 4680 -900 4680 -1100 {lab=GD1}
N 4580 -1100 4580 -1160 {lab=GD1}
N 4580 -1160 4680 -1160 {lab=GD1}
N 4680 -1160 4680 -1100 {lab=GD1}
N 4680 -1160 4980 -1160 {lab=GD1}
N 4980 -1160 4980 -1100 {lab=GD1}
N 4940 -1070 4940 -900 {lab=GX}
N 4940 -900 4940 -590 {lab=GX}
N 4620 -530 4620 -420 {lab=GS2}
N 4620 -420 4780 -420 {lab=GS2}
N 4940 -530 4940 -420 {lab=GS2}
N 4940 -420 4780 -420 {lab=GS2}
N 4780 -420 4780 -330 {lab=GS2}
N 4780 -300 4820 -300 {lab=VSS}
N 4780 -270 4780 0 {lab=VSS}
N 5300 -1300 5300 -1130 {lab=VDD}
N 5300 -1100 5340 -1100 {lab=VDD}
N 4940 -900 5100 -900 {lab=GX}
N 5100 -900 5100 -1100 {lab=GX}
N 5100 -1100 5260 -1100 {lab=GX}
N 5300 -1070 5300 -600 {lab=VTRIMG}
N 5300 -600 5300 -330 {lab=VTRIMG}
N 5300 -270 5300 0 {lab=VSS}
N 5300 -600 5500 -600 {lab=VTRIMG}
N 5500 -600 5500 -330 {lab=VTRIMG}
N 5500 -270 5500 0 {lab=VSS}
N 5100 -900 5100 -730 {lab=GX}
N 5100 -670 5100 -530 {lab=GZ}
N 5100 -470 5100 -420 {lab=VTRIMG}
N 5100 -420 5200 -420 {lab=VTRIMG}
N 5200 -420 5200 -600 {lab=VTRIMG}
N 5200 -600 5300 -600 {lab=VTRIMG}
N 5800 -1300 6900 -1300 {lab=VDD}
N 5800 0 6900 0 {lab=VSS}
N 6200 -1300 6200 -1100 {lab=VDD}
N 6200 -1100 6200 -1020 {lab=VDD}
N 6200 -880 6200 -800 {lab=BD}
N 6200 -1100 6020 -1100 {lab=VDD}
N 6020 -1100 6020 -980 {lab=VDD}
N 6020 -920 6020 -800 {lab=BD}
N 6020 -800 6200 -800 {lab=BD}
N 6020 -950 5980 -950 {lab=VDD}
N 6200 -800 6200 -770 {lab=BD}
N 6200 -630 6200 -600 {lab=QD10}
N 6200 -600 6200 -520 {lab=QD10}
N 6200 -380 6200 -300 {lab=CD}
N 6200 -600 6340 -600 {lab=QD10}
N 6200 -1100 6600 -1100 {lab=VDD}
N 6600 -1100 6600 -1080 {lab=VDD}
N 6600 -1020 6600 -1000 {lab=MD}
N 6600 -1000 6600 -980 {lab=MD}
N 6600 -920 6600 -900 {lab=VD2}
N 6600 -900 6600 -880 {lab=VD2}
N 6600 -820 6600 -800 {lab=CD}
N 6600 -800 6600 -300 {lab=CD}
N 6600 -300 6200 -300 {lab=CD}
N 6600 -1000 6740 -1000 {lab=MD}
N 6200 -300 6200 -180 {lab=CD}
N 6200 -150 6240 -150 {lab=VSS}
N 6200 -120 6200 0 {lab=VSS}
N 7100 -1300 8900 -1300 {lab=VDD}
N 7100 0 8900 0 {lab=VSS}
N 7300 -1300 7300 -1130 {lab=VDD}
N 7620 -1300 7620 -1130 {lab=VDD}
N 7300 -1070 7300 -590 {lab=DP1}
N 7620 -1070 7620 -590 {lab=DP2}
N 7300 -560 7340 -560 {lab=VSS}
N 7620 -560 7580 -560 {lab=VSS}
N 7300 -530 7300 -420 {lab=DS1}
N 7300 -420 7460 -420 {lab=DS1}
N 7620 -530 7620 -420 {lab=DS1}
N 7620 -420 7460 -420 {lab=DS1}
N 7460 -420 7460 -330 {lab=DS1}
N 7460 -300 7500 -300 {lab=VSS}
N 7460 -270 7460 0 {lab=VSS}
N 7920 -1300 7920 -1130 {lab=VDD}
N 8240 -1300 8240 -1130 {lab=VDD}
N 7920 -1100 7960 -1100 {lab=VDD}
N 8240 -1100 8200 -1100 {lab=VDD}
N 7920 -560 7960 -560 {lab=VSS}
N 8240 -560 8200 -560 {lab=VSS}
N 7920 -1070 7920 -900 {lab=DD1}
N 7920 -900 7920 -590 {lab=DD1}
N 7920 -900 7980 -900 {lab=DD1}
N 7980 -900 7980 -1100 {lab=DD1}
N 7880 -1100 7880 -1160 {lab=DD1}
N 7880 -1160 7980 -1160 {lab=DD1}
N 7980 -1160 7980 -1100 {lab=DD1}
N 7980 -1160 8280 -1160 {lab=DD1}
N 8280 -1160 8280 -1100 {lab=DD1}
N 8240 -1070 8240 -900 {lab=DX}
N 8240 -900 8240 -590 {lab=DX}
N 7920 -530 7920 -420 {lab=DS2}
N 7920 -420 8080 -420 {lab=DS2}
N 8240 -530 8240 -420 {lab=DS2}
N 8240 -420 8080 -420 {lab=DS2}
N 8080 -420 8080 -330 {lab=DS2}
N 8080 -300 8120 -300 {lab=VSS}
N 8080 -270 8080 0 {lab=VSS}
N 8600 -1300 8600 -1130 {lab=VDD}
N 8600 -1100 8640 -1100 {lab=VDD}
N 8240 -900 8400 -900 {lab=DX}
N 8400 -900 8400 -1100 {lab=DX}
N 8400 -1100 8560 -1100 {lab=DX}
N 8600 -1070 8600 -600 {lab=VTRIMD}
N 8600 -600 8600 -330 {lab=VTRIMD}
N 8600 -270 8600 0 {lab=VSS}
N 8600 -600 8800 -600 {lab=VTRIMD}
N 8800 -600 8800 -330 {lab=VTRIMD}
N 8800 -270 8800 0 {lab=VSS}
N 8400 -900 8400 -730 {lab=DX}
N 8400 -670 8400 -530 {lab=DZ}
N 8400 -470 8400 -420 {lab=VTRIMD}
N 8400 -420 8500 -420 {lab=VTRIMD}
N 8500 -420 8500 -600 {lab=VTRIMD}
N 8500 -600 8600 -600 {lab=VTRIMD}
C {lab_pin.sym} 600 -1300 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 600 0 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -1170 0 0 {name=RFEED w=4e-6 l=68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1000 -1100 0 0 {name=l3 lab=TG}
C {sg13g2_pr/rsil.sym} 1000 -900 0 0 {name=RTG[1:40] w=3e-6 l=26.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -930 0 1 {name=l4 lab=TG,RG[1:39]}
C {lab_pin.sym} 1000 -870 0 1 {name=l5 lab=RG[1:39],BG}
C {lab_wire.sym} 1000 -970 0 0 {name=l6 lab=TG}
C {lab_wire.sym} 1000 -830 0 0 {name=l7 lab=BG}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -900 0 1 {name=MRG w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -900 0 1 {name=l8 lab=VREPG}
C {lab_pin.sym} 780 -900 0 0 {name=l9 lab=MIDG}
C {lab_wire.sym} 1000 -700 0 0 {name=l10 lab=BG}
C {sg13g2_pr/rppd.sym} 1000 -500 0 0 {name=RRG[1:40] w=2e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -530 0 1 {name=l11 lab=BG,QG[1:39]}
C {lab_pin.sym} 1000 -470 0 1 {name=l12 lab=QG[1:39],CG}
C {lab_wire.sym} 1000 -570 0 0 {name=l13 lab=BG}
C {lab_wire.sym} 1000 -430 0 0 {name=l14 lab=CG}
C {lab_wire.sym} 1000 -300 0 0 {name=l15 lab=CG}
C {sg13g2_pr/rppd.sym} 1400 -1050 0 0 {name=RVG1 w=2e-6 l=76.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -950 0 0 {name=RVG2 w=2e-6 l=76.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1400 -1000 0 0 {name=l16 lab=MIDG}
C {sg13g2_pr/rppd.sym} 1400 -850 0 0 {name=RVG3 w=2e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1400 -900 0 0 {name=l17 lab=MG}
C {sg13g2_pr/rppd.sym} 1400 -750 0 0 {name=RVG4 w=2e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1400 -800 0 0 {name=l18 lab=VG3}
C {sg13g2_pr/rppd.sym} 1400 -650 0 0 {name=RVG5 w=2e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1400 -700 0 0 {name=l19 lab=VG4}
C {sg13g2_pr/rppd.sym} 1400 -550 0 0 {name=RVG6 w=2e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1400 -600 0 0 {name=l20 lab=VG5}
C {lab_pin.sym} 1540 -1000 0 1 {name=l21 lab=MIDG}
C {lab_pin.sym} 1540 -900 0 1 {name=l22 lab=MG}
C {lab_pin.sym} 1140 -700 0 1 {name=l23 lab=BG}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -150 0 0 {name=MLG w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -150 0 0 {name=l24 lab=FN}
C {lab_pin.sym} 1040 -150 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1900 -1300 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2100 -1100 0 0 {name=RF1 w=0.5e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2420 -1100 0 0 {name=RF2 w=0.5e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -560 0 0 {name=MF1 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -560 0 1 {name=MF2 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2100 -800 0 0 {name=l28 lab=FP1}
C {lab_wire.sym} 2420 -800 0 0 {name=l29 lab=FP2}
C {lab_pin.sym} 2060 -560 0 0 {name=l30 lab=MIDG}
C {lab_pin.sym} 2460 -560 0 1 {name=l31 lab=VGT}
C {lab_pin.sym} 2140 -560 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 2380 -560 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -300 0 0 {name=MF0 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2260 -420 0 0 {name=l34 lab=FS1}
C {lab_pin.sym} 2220 -300 0 0 {name=l35 lab=IREF}
C {lab_pin.sym} 2300 -300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1100 0 0 {name=MF6 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -1100 0 1 {name=MF7 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -1100 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 3000 -1100 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -560 0 0 {name=MF3 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -560 0 1 {name=MF4 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -560 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 3000 -560 0 0 {name=l40 lab=VSS}
C {lab_wire.sym} 2720 -900 0 0 {name=l41 lab=FD1}
C {lab_wire.sym} 3040 -900 0 0 {name=l42 lab=FX}
C {lab_pin.sym} 2680 -560 0 0 {name=l43 lab=FP1}
C {lab_pin.sym} 3080 -560 0 1 {name=l44 lab=FP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -300 0 0 {name=MF5 w=0.25u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2880 -420 0 0 {name=l45 lab=FS2}
C {lab_pin.sym} 2840 -300 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 2920 -300 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/rppd.sym} 3200 -700 0 0 {name=RFZ w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3200 -400 0 0 {name=CF model=cap_cmim w=70e-6 l=70e-6 m=2 spiceprefix=X}
C {lab_wire.sym} 3200 -550 0 0 {name=l48 lab=FZ}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -1100 0 0 {name=MF8 w=40u l=2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -1100 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -300 0 0 {name=MF9 w=2.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3500 -500 0 0 {name=l50 lab=FN}
C {lab_pin.sym} 3540 -300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3700 -500 0 1 {name=l52 lab=FN}
C {lab_pin.sym} 3800 -1300 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 3800 0 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/rppd.sym} 4000 -1100 0 0 {name=GR1 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4320 -1100 0 0 {name=GR2 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 -560 0 0 {name=GM1 w=40u l=5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 -560 0 1 {name=GM2 w=40u l=5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4000 -800 0 0 {name=l55 lab=GP1}
C {lab_wire.sym} 4320 -800 0 0 {name=l56 lab=GP2}
C {lab_pin.sym} 3960 -560 0 0 {name=l57 lab=BG}
C {lab_pin.sym} 4360 -560 0 1 {name=l58 lab=MG}
C {lab_pin.sym} 4040 -560 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 4280 -560 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 -300 0 0 {name=GM0 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4160 -420 0 0 {name=l61 lab=GS1}
C {lab_pin.sym} 4120 -300 0 0 {name=l62 lab=IREF}
C {lab_pin.sym} 4200 -300 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -1100 0 0 {name=GM6 w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -1100 0 1 {name=GM7 w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -1100 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 4900 -1100 0 0 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -560 0 0 {name=GM3 w=16u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 -560 0 1 {name=GM4 w=16u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4660 -560 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 4900 -560 0 0 {name=l67 lab=VSS}
C {lab_wire.sym} 4620 -900 0 0 {name=l68 lab=GD1}
C {lab_wire.sym} 4940 -900 0 0 {name=l69 lab=GX}
C {lab_pin.sym} 4580 -560 0 0 {name=l70 lab=GP1}
C {lab_pin.sym} 4980 -560 0 1 {name=l71 lab=GP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 -300 0 0 {name=GM5 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4780 -420 0 0 {name=l72 lab=GS2}
C {lab_pin.sym} 4740 -300 0 0 {name=l73 lab=IREF}
C {lab_pin.sym} 4820 -300 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 -1100 0 0 {name=GM8 w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5340 -1100 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/rhigh.sym} 5300 -300 0 0 {name=GRY w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 5500 -300 0 0 {name=GCY model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5100 -700 0 0 {name=GCC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 5100 -500 0 0 {name=GRZ w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5100 -600 0 0 {name=l76 lab=GZ}
C {lab_pin.sym} 5500 -600 0 1 {name=l77 lab=VTRIMG}
C {lab_pin.sym} 5800 -1300 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 5800 0 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/rsil.sym} 6200 -950 0 0 {name=RTD[1:20] w=3e-6 l=26.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6200 -980 0 1 {name=l80 lab=VDD,RD[1:19]}
C {lab_pin.sym} 6200 -920 0 1 {name=l81 lab=RD[1:19],BD}
C {lab_wire.sym} 6200 -1020 0 0 {name=l82 lab=VDD}
C {lab_wire.sym} 6200 -880 0 0 {name=l83 lab=BD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6040 -950 0 1 {name=MRD w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6060 -950 0 1 {name=l84 lab=VREPD}
C {lab_pin.sym} 5980 -950 0 0 {name=l85 lab=VDD}
C {lab_wire.sym} 6200 -800 0 0 {name=l86 lab=BD}
C {sg13g2_pr/rppd.sym} 6200 -700 0 0 {name=RRD[1:10] w=2e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6200 -730 0 1 {name=l87 lab=BD,QD[1:9]}
C {lab_pin.sym} 6200 -670 0 1 {name=l88 lab=QD[1:9],QD10}
C {lab_wire.sym} 6200 -770 0 0 {name=l89 lab=BD}
C {lab_wire.sym} 6200 -630 0 0 {name=l90 lab=QD10}
C {lab_wire.sym} 6200 -600 0 0 {name=l91 lab=QD10}
C {sg13g2_pr/rppd.sym} 6200 -450 0 0 {name=RRD[11:50] w=2e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6200 -480 0 1 {name=l92 lab=QD10,QD[11:49]}
C {lab_pin.sym} 6200 -420 0 1 {name=l93 lab=QD[11:49],CD}
C {lab_wire.sym} 6200 -380 0 0 {name=l94 lab=CD}
C {lab_wire.sym} 6200 -300 0 0 {name=l95 lab=CD}
C {lab_pin.sym} 6340 -600 0 1 {name=l96 lab=QD10}
C {sg13g2_pr/rppd.sym} 6600 -1050 0 0 {name=RVD1 w=2e-6 l=191.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6600 -950 0 0 {name=RVD2 w=2e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6600 -1000 0 0 {name=l97 lab=MD}
C {sg13g2_pr/rppd.sym} 6600 -850 0 0 {name=RVD3 w=2e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6600 -900 0 0 {name=l98 lab=VD2}
C {lab_pin.sym} 6740 -1000 0 1 {name=l99 lab=MD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6180 -150 0 0 {name=MSD w=16u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6160 -150 0 0 {name=l100 lab=IREF}
C {lab_pin.sym} 6240 -150 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 7100 -1300 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 7100 0 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/rppd.sym} 7300 -1100 0 0 {name=DR1 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7620 -1100 0 0 {name=DR2 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 -560 0 0 {name=DM1 w=20u l=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7640 -560 0 1 {name=DM2 w=20u l=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 7300 -800 0 0 {name=l104 lab=DP1}
C {lab_wire.sym} 7620 -800 0 0 {name=l105 lab=DP2}
C {lab_pin.sym} 7260 -560 0 0 {name=l106 lab=QD10}
C {lab_pin.sym} 7660 -560 0 1 {name=l107 lab=MD}
C {lab_pin.sym} 7340 -560 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 7580 -560 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7440 -300 0 0 {name=DM0 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 7460 -420 0 0 {name=l110 lab=DS1}
C {lab_pin.sym} 7420 -300 0 0 {name=l111 lab=IREF}
C {lab_pin.sym} 7500 -300 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 -1100 0 0 {name=DM6 w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8260 -1100 0 1 {name=DM7 w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7960 -1100 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 8200 -1100 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7900 -560 0 0 {name=DM3 w=16u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8260 -560 0 1 {name=DM4 w=16u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7960 -560 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 8200 -560 0 0 {name=l116 lab=VSS}
C {lab_wire.sym} 7920 -900 0 0 {name=l117 lab=DD1}
C {lab_wire.sym} 8240 -900 0 0 {name=l118 lab=DX}
C {lab_pin.sym} 7880 -560 0 0 {name=l119 lab=DP1}
C {lab_pin.sym} 8280 -560 0 1 {name=l120 lab=DP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 8060 -300 0 0 {name=DM5 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 8080 -420 0 0 {name=l121 lab=DS2}
C {lab_pin.sym} 8040 -300 0 0 {name=l122 lab=IREF}
C {lab_pin.sym} 8120 -300 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8580 -1100 0 0 {name=DM8 w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8640 -1100 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/rhigh.sym} 8600 -300 0 0 {name=DRY w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 8800 -300 0 0 {name=DCY model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8400 -700 0 0 {name=DCC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 8400 -500 0 0 {name=DRZ w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 8400 -600 0 0 {name=l125 lab=DZ}
C {lab_pin.sym} 8800 -600 0 1 {name=l126 lab=VTRIMD}
C {ipin.sym} 80 -1700 0 0 {name=p1 lab=IREF}
C {ipin.sym} 80 -1660 0 0 {name=p2 lab=VGT}
C {opin.sym} 400 -1700 0 0 {name=p3 lab=VTRIMG}
C {opin.sym} 400 -1660 0 0 {name=p4 lab=VTRIMD}
C {ipin.sym} 80 -1620 0 0 {name=p5 lab=VREPG}
C {ipin.sym} 80 -1580 0 0 {name=p6 lab=VREPD}
C {iopin.sym} 400 -1620 0 0 {name=p7 lab=VDD}
C {iopin.sym} 400 -1580 0 0 {name=p8 lab=VSS}
