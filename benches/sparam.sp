ridgeline-amp S-parameters, 0.1 to 60 GHz, four trim codes
.include ../netlist/ridgeline_da.spice
.include fixture.inc

Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Cblock out load 10n
Vport2 load 0 dc 0 ac 0 portnum 2 z0 50

* The trim pins are driven by altering their sources rather than by
* alterparam and reset, so the deck is not parsed again for each code. Each
* sp computes its own operating point, so the supply level comes from a
* parameter and not from an operating point of its own.
.csparam vtop = {vdd}

.control
foreach t1 0 1
 foreach t0 0 1
  let level1 = $t1 * vtop
  let level0 = $t0 * vtop
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
* A failed sp leaves the previous plot current, and wrs2p would write the
* previous code's data under this code's name. On an empty plot it writes
* nothing, so the post finds the file missing.
  setplot new
  sp dec 100 100e6 60e9
  let Rbase = 50
  wrs2p sparam_c{$t1}{$t0}.s2p
 end
end
.endc
.end
