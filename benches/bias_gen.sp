bias_gen block bench
.include amp_loads.inc

* trim code as the decoder sets it: EN0 = T1 or T0, EN1 = T1, EN2 = T1 and T0
.param tr1=1 tr0=1

* bench supply from zero in 100 ns, the bond wire to VDD, and the output bias
* tee into the drain line, as in benches/fixture.inc
Vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
Lbond supply bond 1n
Rbond bond vdd 0.2
Ltee supply tee 100n
Rtee tee out 0.5
Cblock out load 10n
Rload load 0 50
Rsource in 0 50

* IREF arrives 1 us after the supply ramp, as in the start-up bench
Iref supply iref dc 100u pwl(0 0 1u 0 1.1u 100u)
Rref supply iref 10meg

* enables follow the supply, as the decoder's outputs do
Ven0 en0_drive 0 dc {vdd*max(tr1, tr0)} pwl(0 0 100n {vdd*max(tr1, tr0)})
Ren0 en0_drive en0 1k
Ven1 en1_drive 0 dc {vdd*tr1} pwl(0 0 100n {vdd*tr1})
Ren1 en1_drive en1 1k
Ven2 en2_drive 0 dc {vdd*tr1*tr0} pwl(0 0 100n {vdd*tr1*tr0})
Ren2 en2_drive en2 1k
Voff off_drive 0 dc {vdd*(1 - max(tr1, tr0))} pwl(0 0 100n {vdd*(1 - max(tr1, tr0))})
Roff off_drive off 1k

* meters: the generator alone, the four compensation cells and the five gain
* cells
Vbias vdd vdd_bias 0
Vcomp vdd vdd_comp 0
Vgain gain_return 0 0

Xdut iref en0 en1 en2 off vgt vcas vbc vbn vdd_bias 0 bias_gen
Xloads in out g2 d2 iref vgt vcas vbc vbn vdd vdd_comp gain_return 0 amp_loads
Xcomp2 d2 g2 vbc vbn vdd_comp 0 comp_cell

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
  let vtail_v_c{$t1}{$t0} = v(xcomp2.tail)
  print vbn_v_c{$t1}{$t0} itail_ua_c{$t1}{$t0} vtail_v_c{$t1}{$t0}
 end
end

* code 11 outputs, own supply current with IREF excluded, the gain-cell
* current that VGT sets and the drain line's DC at D1
let vgt_v = v(vgt)
let vcas_v = v(vcas)
let vbc_v = v(vbc)
let idd_ma = i(vbias)*1e3
let igain_ma = i(vgain)/5*1e3
let vd1_v = v(xloads.d1)
print vgt_v vcas_v vbc_v idd_ma igain_ma vd1_v

* start-up at code 11, IREF arriving at 1.1 us; the run goes on 20 us past it
save vgt vcas vbn vcomp#branch vgain#branch @iref[current]
tran 2n 21.1u 0 5n
let last = length(time) - 1
let igain = i(vgain)/5
let itail = i(vcomp)/4
let vgt_final_v = v(vgt)[last]
let vcas_final_v = v(vcas)[last]
let vbn_final_v = v(vbn)[last]
let igain_final_ma = igain[last]*1e3
let itail_final_ua = itail[last]*1e6
print vgt_final_v vcas_final_v vbn_final_v igain_final_ma itail_final_ua

* Settling is counted from IREF's arrival at 99 % of its value. A signal's
* settling time is the last time it sits outside 1 % of its final value, and
* the final value is the run's last, so the last fifth of the time after
* IREF must move less than 0.2 %, or no settling time is printed.
let iref_now = @iref[current]
let arrival = vecmin(time + (iref_now lt 0.99*iref_now[last]))
let tail = time ge (time[last] - 0.2*(time[last] - arrival))
let drifting = 0
let settle_ns = 0
foreach signal vgt vcas vbn igain itail
  let wave = {$signal}
  let final = wave[last]
  let late = vecmax((abs(wave/final - 1) gt 0.01)*time) - arrival
  let settled_ns = (late + abs(late))/2*1e9
  let {$signal}_settle_ns = settled_ns
  let tail_high = vecmax(tail*wave + (1 - tail)*final)
  let tail_low = vecmin(tail*wave + (1 - tail)*final)
  if abs(tail_high - tail_low) > 0.002*abs(final)
    echo "$signal still moves over the last fifth of the run"
    let drifting = 1
  end
  if settled_ns > settle_ns
    let settle_ns = settled_ns
  end
end
print vgt_settle_ns vcas_settle_ns vbn_settle_ns igain_settle_ns itail_settle_ns
if drifting = 0
  print settle_ns
end
.endc

.end
