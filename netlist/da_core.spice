* da_core: the drawn row of five gain cells, four compensation cells, the
* tap padding, the bias generator and the termination servo
.subckt da_core G1 G2 G3 G4 G5 D1 D2 D3 D4 D5 IREF EN0 EN1 EN2 OFF VGT VTRIMG VTRIMD VDD VSS

* gain cells
Xgain1 G1 D1 VCAS VSS gain_cell
Xgain2 G2 D2 VCAS VSS gain_cell
Xgain3 G3 D3 VCAS VSS gain_cell
Xgain4 G4 D4 VCAS VSS gain_cell
Xgain5 G5 D5 VCAS VSS gain_cell

* compensation cells, cell k senses Dk and injects at Gk
Xcomp2 D2 G2 VBC VBN VDD VSS comp_cell
Xcomp3 D3 G3 VBC VBN VDD VSS comp_cell
Xcomp4 D4 G4 VBC VBN VDD VSS comp_cell
Xcomp5 D5 G5 VBC VBN VDD VSS comp_cell

* bias
Xbias IREF EN0 EN1 EN2 OFF VGT VCAS VBC VBN VDD VSS bias_gen

* termination servo, each replica's gate on its own trim line
Xservo IREF VGT VTRIMG VTRIMD VTRIMG VTRIMD VDD VSS term_servo

* tap padding
* Gate taps hold M1, the INJ load of a compensation cell (12 fF at 10 GHz,
* 37 fF at 1 GHz) and wiring. Tap 1 has no compensation cell, so XpadG1
* stands in for that load. M1 drawn as seven devices of four fingers has
* 23 fF less gate than as single fingers, and the 3.6 um pads XtapG1 to
* XtapG5 (about 20 fF) put most of it back: the bandwidth gain over code 00
* at tt rose from 17.6 to 19.3 % (sparam bench, joined extraction, lines
* of 300 and 330 pH). Pads of 4.2 um cost 0.3 GHz at slow_hot for 0.7 point
* more. Drain taps need no pad, because M2's drain (112 fF) with the SENSE
* load and wiring fills them.
XpadG1 G1 VSS cap_cmim w=3.0e-6 l=3.0e-6 m=1
XtapG1 G1 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG2 G2 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG3 G3 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG4 G4 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG5 G5 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1

.ends da_core
