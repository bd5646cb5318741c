ridgeline-amp S-parameters, 0.1 to 60 GHz, four trim codes
.include ../netlist/ridgeline_da.spice
.include fixture.inc

Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Cblock out load 10n
Vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
alterparam tr1 = 0
alterparam tr0 = 0
reset
sp lin 600 100e6 60e9
let Rbase = 50
wrs2p sparam_c00.s2p

alterparam tr1 = 0
alterparam tr0 = 1
reset
sp lin 600 100e6 60e9
let Rbase = 50
wrs2p sparam_c01.s2p

alterparam tr1 = 1
alterparam tr0 = 0
reset
sp lin 600 100e6 60e9
let Rbase = 50
wrs2p sparam_c10.s2p

alterparam tr1 = 1
alterparam tr0 = 1
reset
sp lin 600 100e6 60e9
let Rbase = 50
wrs2p sparam_c11.s2p
.endc
.end
