ridgeline-amp start-up from a supply ramp, IREF arriving 1 us after the supply
.include ../netlist/ridgeline_da.spice
.include fixture.inc
.param ramp0=0 iref_delay=1.1u

* Before IREF arrives the core has floating nodes of a few fF, and at
* fast_cold the default charge tolerance held the run at sub-ps steps from
* 100 to 180 ns (112,000 points, 16 minutes). At 1e-13 C it takes 2,368
* points and 13 s, with the same settling to 0.1 ns.
.options chgtol=1e-13

Rsource in 0 50
Cblock out load 10n
Rload load 0 50

.control
* Only nets of the top netlist and da_core's ports are probed, so that the
* schematic and the extraction give the same vectors.
save @iref[current] vsupply#branch xdut.vgt xdut.vtrimg xdut.vtrimd
save l.xdut.xenddin.xseries.lcoil#branch l.xdut.xld12.lcoil#branch l.xdut.xld23.lcoil#branch
save l.xdut.xld34.lcoil#branch l.xdut.xld45.lcoil#branch l.xdut.xenddout.xseries.lcoil#branch
* The run goes on 20 us after IREF, so that the post finds the last fifth flat
* and can take the end as the final value. Steps of at most 10 ns: at 5 ns the
* tt run was held by the step limit (4,414 points on the extraction, 2,334 at
* 10 ns), and its settling moved by 0.4 ns on the schematic. The cold corners
* are held by the truncation error, not by this limit.
tran 2n 21.1u 0 10n

* gain cell drain currents, from the drain-line coils on either side of each tap
* Each coil's shunt resistor carries 0.1 % of its DC current beside Lcoil, so
* these read 0.1 % low, which leaves the settling alone.
let din = i(l.xdut.xenddin.xseries.lcoil)
let d12 = i(l.xdut.xld12.lcoil)
let d23 = i(l.xdut.xld23.lcoil)
let d34 = i(l.xdut.xld34.lcoil)
let d45 = i(l.xdut.xld45.lcoil)
let dout = i(l.xdut.xenddout.xseries.lcoil)
let id1_ma = -(din + d12)*1e3
let id2_ma = (d12 - d23)*1e3
let id3_ma = (d23 - d34)*1e3
let id4_ma = (d34 - d45)*1e3
let id5_ma = (d45 - dout)*1e3

* supply current, and the part that does not reach the drain line: the four
* compensation tails, the bias generator, the servo and IREF
let idd_ma = -i(vsupply)*1e3
let icore_ma = idd_ma + (din + dout)*1e3

let iref_ua = @iref[current]*1e6
let vgt_v = v(xdut.vgt)
let vtrimg_v = v(xdut.vtrimg)
let vtrimd_v = v(xdut.vtrimd)

set wr_singlescale
set wr_vecnames
wrdata startup.dat iref_ua vgt_v vtrimg_v vtrimd_v id1_ma id2_ma id3_ma id4_ma id5_ma idd_ma icore_ma
.endc
.end
