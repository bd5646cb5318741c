ridgeline-amp S-parameters, 0.1 to 60 GHz, four trim codes
.include ../netlist/ridgeline_da.spice
.include fixture.inc

Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Cblock out load 10n
Vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
foreach code 00 01 10 11
  if $code = 00
    alterparam tr1 = 0
    alterparam tr0 = 0
  end
  if $code = 01
    alterparam tr1 = 0
    alterparam tr0 = 1
  end
  if $code = 10
    alterparam tr1 = 1
    alterparam tr0 = 0
  end
  if $code = 11
    alterparam tr1 = 1
    alterparam tr0 = 1
  end
  reset
  sp lin 600 100e6 60e9
  let Rbase = 50
  wrs2p sparam_c{$code}.s2p
end
.endc
.end
