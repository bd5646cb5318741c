* join test cell, extracted by Magic
.subckt cell out in bias tail VDD VSS
X0 out in VSS VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0 rfmode=1
X1 VSS in out VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0 rfmode=1
X2 out in VSS VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0 rfmode=1
X3 VSS in out VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0 rfmode=1
X4 tail bias VSS VSS sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X5 VSS bias tail VSS sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X6 tail bias VSS VSS sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X7 VSS bias tail VSS sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X8 VSS bias tail VSS sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X9 tail bias VSS VSS sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X10 out VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X11 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X12 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X13 bias bias VDD VDD sg13_lv_pmos ad=0.2p pd=2.4u as=0.3p ps=3.4u w=2u l=0.5u pre_layout=0 rfmode=1
X14 VDD bias bias VDD sg13_lv_pmos ad=0.3p pd=3.4u as=0.2p ps=2.4u w=2u l=0.5u pre_layout=0 rfmode=1
X15 x g2 VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X16 VSS g2 x VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X17 x g2 VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X18 VSS g2 x VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X19 x g2 VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X20 out VDD VSS rppd l=2u w=0.5u
X21 out VSS cap_cmim l=5u w=5u
Cw0 out VSS 1e-15
.ends
