* coil: lumped line or termination coil, Q = 10 at 20 GHz
* The kit has no inductor model, so a line section is this lumped model
* outside the drawn core. The DC resistance is 1.3 ohm/nH in series, and
* the parallel resistor sets the loss that remains for Q = 10 at 20 GHz.
.subckt coil A B l=350p
.param rdc = {1.3e9 * l}
.param xl20 = {2 * 3.14159265 * 20e9 * l}
.param rshunt = {xl20 / (0.1 - rdc / xl20)}
Lcoil A mid {l}
Rdc mid B {rdc}
Rshunt A B {rshunt}
.ends coil
