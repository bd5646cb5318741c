bias_gen block bench

* amplifier loads on one bias generator
.subckt amp_loads VGT VCAS VBC VSS
* gate-line decoupling and the five M1 gates
XCGT VGT VSS cap_cmim w=57.5e-6 l=57.5e-6 m=1
XG1 VSS VGT VSS VSS sg13_lv_nmos w=56u l=0.13u ng=28
XG2 VSS VGT VSS VSS sg13_lv_nmos w=56u l=0.13u ng=28
XG3 VSS VGT VSS VSS sg13_lv_nmos w=56u l=0.13u ng=28
XG4 VSS VGT VSS VSS sg13_lv_nmos w=56u l=0.13u ng=28
XG5 VSS VGT VSS VSS sg13_lv_nmos w=56u l=0.13u ng=28
* one VCAS decoupling capacitor per gain cell
XCC1 VCAS VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCC2 VCAS VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCC3 VCAS VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCC4 VCAS VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCC5 VCAS VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
* Mc gates through their 2 k rhigh
XRG1 VBC G1 VSS rhigh w=1e-6 l=1.3e-6 b=0 m=1
XRG2 VBC G2 VSS rhigh w=1e-6 l=1.3e-6 b=0 m=1
XRG3 VBC G3 VSS rhigh w=1e-6 l=1.3e-6 b=0 m=1
XRG4 VBC G4 VSS rhigh w=1e-6 l=1.3e-6 b=0 m=1
XMC1 VSS G1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMC2 VSS G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMC3 VSS G3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMC4 VSS G4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
.ends

* one compensation-cell tail, its drain held at 0.45 V (Mc source less Ic Rs) through a current meter
.subckt tail VBN DRAIN VSS
Vmeter DRAIN D 0
XMT D VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
.ends

* supply and tail drain level
* The IREF sources ramp with the supply, as a bench current source on the same rail does.
Vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vdrain tdrain 0 0.45

* code 00: OFF high, every EN low
Iref00 vdd iref00 dc 100u pwl(0 0 100n 100u)
Rref00 vdd iref00 1Meg
Re0_00 0 en0_00 1k
Re1_00 0 en1_00 1k
Re2_00 0 en2_00 1k
Rof_00 vdd off_00 1k
Vdd00 vdd vdd00 0
X00 iref00 en0_00 en1_00 en2_00 off_00 vgt00 vcas00 vbc00 vbn00 vdd00 0 bias_gen
XL00 vgt00 vcas00 vbc00 0 amp_loads
XT00A vbn00 tdrain 0 tail
XT00B vbn00 tdrain 0 tail
XT00C vbn00 tdrain 0 tail
XT00D vbn00 tdrain 0 tail

* code 01: EN0
Iref01 vdd iref01 dc 100u pwl(0 0 100n 100u)
Rref01 vdd iref01 1Meg
Re0_01 vdd en0_01 1k
Re1_01 0 en1_01 1k
Re2_01 0 en2_01 1k
Rof_01 0 off_01 1k
Vdd01 vdd vdd01 0
X01 iref01 en0_01 en1_01 en2_01 off_01 vgt01 vcas01 vbc01 vbn01 vdd01 0 bias_gen
XL01 vgt01 vcas01 vbc01 0 amp_loads
XT01A vbn01 tdrain 0 tail
XT01B vbn01 tdrain 0 tail
XT01C vbn01 tdrain 0 tail
XT01D vbn01 tdrain 0 tail

* code 10: EN0 and EN1
Iref10 vdd iref10 dc 100u pwl(0 0 100n 100u)
Rref10 vdd iref10 1Meg
Re0_10 vdd en0_10 1k
Re1_10 vdd en1_10 1k
Re2_10 0 en2_10 1k
Rof_10 0 off_10 1k
Vdd10 vdd vdd10 0
X10 iref10 en0_10 en1_10 en2_10 off_10 vgt10 vcas10 vbc10 vbn10 vdd10 0 bias_gen
XL10 vgt10 vcas10 vbc10 0 amp_loads
XT10A vbn10 tdrain 0 tail
XT10B vbn10 tdrain 0 tail
XT10C vbn10 tdrain 0 tail
XT10D vbn10 tdrain 0 tail

* code 11: every EN
Iref11 vdd iref11 dc 100u pwl(0 0 100n 100u)
Rref11 vdd iref11 1Meg
Re0_11 vdd en0_11 1k
Re1_11 vdd en1_11 1k
Re2_11 vdd en2_11 1k
Rof_11 0 off_11 1k
Vdd11 vdd vdd11 0
X11 iref11 en0_11 en1_11 en2_11 off_11 vgt11 vcas11 vbc11 vbn11 vdd11 0 bias_gen
XL11 vgt11 vcas11 vbc11 0 amp_loads
XT11A vbn11 tdrain 0 tail
XT11B vbn11 tdrain 0 tail
XT11C vbn11 tdrain 0 tail
XT11D vbn11 tdrain 0 tail

.control
* operating point, every code
op
let vbn_v_c00 = v(vbn00)
let vbn_v_c01 = v(vbn01)
let vbn_v_c10 = v(vbn10)
let vbn_v_c11 = v(vbn11)
let itail_ua_c00 = i(v.xt00a.vmeter)*1e6
let itail_ua_c01 = i(v.xt01a.vmeter)*1e6
let itail_ua_c10 = i(v.xt10a.vmeter)*1e6
let itail_ua_c11 = i(v.xt11a.vmeter)*1e6
print vbn_v_c00 vbn_v_c01 vbn_v_c10 vbn_v_c11
print itail_ua_c00 itail_ua_c01 itail_ua_c10 itail_ua_c11

* code 11 outputs and own supply current, IREF excluded
let vgt_v = v(vgt11)
let vcas_v = v(vcas11)
let vbc_v = v(vbc11)
let idd_ma = i(vdd11)*1e3
print vgt_v vcas_v vbc_v idd_ma

* start-up from a 100 ns supply ramp, code 11
save v(vgt11) v(vcas11) v(vbn11)
tran 1n 2u 0 1n
let last = length(time) - 1
let vgt_2us_v = v(vgt11)[last]
let vcas_2us_v = v(vcas11)[last]
let vbn_2us_v = v(vbn11)[last]
print vgt_2us_v vcas_2us_v vbn_2us_v

* settling is the last time a node sits outside 1 % of its 2 us value
let vgt_settle_ns = vecmax((abs(v(vgt11)/vgt_2us_v - 1) gt 0.01)*time)*1e9
let vcas_settle_ns = vecmax((abs(v(vcas11)/vcas_2us_v - 1) gt 0.01)*time)*1e9
let vbn_settle_ns = vecmax((abs(v(vbn11)/vbn_2us_v - 1) gt 0.01)*time)*1e9
let settle_ns = vgt_settle_ns
if vcas_settle_ns > settle_ns
  let settle_ns = vcas_settle_ns
end
if vbn_settle_ns > settle_ns
  let settle_ns = vbn_settle_ns
end
print vgt_settle_ns vcas_settle_ns vbn_settle_ns settle_ns
.endc

.end
