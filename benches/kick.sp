ridgeline-amp kick: ringing after a short input pulse, four trim codes
.include ../netlist/ridgeline_da.spice
.include fixture.inc

* 20 ps pulse of 200 mV from the 50 ohm source, broadband enough to excite
* any loop near the 53 GHz line cutoff
Vkick kick 0 pulse(0 0.2 100p 10p 10p 10p 1)
Rsource kick in 50
Cblock out load 10n
Rload load 0 50

.control
foreach t1 0 1
 foreach t0 0 1
  alterparam tr1 = $t1
  alterparam tr0 = $t0
  reset
* 2 ps steps: 1 ps gave the same decay within 0.02 dB at tt (extracted) with 1.8 times the points
  tran 2p 3n 0 2p
  meas tran out_early pp v(load) from=100p to=600p
  meas tran out_late pp v(load) from=2.5n to=3n
  meas tran g3_early pp v(xdut.g3) from=100p to=600p
  meas tran g3_late pp v(xdut.g3) from=2.5n to=3n
  meas tran d3_early pp v(xdut.d3) from=100p to=600p
  meas tran d3_late pp v(xdut.d3) from=2.5n to=3n
  let decay_out = 20 * log10(out_early / out_late)
  let decay_g3 = 20 * log10(g3_early / g3_late)
  let decay_d3 = 20 * log10(d3_early / d3_late)
  let decay_db = decay_out
  if decay_g3 < decay_db
    let decay_db = decay_g3
  end
  if decay_d3 < decay_db
    let decay_db = decay_d3
  end
  print decay_db
 end
end
.endc
.end
