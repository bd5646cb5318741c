* mderived_end: m-derived half-section at a line end, m = 0.6
* LINE is the last tap, TERM the termination (or port) side. The series arm
* holds the line's own half coil plus the half-section's m L/2. The shunt arm
* m C/2 with (1 - m^2) L / (2 m) keeps the image impedance at TERM near 50 ohm
* up to about 0.9 of the line cutoff.

.subckt mderived_end LINE TERM VSS lline=300p
* series (1 + m) L / 2
Xseries LINE TERM coil l={0.8 * lline}
* shunt coil (1 - m^2) L / (2 m)
Xshunt TERM arm coil l={0.5333 * lline}
* shunt cap m C / 2, 36 fF for 120 fF taps
XCshunt arm VSS cap_cmim w=4.9e-6 l=4.9e-6 m=1
.ends mderived_end

* held_end: series arm alone, at a line end held by the servo
* RT and MT put 30 to 60 fF on TERM, more than the 36 fF shunt arm above, so
* that capacitance takes the shunt arm's place. Each end's series arm was
* swept with MT on (slow_hot) and nearly off (fast_cold); see the design notes.
.subckt held_end LINE TERM VSS lline=300p kser=0.8
Xseries LINE TERM coil l={kser * lline}
.ends held_end
