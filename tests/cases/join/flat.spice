* join test cell, as Magic names it, written by generate.sh from netlist.spice
X0 a_10_10# label1x label0x label0x sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0 rfmode=1
X1 label0x label1x a_10_10# label0x sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0 rfmode=1
X2 a_10_10# label1x label0x label0x sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0 rfmode=1
X3 label0x label1x a_10_10# label0x sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0 rfmode=1
X4 a_20_20# a_30_30# label0x label0x sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X5 label0x a_30_30# a_20_20# label0x sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X6 a_20_20# a_30_30# label0x label0x sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X7 label0x a_30_30# a_20_20# label0x sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X8 label0x a_30_30# a_20_20# label0x sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X9 a_20_20# a_30_30# label0x label0x sg13_lv_nmos ad=0.5p pd=4.5u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X10 a_10_10# label0x label0x label0x sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X11 label0x label0x label0x label0x sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X12 label0x label0x label0x label0x sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X13 a_30_30# a_30_30# label2x label2x sg13_lv_pmos ad=0.2p pd=2.4u as=0.3p ps=3.4u w=2u l=0.5u pre_layout=0 rfmode=1
X14 label2x a_30_30# a_30_30# label2x sg13_lv_pmos ad=0.3p pd=3.4u as=0.2p ps=2.4u w=2u l=0.5u pre_layout=0 rfmode=1
X15 a_40_40# a_50_50# label0x label0x sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X16 label0x a_50_50# a_40_40# label0x sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X17 a_40_40# a_50_50# label0x label0x sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X18 label0x a_50_50# a_40_40# label0x sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X19 a_40_40# a_50_50# label0x label0x sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X20 a_10_10# label2x label0x rppd l=2u w=0.5u
X21 a_10_10# label0x cap_cmim l=5u w=5u
