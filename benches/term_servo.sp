term_servo block bench
.include ../netlist/term_end.spice

* The servo's surroundings in the amplifier: its own bias generator from a
* 100 uA IREF with a 10 Mohm shunt, the VGT decoupling of ridgeline_da, code
* 10 (EN0 = EN1 = VDD, EN2 = OFF = 0) and both ends at their DC conditions.
* The drain line's 0.95 mA through the drain end is a bench current source.
.subckt servo_loads IREF VGT VTRIMG VTRIMD GATE_END DRAIN_END SUPPLY VSS
Iref SUPPLY IREF dc 100u pwl(0 0 0.9u 0 1u 100u)
Rref SUPPLY IREF 10meg
Xbias IREF SUPPLY SUPPLY VSS VSS VGT VCAS VBC VBN SUPPLY VSS bias_gen
XCvgt1 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt2 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt3 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt4 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt5 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt6 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt7 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt8 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
Xtermg GATE_END VGT VTRIMG VSS term_gate
Xtermd DRAIN_END SUPPLY VTRIMD VSS term_drain
Idrain DRAIN_END VSS dc 0.95m pwl(0 0 100n 0.95m)
.ends

* bench supply, ramped from zero for the start-up transient
Vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* The loops close through Lbreakg and Lbreakd, as da_core ties VREPG to
* VTRIMG and VREPD to VTRIMD. The AC sources behind Cbreakg and Cbreakd open
* them for the loop gain, and the transient shorts them again.
Vservo vdd vdd_servo 0
Xloads iref vgt vtrimg vtrimd gate_end drain_end vdd 0 servo_loads
Xservo iref vgt vtrimg vtrimd vrepg vrepd vdd_servo 0 term_servo
Iendg 0 gate_end dc 0 ac 0
Iendd 0 drain_end dc 0 ac 0
Lbreakg vtrimg vrepg 1G
Cbreakg vrepg injg 1
Vinjg injg 0 dc 0 ac 0
Lbreakd vtrimd vrepd 1G
Cbreakd vrepd injd 1
Vinjd injd 0 dc 0 ac 0

* the same bias generator and loads with no servo, for the VGT shift
Xbare iref_n vgt_n vtrimg_n vtrimd_n gate_end_n drain_end_n vdd 0 servo_loads
Vtrimg_n vtrimg_n 0 0.3
Vtrimd_n vtrimd_n 0 0.3

.control
* operating point
op
let vgt_v = v(vgt)
let vgt_shift_signed_mv = (v(vgt) - v(vgt_n))*1e3
let vgt_shift_mv = abs(vgt_shift_signed_mv)
let vtrimg_v = v(vtrimg)
let vtrimd_v = v(vtrimd)
let servo_ua = i(vservo)*1e6
print vgt_v vgt_shift_signed_mv vgt_shift_mv vtrimg_v vtrimd_v servo_ua

* least Vds over vdss of the servo's biased MOS, leaving out the replica
* PMOS, which run in triode
let sat_margin_mv = 1e3
foreach dev gm0 gm1 gm2 gm3 gm4 gm5 dm0 dm1 dm2 dm3 dm4 dm5 mf0 mf1 mf2 mf3 mf4 mf5 mf9 mlg msd
  let margin = (abs(@n.xservo.x{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xservo.x{$dev}.nsg13_lv_nmos[vdss]))*1e3
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach dev gm6 gm7 gm8 dm6 dm7 dm8 mf6 mf7 mf8
  let margin = (abs(@n.xservo.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xservo.x{$dev}.nsg13_lv_pmos[vdss]))*1e3
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
print sat_margin_mv

* Each ac starts on an empty plot, so that a failed one leaves no vectors of
* the last analysis to measure.

* each end's resistance at 1 GHz, a unit current into its line terminal
alter iendg ac = 1
setplot new
ac lin 1 1e9 1e9
let term_g_ohm = real(v(gate_end) - v(vgt))
print term_g_ohm
alter iendg ac = 0
alter iendd ac = 1
setplot new
ac lin 1 1e9 1e9
let term_d_ohm = real(v(drain_end) - v(vdd))
print term_d_ohm
alter iendd ac = 0

* loop gains, T = -v(out)/v(in) across each break
alter vinjg ac = 1
setplot new
ac dec 40 1 1e9
let loop_g = -v(vtrimg)/v(vrepg)
let loop_g_db = db(loop_g)
let loop_g_deg = cph(loop_g)*180/pi
meas ac ugf_g_hz when loop_g_db=0 fall=1
meas ac phase_g find loop_g_deg at=ugf_g_hz
let pm_g_deg = 180 + phase_g
print ugf_g_hz pm_g_deg
alter vinjg ac = 0
alter vinjd ac = 1
setplot new
ac dec 40 1 1e9
let loop_d = -v(vtrimd)/v(vrepd)
let loop_d_db = db(loop_d)
let loop_d_deg = cph(loop_d)*180/pi
meas ac ugf_d_hz when loop_d_db=0 fall=1
meas ac phase_d find loop_d_deg at=ugf_d_hz
let pm_d_deg = 180 + phase_d
print ugf_d_hz pm_d_deg

* start-up: supply ramp in 100 ns, IREF arrives at 1 us. Settling is the last
* time either trim voltage sits outside 1 % of its final value, from IREF.
alter vinjd ac = 0
alter lbreakg = 1e-12
alter lbreakd = 1e-12
alter cbreakg = 1e-18
alter cbreakd = 1e-18
save vgt vtrimg vtrimd
tran 5n 20u 0 20n
let last = length(time) - 1
let vtrimg_final = v(vtrimg)[last]
let vtrimd_final = v(vtrimd)[last]
let settle_g_ns = vecmax((abs(v(vtrimg)/vtrimg_final - 1) gt 0.01)*time)*1e9 - 1000
let settle_d_ns = vecmax((abs(v(vtrimd)/vtrimd_final - 1) gt 0.01)*time)*1e9 - 1000
let servo_settle_ns = settle_g_ns
if settle_d_ns > servo_settle_ns
  let servo_settle_ns = settle_d_ns
end
print settle_g_ns settle_d_ns servo_settle_ns
.endc

.end
