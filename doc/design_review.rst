Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand (headroom, range, stability and budgets at
the worst corner) and reported only faults that they could show. A second
reading of the plan and the specification later added three cases (R11 to
R13). A review of the first circuit at every corner, by simulation, added R14
to R22. The bias and compensation were then changed, and the new plan was
reviewed against the specification alone, with the cells rebuilt from the
plan's sizes in ngspice, which added R23 to R27. A review of the drawn and
extracted core, with single runs on copies of its decks, added R28 to R32,
a review of the termination servo's plan against the specification
added R33 to R37, and a review of the landed servo design with runs of its
extraction, and of the plan revision on gate resistance, added R38 to R43.
The table keeps each
failing case, its severity, the fix and the test or run that covers it.
Where a run is named, its figures are in the README's results and in
``doc/design_notes.rst``.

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
     - M2 stayed near M1's width at first. For headroom (R14) it is now
       168 um and fills the drain taps with no pad, and the inner pole is at
       46 GHz, not 32 GHz, because M2's fingers are 6 um.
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
     - The datasheet states a maximum input power of +6 dBm from a stepped
       10 GHz transient at fast_cold on the extracted core, where every
       terminal pair of the last gain cell stays within 1.5 V.
     - overdrive bench of ``signoff/datasheet/ridgeline.toml`` (``make
       datasheet-runs``), in ``doc/datasheet.rst``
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
       (flat_1_15g_db_cNN), and the model bench prints it for the model and
       the extracted transistors side by side.
     - sparam bench, model bench (spread_model_cNN_db and
       spread_transistor_cNN_db)
   * - R14
     - At 1.08 V the slow corners put M1, the VGT replica's PMOS and the
       compensation tail in triode. At slow_cold, code 11, M1 had 0.261 V of
       Vds against 0.298 V of vdss, and the gain cells ran 5.44 mA instead of
       6.35 mA. The bias_gen bench hid it by holding the tail drains at
       0.45 V.
     - blocks s21_1g, bw_boost at slow_cold
     - M2 at 168 um, replica current 7 % lower, MPR and MPGT nine times
       wider, Mc 14 um, Mt 32 um, Rs 33 ohm, trim diode and legs twice as
       wide. The bias_gen bench now loads the generator with real cells.
     - op bench, own row sat_margin at every corner. The first fixes gave
       100, 64 and 57 mV at tt, slow_cold and slow_hot. The retune for the
       extracted bandwidth gain (R16) put Mt back into triode at code 11 at
       the slow corners (-11.8 and -55.5 mV), which stands in signoff/pending
       with fast_cold (R26).
   * - R15
     - The rsil ends span 37 to 67 ohm. At slow_hot the 1 GHz reference rises
       by the low-frequency divider (about 2.4 dB), and the bandwidth was
       9.3 GHz.
     - blocks bw at slow_hot
     - Not closed. Three attempts and the analysis are in
       ``doc/design_notes.rst``. A lower rsil nominal closes slow_hot only by
       failing S11 and K at fast_cold. The row stays in signoff/pending with
       its best figure.
     - rows bw, s11 and k_min at every corner
   * - R16
     - The trim currents follow IREF, so the compensation was too strong at
       fast_cold (S11 -7.9 dB, K 1.15 at code 11) and too weak at slow_cold
       (bandwidth gain 12.0 %).
     - blocked s11 at fast_cold, bw_boost at slow_cold
     - The compensation pole moved from 7 to 17 GHz (Cs 3 um, Mc 10 um), the
       trim unit rose to 306 uA with the third leg halved, Rd fell to
       600 ohm, the input DC block went to 22 pF and the VGT decoupling to
       58 pF. On the extracted core S11 at fast_cold is -11.1 dB and the
       bandwidth gain at slow_cold 16.6 %.
     - rows s11, k_min and bw_boost at every corner; the crossings
   * - R17
     - At the fast, hot, 1.08 V crossing the bandwidth was 15.0 GHz, and
       20 mismatch samples gave 14.8 to 15.4 GHz.
     - risks bw
     - The crossings are run by ``make crossings`` into ``doc/crossings.rst``
       on the final circuit, and the bandwidth has its own mismatch row.
     - ``make crossings``; own row bw_mismatch
   * - R18
     - The P1dB reference was the first step at -15 dBm, already 0.18 dB
       compressed at slow_cold, so the printed P1dB was the 1.18 dB point.
     - risks p1db
     - The sweep opens at -30 and -25 dBm and the reference is the lowest
       step. The post fails if that step is within 15 dB of compression.
     - tcltest cases p1db-tanh and p1db-tanh-close-reference; row p1db
   * - R19
     - Start-up was shown on a 5 pF load while VGT carries 29 pF in the
       amplifier, with a time constant near 0.67 us.
     - risks start-up
     - A start-up bench on the whole amplifier, with IREF arriving 1 us after
       the supply.
     - startup bench, own row startup (12 us at most)
   * - R20
     - comp_floor judged a signed figure, and at slow_cold Re Gm at 2 GHz was
       -0.127 mS, which a row with only a maximum does not credit.
     - minor, voids a row
     - The bench prints max(Re Gm, 0) under the row's figure and the signed
       value beside it.
     - comp_cell bench, own row comp_floor
   * - R21
     - A bond-wire bump at 0.7 GHz lifts the 1 GHz reference at slow_cold.
     - minor
     - Carried in the budget. The figures (0.18 dB at 1 GHz, 0.64 GHz of
       bandwidth, 1 % of bandwidth gain) are in ``doc/design_notes.rst``.
     - sparam bench, run once with the bond wire shorted
   * - R22
     - The leaf schematics had no wires and no symbols, and several notes
       disagreed with their devices.
     - minor, style
     - The leaves are drawn with wires and have symbols, and every note
       states the present reason for the present size.
     - reading the schematics in xschem
   * - R23
     - The trim scales the current but not the in-band Gm. At tt, Re Gm at
       10 GHz is 0.37, 0.30 and 0.25 mS at codes 01, 10 and 11, and at
       20 GHz 0.83, 0.95 and 0.96 mS. Below the pole Gm tends to s Cs, and
       more current moves the pole instead.
     - risks bw_boost, limits the trim
     - The third trim leg is now half a unit, since a full leg added no Gm and
       only took Mt's Vds. The codes still select four currents, and the
       extracted bandwidth rises with the code (17.0, 19.8, 20.7 and
       20.8 GHz at tt). Slices of Mc and Cs switched with their own tail legs
       would scale Gm at a fixed pole, and are left for a later revision.
     - sparam bench (every code's figures)
   * - R24
     - Stability was thought shown at code 10 only, with code 11 at
       fast_cold the riskiest case, and Mc's gate presents about -860 ohm in
       series to the drain taps at 20 GHz.
     - risks the invariant
     - Already covered: k_min and delta_max take all four codes at every
       corner and in the 20 mismatch samples, and the kick bench excites every
       code.
     - rows k_min, delta_max, their mismatch rows, ring_decay
   * - R25
     - The unit tail current moves with the corner (150 uA at slow_cold,
       194 uA at fast_cold, in the rebuild of the plan's 175 uA unit)
       because Mt's Vds follows the supply and MBN's does not.
     - minor
     - Not changed. It barely moves the in-band Gm today (R23).
     - comp_cell and bias_gen benches at the corners
   * - R26
     - The replica cascode MR2 leaves saturation at fast_cold (Vds 0.168 V
       against vdss 0.235 V). The replica ratio I(M1)/(28 I(MR1)) stays
       within 1.004 to 1.013 at every corner, so the bias is unharmed.
     - minor, fails the own row sat_margin
     - Not closed after three attempts (``doc/design_notes.rst``). MR2 stays
       in the op bench, and the row stands in signoff/pending.
     - op bench, own row sat_margin
   * - R27
     - Tap 1 has no compensation cell. Its gate tap is padded, but its drain
       tap misses the sense load of about 13 fF, and M2's drain alone is
       about 99 fF against the 120 fF tap.
     - minor, risks s22
     - The extraction puts about 40 fF of wiring on each drain tap (28 fF of
       it to S2), so the drain taps are near 150 fF, heavier than the gate
       line, and the drain line sections went to 330 pH. Tap 1's missing
       sense load is not padded.
     - rows s22 and bw on the extracted core
   * - R28
     - The signal transistors ran the kit's plain model (rfmode=0), with no
       gate resistance, NQS or substrate resistance. With rfmode=1 on the
       core, fast_cold gave S11 -9.85 dB, and M2's 6 um fingers were
       contacted on one side while the model assumes both.
     - breaks s11
     - rfmode=1 on M1, M2 and Mc in the schematics, which signoff carries to
       every extracted finger on their gate nets (grep of the extracted
       netlist: 321 lines). The gates of M1, M2 and Mc are contacted at both
       ends. Every row re-closed with the RF model.
     - rows s11, s22, k_min and bw at every corner on the extraction
   * - R29
     - The bandwidth gain is taken against code 00, whose cells still load
       every tap through Cc1 and Cc2, so it credits the cells with their own
       loss (at tt, 19.03 GHz without cells against 17.02 GHz at code 00).
     - hides the technique's real gain
     - The specification's row stays against code 00. The README and the
       datasheet say what code 00 is. A reference bench without cells is not
       built yet and stands in ``signoff/pending``.
     - README and datasheet text; the pending entry
   * - R30
     - The power bench averaged at 3.5 to 4 us, before the bias settled, and
       read about 3.4 mW low.
     - minor, power
     - IREF arrives 1 us after the supply ramp, the bench averages from 12
       to 14 us after IREF and prints no power when the current drifts
       0.5 % or more between the window's halves.
     - row power
   * - R31
     - The comp_cell bench biased its cell from ideal sources with INJ at
       0.6 V, and startup_block ramped IREF with VDD behind an ideal 1.5 ohm
       feed. MR1, which sets 30 mA at 28:1, was one finger with no dummies
       far from its mirror.
     - hides headroom and start-up faults
     - The comp_cell bench takes VBN and VBC from bias_gen with the
       amplifier's loads. startup_block has IREF 1 us after the supply and
       the bond wire and bias tee as its drain feed. MR1 is two 2 um fingers
       with a dummy on each side, beside gain cell 1.
     - rows comp_floor, comp_lift, comp_linearity, startup_block
   * - R32
     - The rsil ends reach 67 ohm at slow_hot and 37 ohm at fast_cold, and
       their 3100 ppm/K alone takes the hot end 1.38 times the cold one
       against the 1.23 that the bandwidth and S11 allow. The extracted
       bandwidth at slow_hot was 8.31 GHz.
     - blocks bw at slow_hot
     - Each end is RT with a trim PMOS MT across it, held by the servo at a
       multiple of short rppd units (46.9 to 53.2 ohm over the corners).
     - rows bw, bw_range, term_gate, term_drain
   * - R33
     - A gate-channel leg returning 10 uA through VGT (about 12 kohm) moves
       it 0.12 V and cuts M1's gm about 30 %.
     - breaks s21_1g
     - VGT drives one MOS gate of the servo. The gate channel's bridge is fed
       from VDD and its current set by a sink that a VGT buffer drives.
     - own row servo_vgt (term_servo bench); row s21_1g at slow_cold
   * - R34
     - At slow_hot the gate end's MT must reach about 130 ohm with only VGT
       of Vsg, which a five-transistor OTA (0.43 V floor) or a folded cascode
       (0.25 V) cannot give.
     - breaks bw at slow_hot
     - Each OTA ends in a PMOS common-source stage with an rhigh load, which
       swings from 0 V to VDD less 20 mV. The drain channel's input pair runs
       on rppd loads, so its inputs can sit near VDD.
     - rows term_gate, term_drain; make crossings
   * - R35
     - MT adds 30 to 60 fF at each end, more than the m-derived shunt arm
       could absorb.
     - cuts the S11 margin
     - Each held end is a series arm alone, with the end's capacitance as
       its shunt half (``doc/design_notes.rst``).
     - rows s11, s22 at slow_hot and fast_cold, and their range rows
   * - R36
     - The budget left no room for the servo's own error, and the mismatch
       runs were at tt only.
     - takes the bandwidth margin at slow_hot
     - The target sits at 52.1 ohm at slow_hot, 2.9 ohm inside the limit.
       The error budget of 1.5 % at 3 sigma is missed (3.5 % and 4.4 % in a
       hand run) and stands in ``signoff/pending``.
     - rows term_gate_mismatch, term_drain_mismatch (20 samples at slow_hot)
   * - R37
     - A smaller code 11 alone cannot clear the saturation-margin row, and
       MR2 stays at -66 mV at fast_cold whatever the servo does.
     - fails the own row sat_margin
     - The trim unit came down at every code (four MNT fingers). The tails
       keep 56.7 mV or more. MR2 needs a bias of its own and stands in
       ``signoff/pending``.
     - op bench, own row sat_margin
   * - R38
     - signoff's extraction writes each of M1's 28 fingers as its own
       instance, so M1's RG came to 3.4 ohm where the kit, which takes RGO
       once a drawn device, gives 42 ohm. With each drawn device one
       instance code 10 gave 14.27, 13.21, 13.02 and 15.25 GHz at the four
       corners.
     - breaks bw at every corner
     - The project's extraction (``make joined``) joins each drawn device's
       fingers from the GDS's device table, and both configurations sign
       off on it. M1 and M2 are drawn as seven devices of four fingers, the
       gate taps padded and the lines re-tuned (``doc/design_notes.rst``).
     - rows bw, bw_range, bw_boost on the joined netlist; tests/join.test
   * - R39
     - A failed operating point let wrs2p write the previous code's data
       under the next code's name, and the post judged it.
     - a figure that cannot fail
     - ``setplot new`` before every ac and sp, every post checks the run's
       log for a failed analysis or the transient fallback and rejects two
       codes' identical files. The fixture's sources carry dc values, so
       source stepping works, and gmin stepping is left out.
     - tests/runlog.test; the run logs of every CI run
   * - R40
     - M1 split into seven devices on the landed lines gave 16.41 GHz at
       slow_hot, 15.1 % of bandwidth gain at tt and K 1.18 at fast_cold,
       code 11, because the split also took 23 fF off each gate tap.
     - misses the margins of bw_boost and k_min
     - M2 split as well, a 3.6 um pad on every gate tap, and the sections
       at 320 and 345 pH. The joined netlist then gives 17.80 GHz or more,
       20.2 % and 20.7 % at tt and slow_cold, and K 1.40 or more.
     - rows bw, bw_boost, k_min with their range rows; make crossings
   * - R41
     - RGO is a fitted constant and the design draws plain PCells, so the
       real gate loss can be lower than the kit's count, and a compensation
       tuned at that count could over-compensate.
     - stability
     - ``signoff/bound.toml`` judges the same devices with every finger its
       own instance (the low-loss bound) at every corner and code.
     - rows k_bound, delta_bound, ring_decay_bound
   * - R42
     - LVS merges parallel devices and compares total widths, so a wrong
       count of drawn devices or fingers passes it, and the joiner would
       trust it.
     - a silent bandwidth error
     - ``layout/devices.py`` reads each drawn device from the GDS with its
       gate boxes on every build, and the joiner claims every finger by its
       position. It fails on an unclaimed finger, a count that differs from
       the drawn ng, mixed w, l, flags or nets, and on a missing or garbled
       input. Every join checks that the bound holds signoff's fingers
       exactly. The model bench builds its block cells from the joined
       netlist.
     - tests/join.test; make joined in CI
   * - R43
     - On the joined netlists at fast_cold, codes 01 and 10, every stepping
       failed and two codes' files came out byte-identical.
     - a figure that cannot fail
     - As R39. Source stepping converged in all 256 operating points of a
       hand sweep (corners, range points, crossings, 40 samples), with
       VTRIMG, VTRIMD and VGT at the gmin-stepped values.
     - the run logs of every CI run; the op and termination benches
   * - R44
     - The datasheet read as a 1 nH VSS bond, unstable in hand-run
       S-parameters on the extraction; no document named the ports' ground.
     - stability
     - VSS named the ports' ground, no inductance to it; VDD alone bonded.
     - no test or run
