* model_core: da_core's pins, built of the Verilog-A stage models
* The .model cards gain_stage1 to gain_stage5, comp_stage and bias_stage and
* the wire_* parameters are written for each corner from the block runs and
* the extracted core.
.subckt model_core G1 G2 G3 G4 G5 D1 D2 D3 D4 D5 IREF EN0 EN1 EN2 OFF VGT VTRIMG VTRIMD VDD VSS

* gain stages; Xk is the cascode's inner node, VCAS the cascodes' gate
Ngain1 G1 D1 X1 VCAS VSS gain_stage1
Ngain2 G2 D2 X2 VCAS VSS gain_stage2
Ngain3 G3 D3 X3 VCAS VSS gain_stage3
Ngain4 G4 D4 X4 VCAS VSS gain_stage4
Ngain5 G5 D5 X5 VCAS VSS gain_stage5

* compensation stages, stage k senses Dk and injects at Gk
Ncomp2 D2 G2 VSS EN0 EN1 EN2 comp_stage
Ncomp3 D3 G3 VSS EN0 EN1 EN2 comp_stage
Ncomp4 D4 G4 VSS EN0 EN1 EN2 comp_stage
Ncomp5 D5 G5 VSS EN0 EN1 EN2 comp_stage

* bias
Nbias IREF VGT VCAS VTRIMG VTRIMD VSS bias_stage

* tap padding as drawn
XpadG1 G1 VSS cap_cmim w=3.0e-6 l=3.0e-6 m=1
XtapG1 G1 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG2 G2 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG3 G3 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG4 G4 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XtapG5 G5 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1

* wiring of the extracted core: each tap and inner node to the quiet nets,
* the gate-drain coupling, and the couplings to the inner node and VCAS
Cc VCAS VSS {wire_c}

Cg1 G1 VSS {wire_g1}
Cd1 D1 VSS {wire_d1}
Cx1 X1 VSS {wire_x1}
Cgd1 G1 D1 {wire_gd1}
Cgx1 G1 X1 {wire_gx1}
Cdx1 D1 X1 {wire_dx1}
Cgc1 G1 VCAS {wire_gc1}
Cdc1 D1 VCAS {wire_dc1}
Cxc1 X1 VCAS {wire_xc1}

Cg2 G2 VSS {wire_g2}
Cd2 D2 VSS {wire_d2}
Cx2 X2 VSS {wire_x2}
Cgd2 G2 D2 {wire_gd2}
Cgx2 G2 X2 {wire_gx2}
Cdx2 D2 X2 {wire_dx2}
Cgc2 G2 VCAS {wire_gc2}
Cdc2 D2 VCAS {wire_dc2}
Cxc2 X2 VCAS {wire_xc2}

Cg3 G3 VSS {wire_g3}
Cd3 D3 VSS {wire_d3}
Cx3 X3 VSS {wire_x3}
Cgd3 G3 D3 {wire_gd3}
Cgx3 G3 X3 {wire_gx3}
Cdx3 D3 X3 {wire_dx3}
Cgc3 G3 VCAS {wire_gc3}
Cdc3 D3 VCAS {wire_dc3}
Cxc3 X3 VCAS {wire_xc3}

Cg4 G4 VSS {wire_g4}
Cd4 D4 VSS {wire_d4}
Cx4 X4 VSS {wire_x4}
Cgd4 G4 D4 {wire_gd4}
Cgx4 G4 X4 {wire_gx4}
Cdx4 D4 X4 {wire_dx4}
Cgc4 G4 VCAS {wire_gc4}
Cdc4 D4 VCAS {wire_dc4}
Cxc4 X4 VCAS {wire_xc4}

Cg5 G5 VSS {wire_g5}
Cd5 D5 VSS {wire_d5}
Cx5 X5 VSS {wire_x5}
Cgd5 G5 D5 {wire_gd5}
Cgx5 G5 X5 {wire_gx5}
Cdx5 D5 X5 {wire_dx5}
Cgc5 G5 VCAS {wire_gc5}
Cdc5 D5 VCAS {wire_dc5}
Cxc5 X5 VCAS {wire_xc5}
.ends model_core
