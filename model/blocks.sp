ridgeline-amp model: gain_cell and comp_cell block runs at the bias of bias_gen
.include circuit.spice

* Each cell has its own bias generator at its trim code, with the EN levels
* that the decoder gives and the amplifier's VGT decoupling. Cells see the
* line levels of the amplifier: the drain line 70 mV under VDD, the gate line
* at VGT through a coil. The gain and comp cells are the bench's drawn
* copies (gain_cell_drawn, comp_cell_drawn), whose RF devices are split into
* the extraction's fingers, because the RF model puts its gate offset
* resistance in every instance once.
.subckt trim_bias VGT VCAS VBC VBN VDD VSS t1=1 t0=0
Iref VDD iref 100u
Ven0 en0 VSS {vdd*max(t1, t0)}
Ven1 en1 VSS {vdd*t1}
Ven2 en2 VSS {vdd*t1*t0}
Voff off VSS {vdd*(1 - max(t1, t0))}
Xbias iref en0 en1 en2 off VGT VCAS VBC VBN VDD VSS bias_gen
XCvgt VGT VSS cap_cmim w=70e-6 l=70e-6 m=8
.ends

* gain cell with its gate driven through 25 ohm and its drain shorted
.subckt gain_gate VDD VSS
Xbias vgt vcas vbc vbn VDD VSS trim_bias t1=1 t0=0
Vgate gsrc VSS dc 0 ac 1
Rgate gsrc gac 25
Cgate gac g 100n
Lgate vgt g 10u
Vdrain d VSS dc {vdd-0.07} ac 0
Xdut g d vcas VSS gain_cell_drawn
.ends

* gain cell with its drain driven and its gate held by 25 ohm. VCAS also
* carries the other four cells' decoupling through a meter, as in the
* amplifier, because the drain's loss depends on how hard VCAS is held.
.subckt gain_drain VDD VSS
Xbias vgt vcas vbc vbn VDD VSS trim_bias t1=1 t0=0
Rgate gac VSS 25
Cgate gac g 100n
Lgate vgt g 10u
Vdrain d VSS dc {vdd-0.07} ac 1
Xdut g d vcas VSS gain_cell_drawn
Vcas vcas cas_load 0
XCcas cas_load VSS cap_cmim w=22e-6 l=22e-6 m=4
.ends

* gain cell with a test current into VCAS, its cascode's gate
.subckt gain_cas VDD VSS
Xbias vgt vcas vbc vbn VDD VSS trim_bias t1=1 t0=0
Rgate gac VSS 25
Cgate gac g 100n
Lgate vgt g 10u
Vdrain d VSS dc {vdd-0.07} ac 0
Xdut g d vcas VSS gain_cell_drawn
Icas VSS vcas dc 0 ac 1
.ends

* gain cell with a test current into its inner node
.subckt gain_inner VDD VSS
Xbias vgt vcas vbc vbn VDD VSS trim_bias t1=1 t0=0
Rgate gac VSS 25
Cgate gac g 100n
Lgate vgt g 10u
Vdrain d VSS dc {vdd-0.07} ac 0
Xdut g d vcas VSS gain_cell_drawn
Iinner VSS xdut.s2 dc 0 ac 1
.ends

* comp cell with SENSE driven through 25 ohm and INJ shorted. Meters on VBC
* and VDD carry the currents of Rg and Rd alone. INJ is held at 0.6 V, near
* VGT, and Cc2 carries no DC.
.subckt comp_run VDD VSS t1=1 t0=0
Xbias vgt vcas vbc vbn VDD VSS trim_bias t1={t1} t0={t0}
Vsense ssrc VSS dc {vdd-0.07} ac 1
Rsense ssrc sense 25
Vinj inj VSS dc 0.6 ac 0
Vvbc vbc vbc_pin 0
Vvdd VDD vdd_pin 0
Xdut sense inj vbc_pin vbn vdd_pin VSS comp_cell_drawn
.ends

* bias generators with 1 uA drawn from VGT or from VCAS, for their output
* resistances
.subckt bias_load VDD VSS
Xbias vgt vcas vbc vbn VDD VSS trim_bias t1=1 t0=0
Iload vgt VSS 1u
.ends

.subckt cas_load VDD VSS
Xbias vgt vcas vbc vbn VDD VSS trim_bias t1=1 t0=0
Iload vcas VSS 1u
.ends

* termination servo on its own bias generator, both ends at the amplifier's
* DC: the gate end on VGT and the drain end carrying the drain line's 0.95 mA
.subckt servo_run VDD VSS
Iref VDD iref 100u
Xbias iref VDD VDD VSS VSS vgt vcas vbc vbn VDD VSS bias_gen
XCvgt vgt VSS cap_cmim w=70e-6 l=70e-6 m=8
Xservo iref vgt vtrimg vtrimd vtrimg vtrimd VDD VSS term_servo
Xgate gate_end vgt vtrimg VSS term_gate
Xdrain drain_end VDD vtrimd VSS term_drain
Idrain drain_end VSS 0.95m
.ends

Vsupply vdd 0 {vdd}
Xload vdd 0 bias_load
Xcasload vdd 0 cas_load
Xgate vdd 0 gain_gate
Xdrain vdd 0 gain_drain
Xinner vdd 0 gain_inner
Xcas vdd 0 gain_cas
Xc00 vdd 0 comp_run t1=0 t0=0
Xc01 vdd 0 comp_run t1=0 t0=1
Xc10 vdd 0 comp_run t1=1 t0=0
Xc11 vdd 0 comp_run t1=1 t0=1
Xservo vdd 0 servo_run

.control
* bias
op
let gain_ibias_ma = -i(v.xgate.vdrain)*1e3
let gain_vgate_v = v(xgate.g)
let gain_vinner_v = v(xgate.xdut.s2)
let gain_vdrain_v = v(xgate.d)
let bias_iref_v = v(xgate.xbias.iref)
let gain_vcas_v = v(xgate.vcas)
let bias_rgt_kohm = (v(xgate.vgt) - v(xload.vgt))/1e-6*1e-3
let bias_rcas_kohm = (v(xgate.vcas) - v(xcasload.vcas))/1e-6*1e-3
let gain_ginner_ms = @n.xgate.xdut.xm1.nsg13_lv_nmos[gds]*1e3
let gain_gmcas_ms = @n.xgate.xdut.xm2.nsg13_lv_nmos[gm]*1e3
let gain_gcas_ms = (@n.xgate.xdut.xm2.nsg13_lv_nmos[gm] + @n.xgate.xdut.xm2.nsg13_lv_nmos[gmb] + @n.xgate.xdut.xm2.nsg13_lv_nmos[gds])*1e3
let gain_gdscas_ms = @n.xgate.xdut.xm2.nsg13_lv_nmos[gds]*1e3
let gain_cgscas_ff = (@n.xgate.xdut.xm2.nsg13_lv_nmos[cgs] + @n.xgate.xdut.xm2.nsg13_lv_nmos[cgsol])*1e15
let gain_cgdcas_ff = (@n.xgate.xdut.xm2.nsg13_lv_nmos[cgd] + @n.xgate.xdut.xm2.nsg13_lv_nmos[cgdol])*1e15
let gain_rgm1_ohm = @n.xgate.xdut.xm1.nsg13_lv_nmos[rg]
let gain_rgcas_ohm = @n.xgate.xdut.xm2.nsg13_lv_nmos[rg]
let servo_vtrimg_v = v(xservo.vtrimg)
let servo_vtrimd_v = v(xservo.vtrimd)
print servo_vtrimg_v servo_vtrimd_v
print gain_ibias_ma gain_vgate_v gain_vinner_v gain_vdrain_v gain_vcas_v bias_iref_v bias_rgt_kohm bias_rcas_kohm
print gain_ginner_ms gain_gmcas_ms gain_gcas_ms gain_gdscas_ms gain_cgscas_ff gain_cgdcas_ff
print gain_rgm1_ohm gain_rgcas_ohm

* Mc and its DC path at every code; Rs and Cgd from code 10
let comp_rs_ohm = (v(xc10.xdut.source) - v(xc10.xdut.tail))/i(v.xc10.vvdd)
let comp_cgd_ff = (@n.xc10.xdut.xmc.nsg13_lv_nmos[cgd] + @n.xc10.xdut.xmc.nsg13_lv_nmos[cgdol])*1e15
let comp_cdrain_ff = @n.xc10.xdut.xmc.nsg13_lv_nmos[cjd]*1e15
let comp_rgate_ohm = @n.xc10.xdut.xmc.nsg13_lv_nmos[rg]
print comp_rs_ohm comp_cgd_ff comp_cdrain_ff comp_rgate_ohm
foreach code 00 01 10 11
  let comp_ic_ua_c{$code} = i(v.xc{$code}.vvdd)*1e6
  let comp_gm_ms_c{$code} = @n.xc{$code}.xdut.xmc.nsg13_lv_nmos[gm]*1e3
  let comp_gmb_ms_c{$code} = @n.xc{$code}.xdut.xmc.nsg13_lv_nmos[gmb]*1e3
  let comp_gds_ms_c{$code} = @n.xc{$code}.xdut.xmc.nsg13_lv_nmos[gds]*1e3
  let comp_cgs_ff_c{$code} = (@n.xc{$code}.xdut.xmc.nsg13_lv_nmos[cgs] + @n.xc{$code}.xdut.xmc.nsg13_lv_nmos[cgsol])*1e15
  let comp_rdc_kohm_c{$code} = (comp_rs_ohm + 1/@n.xc{$code}.xdut.xmt.nsg13_lv_nmos[gds])*1e-3
  print comp_ic_ua_c{$code} comp_gm_ms_c{$code} comp_gmb_ms_c{$code} comp_gds_ms_c{$code} comp_cgs_ff_c{$code} comp_rdc_kohm_c{$code}
end

* small signal, 1 to 20 GHz in 1 GHz steps: index 0 is 1 GHz, 9 is 10 GHz
ac lin 20 1e9 20e9
let omega = 2*pi*real(frequency)

* gain cell admittances and node ratios at 1, 10 and 20 GHz: gate driven,
* drain driven, and test currents into the inner node and VCAS
let y11 = (v(xgate.gsrc) - v(xgate.gac))/(25*v(xgate.g))
let y21 = -i(v.xgate.vdrain)/v(xgate.g)
let xg = v(xgate.xdut.s2)/v(xgate.g)
let cg = v(xgate.vcas)/v(xgate.g)
let y12 = -v(xdrain.gac)/(25*v(xdrain.d))
let gd = v(xdrain.g)/v(xdrain.d)
let y22 = -i(v.xdrain.vdrain)/v(xdrain.d)
let xd = v(xdrain.xdut.s2)/v(xdrain.d)
let cd = v(xdrain.vcas)/v(xdrain.d)
let ycas = i(v.xdrain.vcas)/v(xdrain.vcas)
let yx = 1/v(xinner.xdut.s2)
let cx = v(xinner.vcas)/v(xinner.xdut.s2)
let yc = 1/v(xcas.vcas)
let xc = v(xcas.xdut.s2)/v(xcas.vcas)
foreach name y11 y21 xg cg y12 gd y22 xd cd ycas yx cx yc xc
  let gain_{$name}_re_1g = real({$name}[0])
  let gain_{$name}_im_1g = imag({$name}[0])
  let gain_{$name}_re_10g = real({$name}[9])
  let gain_{$name}_im_10g = imag({$name}[9])
  let gain_{$name}_re_20g = real({$name}[19])
  let gain_{$name}_im_20g = imag({$name}[19])
  print gain_{$name}_re_1g gain_{$name}_im_1g gain_{$name}_re_10g gain_{$name}_im_10g gain_{$name}_re_20g gain_{$name}_im_20g
end

* comp cell couplings from the current and voltage of each element, code 10
let vsense = v(xc10.sense)
let vgate = v(xc10.xdut.gate)
let vdrain = v(xc10.xdut.drain)
let vsource = v(xc10.xdut.source)
let isense = (v(xc10.ssrc) - vsense)/25
let comp_cc1_ff = imag(isense[9]/(vsense[9] - vgate[9]))/omega[9]*1e15
let comp_rg_ohm = real((vgate[0] - v(xc10.vbc_pin)[0])/(-i(v.xc10.vvbc)[0]))
let comp_rd_ohm = real((vdrain[0] - v(xc10.vdd_pin)[0])/(-i(v.xc10.vvdd)[0]))
let comp_cc2_ff = imag(-i(v.xc10.vinj)[9]/(0 - vdrain[9]))/omega[9]*1e15
print comp_cc1_ff comp_rg_ohm comp_rd_ohm comp_cc2_ff

* source node from how it follows Mc's own gate at 10 GHz, which sits
* behind the gate resistance that Cgs and Cgd draw their current through
let gm10 = op1.comp_gm_ms_c10*1e-3
let cgs10 = op1.comp_cgs_ff_c10*1e-15
let cgd10 = op1.comp_cgd_ff*1e-15
let rgate = op1.comp_rgate_ohm
let vchannel = (vgate/rgate + j(omega)*(cgs10*vsource + cgd10*vdrain))/(1/rgate + j(omega)*(cgs10 + cgd10))
let drive = (vchannel*(gm10 + j(omega)*cgs10) + op1.comp_gds_ms_c10*1e-3*vdrain)/vsource
let comp_cs_ff = imag(drive[9])/omega[9]*1e15 - op1.comp_cgs_ff_c10
print comp_cs_ff

* the cell's own Gm from SENSE to INJ at every code, and its SENSE load at
* code 00
foreach code 00 01 10 11
  let gm_sense = -i(v.xc{$code}.vinj)/v(xc{$code}.sense)
  let comp_gm_re_2g_ms_c{$code} = real(gm_sense[1])*1e3
  let comp_gm_re_10g_ms_c{$code} = real(gm_sense[9])*1e3
  let comp_gm_re_20g_ms_c{$code} = real(gm_sense[19])*1e3
  let comp_gm_im_10g_ms_c{$code} = imag(gm_sense[9])*1e3
  print comp_gm_re_2g_ms_c{$code} comp_gm_re_10g_ms_c{$code} comp_gm_re_20g_ms_c{$code} comp_gm_im_10g_ms_c{$code}
end
let ysense = (v(xc00.ssrc) - v(xc00.sense))/(25*v(xc00.sense))
let comp_csense_ff = imag(ysense[9])/omega[9]*1e15
print comp_csense_ff

.endc
.end
