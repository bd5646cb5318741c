comp_cell block bench

* trim unit Iu: codes 01, 10 and 11 run 1, 2 and 2.5 Iu in the tail
* Iu is IREF through the bias generator's mirrors, MNT/MN0, ML/MPT and Mt/MBN,
* and the third leg is half a unit. The MBN diode, a seventh of Mt, takes Iu/7
* from each full leg.
* VBC sits at VDD, since at slow_cold anything under 1.05 V starves Mt at code 11.
.param iref=100u
.param iu={iref * 14/16 * 32/64 * 35/5} vbc={vdd}

* trim legs and mirror diodes, on their own supply so each Vdd_NN reads Ic alone
Vdd_bias vdd_bias 0 {vdd}

* code 00: VBN clamped to VSS as the OFF switch does
Vdd_00 vdd_00 0 {vdd}
Vbc_00 vbc_00 0 {vbc}
Vsense_00 sense_src_00 0 dc {vdd-0.07} ac 1
Rsense_00 sense_src_00 sense_00 25
Vinj_00 inj_00 0 dc 0.6 ac 0
Xc00 sense_00 inj_00 vbc_00 0 vdd_00 0 comp_cell

* code 01
Vdd_01 vdd_01 0 {vdd}
Vbc_01 vbc_01 0 {vbc}
Ibn_01 vdd_bias vbn_01 {1*iu/7}
Rbn_01 vdd_bias vbn_01 1meg
Xdiode_01 vbn_01 vbn_01 0 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
Vsense_01 sense_src_01 0 dc {vdd-0.07} ac 1
Rsense_01 sense_src_01 sense_01 25
Vinj_01 inj_01 0 dc 0.6 ac 0
Xc01 sense_01 inj_01 vbc_01 vbn_01 vdd_01 0 comp_cell

* code 10
Vdd_10 vdd_10 0 {vdd}
Vbc_10 vbc_10 0 {vbc}
Ibn_10 vdd_bias vbn_10 {2*iu/7}
Rbn_10 vdd_bias vbn_10 1meg
Xdiode_10 vbn_10 vbn_10 0 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
Vsense_10 sense_src_10 0 dc {vdd-0.07} ac 1
Rsense_10 sense_src_10 sense_10 25
Vinj_10 inj_10 0 dc 0.6 ac 0
Xc10 sense_10 inj_10 vbc_10 vbn_10 vdd_10 0 comp_cell

* code 11
Vdd_11 vdd_11 0 {vdd}
Vbc_11 vbc_11 0 {vbc}
Ibn_11 vdd_bias vbn_11 {2.5*iu/7}
Rbn_11 vdd_bias vbn_11 1meg
Xdiode_11 vbn_11 vbn_11 0 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
Vsense_11 sense_src_11 0 dc {vdd-0.07} ac 1
Rsense_11 sense_src_11 sense_11 25
Vinj_11 inj_11 0 dc 0.6 ac 0
Xc11 sense_11 inj_11 vbc_11 vbn_11 vdd_11 0 comp_cell

.control
save all

* bias
op
let ic_ua_c00 = -i(vdd_00)*1e6
let ic_ua_c01 = -i(vdd_01)*1e6
let ic_ua_c10 = -i(vdd_10)*1e6
let ic_ua_c11 = -i(vdd_11)*1e6
let vds_mc_v = v(xc11.drain) - v(xc11.source)
let vds_mt_v = v(xc11.tail)
let vrd_v = v(vdd_11) - v(xc11.drain)
print ic_ua_c00 ic_ua_c01 ic_ua_c10 ic_ua_c11 vds_mc_v vds_mt_v vrd_v

* Gm from SENSE to INJ, INJ shorted
ac dec 50 1e8 1e11
let omega = 2*pi*real(frequency)
let re_c00 = real(-i(vinj_00)/v(sense_00))*1e3
let re_c01 = real(-i(vinj_01)/v(sense_01))*1e3
let re_c10 = real(-i(vinj_10)/v(sense_10))*1e3
let re_c11 = real(-i(vinj_11)/v(sense_11))*1e3
let mag_c10 = abs(-i(vinj_10)/v(sense_10))*1e3
meas ac gm_re_2g_ms_c00 find re_c00 at=2e9
meas ac gm_re_20g_ms_c00 find re_c00 at=20e9
meas ac gm_re_2g_ms_c01 find re_c01 at=2e9
meas ac gm_re_20g_ms_c01 find re_c01 at=20e9
meas ac gm_re_2g_signed_ms_c10 find re_c10 at=2e9
meas ac gm_re_20g_ms_c10 find re_c10 at=20e9
meas ac gm_re_2g_ms_c11 find re_c11 at=2e9
meas ac gm_re_20g_ms_c11 find re_c11 at=20e9
meas ac gm_re_10g_ms find re_c10 at=10e9
meas ac gm_mag_10g_ms find mag_c10 at=10e9
let ic_over_gm_10g_v = op1.ic_ua_c10/gm_mag_10g_ms*1e-3
print ic_over_gm_10g_v

* The floor row has only a maximum, and a negative real part is no floor, so
* it is judged on max(Re Gm, 0), written as (x + abs(x))/2 to avoid a -0.
* The signed value is printed beside it.
let gm_re_2g_ms_c10 = (gm_re_2g_signed_ms_c10 + abs(gm_re_2g_signed_ms_c10))/2
print gm_re_2g_ms_c10

* sense admittance at code 00, seen past the 25 ohm source
let ysense = (v(sense_src_00) - v(sense_00))/(25*v(sense_00))
let csense_v = imag(ysense)/omega*1e15
let gsense_v = real(ysense)*1e3
meas ac csense_ff find csense_v at=10e9
meas ac csense_1g_ff find csense_v at=1e9
meas ac gsense_ms find gsense_v at=10e9

* The pole is where the source follows the gate 3 dB less than at 0.1 GHz.
* Re(Gm) has no peak near it, and keeps rising to its high-frequency value.
let follow = abs(v(xc10.source)/v(xc10.gate))
let follow_norm = follow/follow[0]
let frequency_ghz = real(frequency)/1e9
setscale frequency_ghz
meas ac pole_ghz when follow_norm=0.7071

* INJ admittance, SENSE held by its source
alter vsense_00 acmag=0
alter vsense_10 acmag=0
alter vinj_00 acmag=1
alter vinj_10 acmag=1
ac dec 50 1e8 1e11
let omega = 2*pi*real(frequency)
let cinj_v = imag(-i(vinj_00))/omega*1e15
let ginj_v = real(-i(vinj_00))*1e3
let ginj_c10 = real(-i(vinj_10))*1e3
meas ac cinj_ff find cinj_v at=10e9
meas ac cinj_1g_ff find cinj_v at=1e9
meas ac ginj_ms find ginj_v at=10e9
meas ac ginj_20g_ms_c10 find ginj_c10 at=20e9
.endc

.end
