bias_gen block bench

* The amplifier's own loads on one bias generator, copied from ridgeline_da,
* which they must follow. The gate line is shown at DC: its termination from
* VGT, the gate taps, and the input DC block that returns through the 50 ohm
* source.
.subckt amp_loads VGT VCAS VBC VBN DRAIN VCOMP VSS
XCvgt1 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt2 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt3 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt4 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt5 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt6 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt7 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt8 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XRgt gate VGT VSS rsil w=3e-6 l=20.2e-6 m=1 b=0
XCin1 in gate VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6
XCin2 in gate VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6
XCin3 in gate VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6
Rsource in VSS 50

* gain cells
Xgain1 gate DRAIN VCAS VSS gain_cell
Xgain2 gate DRAIN VCAS VSS gain_cell
Xgain3 gate DRAIN VCAS VSS gain_cell
Xgain4 gate DRAIN VCAS VSS gain_cell
Xgain5 gate DRAIN VCAS VSS gain_cell

* compensation cells, on their own supply pin so that it reads the four tails
Xcomp2 DRAIN gate VBC VBN VCOMP VSS comp_cell
Xcomp3 DRAIN gate VBC VBN VCOMP VSS comp_cell
Xcomp4 DRAIN gate VBC VBN VCOMP VSS comp_cell
Xcomp5 DRAIN gate VBC VBN VCOMP VSS comp_cell

* estimated wire loads of the bias lines
XwireVCAS VCAS VSS cparasitic c=30f
XwireVBN VBN VSS cparasitic c=30f
XwireVBC VBC VSS cparasitic c=30f
.ends

* trim code as the decoder sets it: EN0 = T1 or T0, EN1 = T1, EN2 = T1 and T0
.param tr1=1 tr0=1

* supply and reference, ramping up together from zero in the transient
Vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Iref vdd iref dc 100u pwl(0 0 100n 100u)
Rref vdd iref 1Meg

Ven0 en0_drive 0 {vdd*max(tr1, tr0)}
Ren0 en0_drive en0 1k
Ven1 en1_drive 0 {vdd*tr1}
Ren1 en1_drive en1 1k
Ven2 en2_drive 0 {vdd*tr1*tr0}
Ren2 en2_drive en2 1k
Voff off_drive 0 {vdd*(1 - max(tr1, tr0))}
Roff off_drive off 1k

* supply meters: the generator alone, the four compensation tails and the
* five gain cells
Vbias vdd vdd_bias 0
Vcomp vdd vdd_comp 0
Vgain vdd gain_feed 0

* drain line, below VDD by the drop of the bias tee and line coils, about
* 50 mV at 32 mA
Rline gain_feed drain 1.5

Xdut iref en0 en1 en2 off vgt vcas vbc vbn vdd_bias 0 bias_gen
Xloads vgt vcas vbc vbn drain vdd_comp 0 amp_loads

.control
* operating point, every code
foreach t1 0 1
 foreach t0 0 1
  alterparam tr1 = $t1
  alterparam tr0 = $t0
  reset
  op
  let vbn_v_c{$t1}{$t0} = v(vbn)
  let itail_ua_c{$t1}{$t0} = i(vcomp)/4*1e6
  let vtail_v_c{$t1}{$t0} = v(xloads.xcomp2.tail)
  print vbn_v_c{$t1}{$t0} itail_ua_c{$t1}{$t0} vtail_v_c{$t1}{$t0}
 end
end

* code 11 outputs, own supply current with IREF excluded, and the gain-cell
* current that VGT sets
let vgt_v = v(vgt)
let vcas_v = v(vcas)
let vbc_v = v(vbc)
let idd_ma = i(vbias)*1e3
let igain_ma = i(vgain)/5*1e3
print vgt_v vcas_v vbc_v idd_ma igain_ma

* start-up from the 100 ns supply ramp, code 11
save vgt vcas vbn vcomp#branch vgain#branch
tran 2n 20u 0 5n
let last = length(time) - 1
let igain = i(vgain)/5
let itail = i(vcomp)/4
let vgt_final_v = v(vgt)[last]
let vcas_final_v = v(vcas)[last]
let vbn_final_v = v(vbn)[last]
let igain_final_ma = igain[last]*1e3
let itail_final_ua = itail[last]*1e6
print vgt_final_v vcas_final_v vbn_final_v igain_final_ma itail_final_ua

* settling is the last time a signal sits outside 1 % of its final value
let vgt_settle_ns = vecmax((abs(v(vgt)/vgt_final_v - 1) gt 0.01)*time)*1e9
let vcas_settle_ns = vecmax((abs(v(vcas)/vcas_final_v - 1) gt 0.01)*time)*1e9
let vbn_settle_ns = vecmax((abs(v(vbn)/vbn_final_v - 1) gt 0.01)*time)*1e9
let igain_settle_ns = vecmax((abs(igain/igain[last] - 1) gt 0.01)*time)*1e9
let itail_settle_ns = vecmax((abs(itail/itail[last] - 1) gt 0.01)*time)*1e9
let settle_ns = vgt_settle_ns
if vcas_settle_ns > settle_ns
  let settle_ns = vcas_settle_ns
end
if vbn_settle_ns > settle_ns
  let settle_ns = vbn_settle_ns
end
if igain_settle_ns > settle_ns
  let settle_ns = igain_settle_ns
end
if itail_settle_ns > settle_ns
  let settle_ns = itail_settle_ns
end
print vgt_settle_ns vcas_settle_ns vbn_settle_ns igain_settle_ns itail_settle_ns settle_ns
.endc

.end
