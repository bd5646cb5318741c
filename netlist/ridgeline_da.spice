* ridgeline_da: 50 ohm distributed amplifier with synthetic-impedance loss
* compensation
.include coil.spice
.include mderived_end.spice
.include da_core.spice
.include term_end.spice
.include ../build/decoder/trim_decoder.spice

.subckt ridgeline_da IN OUT IREF TRIM0 TRIM1 VDD VSS

* input DC block, 22 pF in three cap_rfcmim so that the plate load is simulated
* A fourth plate cost 1.2 dB of S11 at 10 GHz at fast_cold through its
* substrate load, more than its 0.5 GHz reactance saves.
XCin1 IN GIN VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6
XCin2 IN GIN VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6
XCin3 IN GIN VSS cap_rfcmim w=70e-6 l=70e-6 wfeed=5e-6

* gate line, 320 pH sections
* With M1 and M2 as seven devices each, 320 and 345 pH gave 0.66 GHz more
* at slow_hot than 300 and 330 pH, for 0.08 of K at fast_cold (sparam
* bench, joined extraction).
XendGin G1 GIN VSS mderived_end lline=320p
XLg12 G1 G2 coil l=320p
XLg23 G2 G3 coil l=320p
XLg34 G3 G4 coil l=320p
XLg45 G4 G5 coil l=320p
XendGout G5 GT VSS held_end lline=320p kser=0.8
Xtermg GT VGT VTRIMG VSS term_gate

* VGT decoupling, undamped so that the termination stays 50 ohm
* 58 pF keeps its reactance in series with the gate termination under
* 6 ohm at 0.5 GHz, for S11 at the low end of the band.
XCvgt1 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt2 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt3 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt4 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt5 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt6 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt7 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1
XCvgt8 VGT VSS cap_cmim w=70e-6 l=70e-6 m=1

* drain line, 345 pH sections
XendDin D1 DT VSS held_end lline=345p kser=0.9
XLd12 D1 D2 coil l=345p
XLd23 D2 D3 coil l=345p
XLd34 D3 D4 coil l=345p
XLd45 D4 D5 coil l=345p
XendDout D5 OUT VSS mderived_end lline=345p
Xtermd DT VDD VTRIMD VSS term_drain

* local undamped decoupling at the drain termination
XCdt1 VDD VSS cap_cmim w=70e-6 l=70e-6 m=1
XCdt2 VDD VSS cap_cmim w=70e-6 l=70e-6 m=1
XCdt3 VDD VSS cap_cmim w=70e-6 l=70e-6 m=1
XCdt4 VDD VSS cap_cmim w=70e-6 l=70e-6 m=1

* damped bulk decoupling against the bond wire
* The 29 pF of undamped decoupling rings with the 1 nH bond wire near
* 0.9 GHz at about 5.8 ohm, so the bulk bank is twice that size behind
* 5 ohm of rsil.
XCbulk1 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk2 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk3 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk4 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk5 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk6 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk7 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XCbulk8 VDD bulk cap_cmim w=70e-6 l=70e-6 m=1
XRbulk bulk VSS VSS rsil w=10e-6 l=5.8e-6 m=1 b=0

Xcore G1 G2 G3 G4 G5 D1 D2 D3 D4 D5 IREF EN0 EN1 EN2 OFF VGT VTRIMG VTRIMD VDD VSS da_core

* trim decode; an open TRIM1 reads 1 and an open TRIM0 reads 0, so code 10
Xdecode TRIM0 TRIM1 EN0 EN1 EN2 OFF VDD VSS trim_decoder
XRpullup VDD TRIM1 VSS rhigh w=0.5e-6 l=35e-6 m=1 b=0
XRpulldown TRIM0 VSS VSS rhigh w=0.5e-6 l=35e-6 m=1 b=0
.ends ridgeline_da
