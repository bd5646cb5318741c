comp_cell block bench
.include amp_loads.inc

* The cell under test takes compensation cell 2's place in the amplifier,
* biased by bias_gen beside the other three cells and the five gain cells.
* Codes run one at a time through the enables, as the decoder sets them:
* EN0 = T1 or T0, EN1 = T1, EN2 = T1 and T0, OFF = not EN0.
.param tr1=1 tr0=0

* bench supply, bond wire and output bias tee, as in benches/fixture.inc
Vsupply supply 0 {vdd}
Lbond supply bond 1n
Rbond bond vdd 0.2
Ltee supply tee 100n
Rtee tee out 0.5
Cblock out load 10n
Rload load 0 50
Rsource in 0 50

Iref supply iref 100u
Rref supply iref 10meg

Ven0 en0_drive 0 {vdd*max(tr1, tr0)}
Ren0 en0_drive en0 1k
Ven1 en1_drive 0 {vdd*tr1}
Ren1 en1_drive en1 1k
Ven2 en2_drive 0 {vdd*tr1*tr0}
Ren2 en2_drive en2 1k
Voff off_drive 0 {vdd*(1 - max(tr1, tr0))}
Roff off_drive off 1k

Xbias iref en0 en1 en2 off vgt vcas vbc vbn vdd 0 bias_gen
Xloads in out g2 d2 iref vgt vcas vbc vbn vdd vdd 0 0 amp_loads

* SENSE at the drain line's DC, about 47 mV under VDD, from a 25 ohm source
Vsense sense_src 0 dc {vdd-0.047} ac 1
Rsense sense_src sense 25

* INJ takes the gate line's DC from VGT through a gate-end rsil (term_end's
* RT; no DC flows, so its length sets nothing), and Cshort makes it an AC
* short. Vinj sits between INJ and both, so it reads the cell's current alone.
Vinj inj inj_dc dc 0 ac 0
XRinj inj_dc vgt 0 rsil w=3e-6 l=26.6e-6 m=1 b=0
Cshort inj_dc 0 100n

* the cell on its own supply meter, so that Vdut reads its current alone
Vdut vdd vdd_dut 0
Xdut sense inj vbc vbn vdd_dut 0 comp_cell

.control
foreach t1 0 1
 foreach t0 0 1
  alterparam tr1 = $t1
  alterparam tr0 = $t0
  reset
  set code = "$t1$t0"

  * bias
  op
  let ic_now = i(vdut)*1e6
  set ic_ua = "$&ic_now"
  let ic_ua_c{$code} = ic_now
  print ic_ua_c{$code}
  if $code = 11
    let vds_mc_v = v(xdut.drain) - v(xdut.source)
    let vds_mt_v = v(xdut.tail)
    let vrd_v = v(vdd_dut) - v(xdut.drain)
    let vinj_v = v(inj)
    let vsense_v = v(sense)
    print vds_mc_v vds_mt_v vrd_v vinj_v vsense_v
  end

  * Gm from SENSE to INJ, INJ shorted
  * Each ac starts on an empty plot, so that a failed one leaves no vectors of
  * the last analysis to measure.
  setplot new
  ac dec 50 1e8 1e11
  let omega = 2*pi*real(frequency)
  let gm = -i(vinj)/v(sense)
  let gm_re = real(gm)*1e3
  let gm_mag = abs(gm)*1e3
  meas ac gm_re_20g_ms_c{$code} find gm_re at=20e9
  if $code = 10
    meas ac gm_re_2g_signed_ms_c10 find gm_re at=2e9
    meas ac gm_re_10g_ms find gm_re at=10e9
    meas ac gm_mag_10g_ms find gm_mag at=10e9
    let ic_over_gm_10g_v = $ic_ua/gm_mag_10g_ms*1e-3
    print ic_over_gm_10g_v

    * The floor row has only a maximum, and a negative real part is no
    * floor, so it is judged on max(Re Gm, 0), written as (x + abs(x))/2 to
    * avoid a -0. The signed value is printed beside it.
    let gm_re_2g_ms_c10 = (gm_re_2g_signed_ms_c10 + abs(gm_re_2g_signed_ms_c10))/2
    print gm_re_2g_ms_c10

    * The pole is where the source follows the gate 3 dB less than at
    * 0.1 GHz. Re(Gm) has no peak near it, and keeps rising to its
    * high-frequency value.
    let follow = abs(v(xdut.source)/v(xdut.gate))
    let follow_norm = follow/follow[0]
    let frequency_ghz = real(frequency)/1e9
    setscale frequency_ghz
    meas ac pole_ghz when follow_norm=0.7071
  else
    meas ac gm_re_2g_ms_c{$code} find gm_re at=2e9
  end

  * sense admittance at code 00, seen past the 25 ohm source
  if $code = 00
    let ysense = (v(sense_src) - v(sense))/(25*v(sense))
    let csense_v = imag(ysense)/omega*1e15
    let gsense_v = real(ysense)*1e3
    meas ac csense_ff find csense_v at=10e9
    meas ac csense_1g_ff find csense_v at=1e9
    meas ac gsense_ms find gsense_v at=10e9
  end

  * INJ admittance at codes 00 and 10, SENSE held by its source
  if $code = 00
    alter vsense acmag=0
    alter vinj acmag=1
    setplot new
    ac dec 50 1e8 1e11
    let omega = 2*pi*real(frequency)
    let cinj_v = imag(-i(vinj))/omega*1e15
    let ginj_v = real(-i(vinj))*1e3
    meas ac cinj_ff find cinj_v at=10e9
    meas ac cinj_1g_ff find cinj_v at=1e9
    meas ac ginj_ms find ginj_v at=10e9
    alter vsense acmag=1
    alter vinj acmag=0
  end
  if $code = 10
    alter vsense acmag=0
    alter vinj acmag=1
    setplot new
    ac dec 50 1e8 1e11
    let ginj_c10 = real(-i(vinj))*1e3
    meas ac ginj_20g_ms_c10 find ginj_c10 at=20e9
    alter vsense acmag=1
    alter vinj acmag=0
  end
 end
end
.endc

.end
