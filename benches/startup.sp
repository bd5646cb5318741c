ridgeline-amp start-up from a supply ramp, IREF arriving 1 us after the supply
.include ../netlist/ridgeline_da.spice
.include fixture.inc
.param ramp0=0 iref_delay=1.1u

Rsource in 0 50
Cblock out load 10n
Rload load 0 50

.control
save @iref[current] vdd_pin xdut.vgt xdut.vtrimg xdut.vtrimd xdut.xcore.vcas xdut.xcore.vbc xdut.xcore.vbn
save l.xdut.xenddin.xseries.lcoil#branch l.xdut.xld12.lcoil#branch l.xdut.xld23.lcoil#branch
save l.xdut.xld34.lcoil#branch l.xdut.xld45.lcoil#branch l.xdut.xenddout.xseries.lcoil#branch
save xdut.xcore.xcomp2.drain xdut.xcore.xcomp3.drain xdut.xcore.xcomp4.drain xdut.xcore.xcomp5.drain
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

* compensation tails, as the drop across each cell's Rd (an inner net of the
* cell, which a drawn core would have to label)
let vrd2_v = v(vdd_pin) - v(xdut.xcore.xcomp2.drain)
let vrd3_v = v(vdd_pin) - v(xdut.xcore.xcomp3.drain)
let vrd4_v = v(vdd_pin) - v(xdut.xcore.xcomp4.drain)
let vrd5_v = v(vdd_pin) - v(xdut.xcore.xcomp5.drain)

let iref_ua = @iref[current]*1e6
let vgt_v = v(xdut.vgt)
let vtrimg_v = v(xdut.vtrimg)
let vtrimd_v = v(xdut.vtrimd)
let vcas_v = v(xdut.xcore.vcas)
let vbc_v = v(xdut.xcore.vbc)
let vbn_v = v(xdut.xcore.vbn)

set wr_singlescale
set wr_vecnames
wrdata startup.dat iref_ua vgt_v vtrimg_v vtrimd_v vcas_v vbc_v vbn_v id1_ma id2_ma id3_ma id4_ma id5_ma vrd2_v vrd3_v vrd4_v vrd5_v
.endc
.end
