* amp_loads: ridgeline_da around one bias generator, for the block benches
* It copies netlist/ridgeline_da.spice with da_core opened up, and must
* follow both. The termination servo is in, on the bench's IREF as in da_core.
* The bias generator and the trim decoder are left out, and so is
* compensation cell 2, which the bench places itself on D2 and G2 (as a load
* or as the cell under test). The gain cells return through VGAIN and the
* compensation cells take VCOMP, so that the bench can meter each.
.include ../netlist/coil.spice
.include ../netlist/mderived_end.spice
.include ../netlist/term_end.spice

.subckt amp_loads IN OUT G2 D2 IREF VGT VCAS VBC VBN VDD VCOMP VGAIN VSS

* input DC block
XCin1 IN GIN VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6
XCin2 IN GIN VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6
XCin3 IN GIN VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6

* gate line
XendGin G1 GIN VSS mderived_end lline=320p
XLg12 G1 G2 coil l=320p
XLg23 G2 G3 coil l=320p
XLg34 G3 G4 coil l=320p
XLg45 G4 G5 coil l=320p
XendGout G5 GT VSS held_end lline=320p kser=0.8
Xtermg GT VGT VTRIMG VSS term_gate

* VGT decoupling
XCvgt1 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt2 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt3 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt4 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt5 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt6 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt7 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt8 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1

* drain line
XendDin D1 DT VSS held_end lline=345p kser=0.9
XLd12 D1 D2 coil l=345p
XLd23 D2 D3 coil l=345p
XLd34 D3 D4 coil l=345p
XLd45 D4 D5 coil l=345p
XendDout D5 OUT VSS mderived_end lline=345p
Xtermd DT VDD VTRIMD VSS term_drain

* local decoupling at the drain termination
XCdt1 VDD VSS cap_cmim w=70e-6 l=70e-6 m=1
XCdt2 VDD VSS cap_cmim w=70e-6 l=70e-6 m=1
XCdt3 VDD VSS cap_cmim w=70e-6 l=70e-6 m=1
XCdt4 VDD VSS cap_cmim w=70e-6 l=70e-6 m=1

* damped bulk decoupling
XCbulk1 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk2 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk3 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk4 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk5 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk6 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk7 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk8 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XRbulk bulk VSS VSS rsil w=10e-6 l=5.8e-6 m=1 b=0

* da_core: gain cells
Xgain1 G1 D1 VCAS VGAIN gain_cell
Xgain2 G2 D2 VCAS VGAIN gain_cell
Xgain3 G3 D3 VCAS VGAIN gain_cell
Xgain4 G4 D4 VCAS VGAIN gain_cell
Xgain5 G5 D5 VCAS VGAIN gain_cell

* da_core: compensation cells 3 to 5
Xcomp3 D3 G3 VBC VBN VCOMP VSS comp_cell
Xcomp4 D4 G4 VBC VBN VCOMP VSS comp_cell
Xcomp5 D5 G5 VBC VBN VCOMP VSS comp_cell

* da_core: termination servo
Xservo IREF VGT VTRIMG VTRIMD VTRIMG VTRIMD VDD VSS term_servo

* da_core: tap padding
XpadG1 G1 VSS cap_cmim w=3.0e-6 l=3.0e-6 m=1
XtapG1 G1 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG2 G2 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG3 G3 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG4 G4 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG5 G5 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1

* estimated wire loads of the bias lines
XwireVCAS VCAS VSS cparasitic c=30f
XwireVBN VBN VSS cparasitic c=30f
XwireVBC VBC VSS cparasitic c=30f
.ends amp_loads
