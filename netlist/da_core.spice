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

* tap padding to 120 fF at 10 GHz
* Gate taps hold M1 (92 fF), the INJ load of a compensation cell (12 fF at
* 10 GHz, 37 fF at 1 GHz) and wiring. Tap 1 has no compensation cell, so its
* pad stands in for that load. Drain taps need no pad: M2 at 168 um gives
* 105 fF, and with the SENSE load (10 fF) and wiring they reach 120 fF.
XpadG1 G1 VSS cap_cmim w=3.0e-6 l=3.0e-6 m=1
XtapG1 G1 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG2 G2 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG3 G3 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG4 G4 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG5 G5 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1

.ends da_core
