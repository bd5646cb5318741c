* term_end: line termination, rsil RT with the trim PMOS MT across it
* RT alone must not fall under the servo's target at fast_cold, where MT is
* nearly off: 47.9 ohm there, 64.7 at tt and 86.5 at slow_hot. MT's nwell
* sits on RET, so at the gate end it rides on VGT and its Vsg is VGT less
* VTRIMG.
.subckt term_end TERM RET GATE VSS wmt=60u ngmt=40
XRT TERM RET VSS rsil w=3e-6 l=26.6e-6 m=1 b=0
XMT TERM GATE RET RET sg13_lv_pmos w={wmt} l=0.13u ng={ngmt} m=1 rfmode=1
.ends term_end

* gate end, returned to VGT
* At slow_hot MT must reach 130 ohm with VTRIMG at 0.2 V and only VGT
* (0.87 V) above it; 60 um reaches 98 ohm at 0.1 V. About 45 fF at GT.
.subckt term_gate TERM RET GATE VSS
Xend TERM RET GATE VSS term_end wmt=60u ngmt=40
.ends term_gate

* drain end, returned to VDD
* Its MT has all of VDD for Vsg, so half the gate end's width reaches
* 130 ohm at slow_hot with VTRIMD at 0.14 V.
.subckt term_drain TERM RET GATE VSS
Xend TERM RET GATE VSS term_end wmt=30u ngmt=20
.ends term_drain
