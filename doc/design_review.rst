Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand (headroom, range, stability and budgets at
the worst corner) and reported only faults that they could show. A second
reading of the plan and the specification later added three cases (R11 to
R13). The table keeps each failing case, its severity, the fix and the test or
run that covers it. Where a run is named, its figures are in the README's
results and in ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With only an rppd from the compensation cell's source to ground, the
       cell keeps a conductance floor of about 0.6 mS above its coupling
       corners. At slow_hot and code 10 the four cells put 5 to 8 mS of
       negative conductance on the output near 2 GHz, so S22 reaches -7 to
       -9 dB, K falls below 1 at code 11 and the bandwidth gain disappears.
     - blocks bw_boost, s22, k_min
     - The source's DC path is Rs in series with a tail NMOS mirrored from the
       trim legs, so g'm Rdc is above 20 and the floor vanishes. Coupling
       corners at 2 to 5 GHz.
     - comp_cell bench (real part of Gm at 2 and 20 GHz for each code); rows
       s22, k_min, bw_boost
   * - R2
     - rsil terminations reach 67 ohm at slow_hot. The backward waves return in
       phase, S21 at 1 GHz rises about 2.3 dB and a dip near 10 GHz falls
       3.5 dB below it, so the bandwidth measured from 1 GHz collapses to
       about 9 GHz. At fast_cold (37 ohm) S21 at 1 GHz falls about 2.8 dB.
     - blocks bw at slow_hot
     - The terminations stay rsil as specified. The code 10 compensation must
       lift S21 near 10 GHz by 1 dB more than at 1 GHz at slow_hot, and the
       gain budget carries the fast_cold loss.
     - rows bw and s21_1g at slow_hot and fast_cold
   * - R3
     - One coil model cannot serve the output bias tee: 24 nH at 1.3 ohm/nH
       drops 0.58 V at 30 mA.
     - blocks every row
     - The bench's bias tee is its own element, 100 nH with 0.5 ohm, fed
       ahead of the bond wire, with a 10 nF DC block.
     - power bench (D1 voltage, supply power); row s22
   * - R4
     - An Mc sized at 15 S/A is too large for its pole and bridges 25 fF onto
       the gate taps, which then run 8 % slower than the drain line.
     - risks s21_1g, bw
     - Mc is sized for an fT of at least twice its pole, and the gate-tap
       budget holds the cell's bridging capacitance.
     - comp_cell bench (pole, INJ capacitance); sparam group-delay spread
   * - R5
     - Padding the drain line with a wide M2 puts the cascode's inner pole
       near 32 GHz.
     - risks bw, bw_stretch
     - M2 stays near M1's width and the drain taps are padded with cap_cmim.
     - gain_cell bench (gm at 20 GHz over 1 GHz, inner pole); row bw
   * - R6
     - The match budget did not add up (0.30, or -10.5 dB) and left out the
       compensation floor and the plate load of Cin.
     - risks s11, s22
     - Reflections are budgeted by phase, and Cin is a cap_rfcmim so that its
       plate load is simulated.
     - rows s11 and s22
   * - R7
     - Both terminations returned through damping resistors reach about
       72 ohm at slow_hot.
     - risks s11, s22, k_min
     - VGT gets an undamped cap_cmim. The drain termination returns to a
       local undamped cap_cmim beside the damped bulk decoupling.
     - rows s11 and s22; power bench (supply ripple after the ramp)
   * - R8
     - The compensation cell clips at a sense swing of Ic/|Gm(10 GHz)|, about
       0.115 V, an output near -8.8 dBm, before the output P1dB.
     - risks p1db
     - Ic/|Gm(10 GHz)| of 0.25 V or more at code 10.
     - comp_cell bench (ic_over_gm_10g_v); row p1db
   * - R9
     - Twenty separate P1dB levels at four corners would take CI past
       30 minutes.
     - risks CI time
     - One transient a corner, stepped 1 dB every 2 ns at zero crossings,
       16 steps at most, and no fault aimed at p1db.
     - the CI log's time per bench
   * - R10
     - 10 dB past P1dB at fast_cold, D5 peaks near 2.07 V, above the thin
       oxide's rating.
     - minor, no row
     - The datasheet will state a maximum input power from a transient at
       fast_cold.
     - not built yet (listed in signoff/pending)
   * - R11
     - K and abs(Delta) come from a small-signal analysis around the operating
       point, so an amplifier with a growing internal pole pair at code 11
       still shows K above 1. The eye and P1dB transients run code 10 only.
     - risks stability at every corner and code
     - A transient kick of the terminated amplifier at every code, whose
       ringing at the output and the middle taps must decay. Code 11 was
       already in the mismatch samples, since k_min takes every code.
     - kick bench, own row ring_decay at every corner
   * - R12
     - 100 uA at code 10 cannot give 0.8 mS of Re(Gm) at 20 GHz: with the pole
       at 25 GHz and both corners at 2 GHz, Re(Gm) is about
       0.28 gm Cs/(Cs + Cgs), so gm must exceed 2.8 mS.
     - blocks bw_boost
     - The trim unit is 125 uA (250 uA at code 10), with Rd cut to 794 ohm
       for headroom. The simulated figures are in ``doc/design_notes.rst``.
     - comp_cell bench, own rows comp_floor, comp_lift and comp_linearity
   * - R13
     - Gain flatness across trim codes is asked of the model but no figure
       reports it. The bandwidth from 1 GHz passes a 4 dB peak near 10 GHz.
     - risks the model's agreement
     - The sparam bench prints the S21 spread from 1 to 15 GHz for every code
       (flat_1_15g_db_cNN); the model bench will print the same.
     - sparam bench; the model is not built yet
