ridgeline-amp S-parameters, 0.1 to 60 GHz, four trim codes
.include ../netlist/ridgeline_da.spice
.include fixture.inc

Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Cblock out load 10n
Vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
foreach t1 0 1
 foreach t0 0 1
  alterparam tr1 = $t1
  alterparam tr0 = $t0
  reset
  sp lin 600 100e6 60e9
  let Rbase = 50
  wrs2p sparam_c{$t1}{$t0}.s2p
 end
end
.endc
.end
