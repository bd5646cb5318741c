Design notes
============

Each note is a design failure met while building the circuit, with its cause
and the fix. Figures name the run that made them. They are schematic
simulations unless a note says extracted. "The op bench" is ``signoff sim
signoff/ridgeline.toml op --corner C``, and likewise for the other benches.

Gain cell
---------

VCAS at 0.9 V put M1 in triode
  With VCAS at 0.9 V at tt, M1 had 0.16 V of Vds and gave 9.4 mS at 3.9 mA
  (gain_cell bench). At 5 to 8 mA the cascode's thin-oxide NMOS needs about
  0.8 V of Vgs, not the 0.6 V the budget assumed. VCAS now follows VDD, and M2
  is 1.5 times M1's width in 3 um fingers, which leaves M1 0.41 V at tt.

The gm budget does not fit the gate tap
  The budget asked for 30 to 40 mS in about 70 fF of gate. A 40 um M1 gives
  21 mS at 70 fF (0.52 mS/um against 1.75 fF/um with its Miller share). We
  widened M1 to 56 um, which gives 28 mS at 6.3 mA and 97 fF, and the line
  taps were taken to 120 fF (300 pH sections, 53 GHz cutoff) to hold it
  (gain_cell bench at tt, VGT 0.85 V).

Equal M1 and M2 widths starve M1
  With M2 equal to M1 and VCAS at VDD, M1 had 0.31 V and 18 mS, because body
  effect and current density raise M2's Vgs (gain_cell bench at tt). M2 at
  1.5 times M1 fixed it.

Compensation cell
-----------------

A 50 uA trim unit fails linearity
  Ic/abs(Gm(10 GHz)) of 0.25 V or more and a real Gm of 0.8 mS or more at
  20 GHz need about 0.2 mA at code 10 for any single-pole cell. With the
  plan's 50 uA unit the comp_cell bench gave 0.19 V and 0.71 mS at tt. The
  unit is now 125 uA (240 uA at code 10), and Rd was cut to 794 ohm so that
  Ic Rd stays under 0.3 V at code 11.

The planned 25 to 35 GHz pole cannot be built
  A 5 um cap_cmim (37.5 fF) with a gm near 2 mS puts the pole near 7 GHz. A
  low pole gives more real Gm at 20 GHz for each unit of abs(Gm(10 GHz)), so
  we kept it and judge the cell by its Gm figures directly (comp_cell bench).

VBC at 0.80 V starves the tail
  Mc needs 0.70 to 0.77 V of Vgs at 30 uA/um with 0.3 V of body bias, so Mt
  lost its Vds and the cell ran 21 % short at code 11 with VBC at 0.85 V
  (comp_cell bench at tt). VBC is now VDD. At slow_cold anything under
  1.05 V fails.

Body effect looks like a Gm floor
  The ratio of v(gs) to v(g) stays at 0.18 at low frequency because of gmb,
  not because the DC path is low. Mt's output conductance gives g'm Rdc of
  about 26. The floor is judged from Gm itself.

Bias generator
--------------

Trim legs 8 % hot
  The always-on dummy switch above the trim diode was the size of one leg
  switch but carried two legs' current, so its larger drop starved the diode
  (bias_gen bench at tt). The dummy is now twice as wide.

Tails 8 % low at code 11 with a plain diode
  The Mt diode sat at a Vds of 0.76 V while each tail sat near 0.3 V, close to
  triode. An NMOS cascode above the diode, gated from an internal 0.8 V line,
  held its drain near 0.3 V (bias_gen bench at tt, first cut).

The cascode over the VBN diode left saturation
  At code 01 the cascode had 26 mV less than its vdss at tt and 32 mV less at
  fast_cold (op bench), because VBN falls with the trim current while its
  gate line stayed put. With Mt at 32 um and MBN at 8 um the tails now keep
  0.43 V or more at tt, so MBN is a plain diode again and the cascode and its
  line are gone. The tails run 194, 362 and 524 uA at codes 01 to 11 against
  175, 350 and 525 uA meant (bias_gen bench at tt), since at code 01 Mt's Vds
  exceeds the diode's by 0.15 V.

NMOS leg switches would fail at slow_cold
  With their source near VBN (about 0.7 V), an EN of 1.08 V leaves about 0.4 V
  of Vgs, under Vth at ss and -20 C. This was found by hand, not simulated.
  The legs are switched by PMOS at the rail, driven by local inverters.

A VCAS replica below VDD starved M1
  A replica that set VCAS one Vgs above a target source voltage came out at
  1.09 V at tt and left M1 0.32 V (bias_gen cut loaded by the gain cell, at
  tt). VCAS is now VDD through a 2 kohm rppd into
  the gain cells' decoupling, and VBC the same.

The VGT replica was one finger at the far end of the generator
  MR1 sets every M1 through VGT at 28:1, yet it was a single 2 um finger with
  no dummies, drawn in the generator's row of small devices about 110 um from
  gain cell 1. A lone finger of 2 um by 0.13 um has the largest Vt spread of
  any bias device, and its diffusion edges and neighbours were unlike those of
  M1's inner fingers. MR1 is now two 2 um fingers with a dummy finger on each
  side, under MR2 as two 6 um fingers with their own dummies, in a cell of its
  own beside gain cell 1. MPGT doubled to 864 um, so the replica runs 418 uA
  at the current density it had (MR1 209 uA a finger against M1's 210 uA at
  tt, op bench on the schematic). The gain cells keep 5.89 mA at tt,
  5.25 mA at slow_cold, 5.46 mA at slow_hot and 6.36 mA at fast_cold, as
  before (gain_cell bench), and in the whole amplifier VGT and M1's current
  move by less than 0.1 mV and 0.1 uA at every corner (op bench on the
  schematic, before and after). MR2 keeps its gate on VCAS and still misses
  its margin by 66 mV at fast_cold. The generator draws 0.67 mA instead of
  0.47 mA at tt, and da_core grew from 52,915 to 57,103 um2.

Whole amplifier
---------------

Junction areas
  The xschem symbols of the kit's MOS give no as, ad, ps or pd, and the kit
  model computes them when as is 0. An operating point of the gain cell shows
  as = 11.2 um2 and ps = 71 um for M1 (56 um in 28 fingers), so the areas are
  simulated.

Corners
-------

Headroom at 1.08 V
  The op bench prints the least Vds less vdss over every MOS that carries
  signal or bias current. On the first cut it gave -80 mV at slow_cold and
  -135 mV at slow_hot (the compensation tails at code 11), with M1, its
  replica MR1 and the replica's PMOS MPGT all in triode at both slow corners.
  MPGT's triode cut the gain cells to 5.44 mA at slow_cold. The fixes were M2
  at three times M1 (168 um, its lower Vgs gives M1 its Vds), the replica
  current 7 % lower, MPR and MPGT nine times wider, the trim diode and legs
  twice as wide, Mc at 14 um and Mt at 32 um, and Rs at 6 um wide. On the
  schematic the op bench then gave 100 mV at tt, 64 mV at slow_cold and 57 mV
  at slow_hot. The extraction later asked for more compensation current in a
  narrower Mc (the bandwidth gain note under Drawn core), and Mt at code 11
  went back into triode at the slow corners: the built circuit gives 95.9 mV
  at tt (Mc at code 11), -11.8 mV at slow_cold and -55.5 mV at slow_hot (both
  Mt at code 11). At code 10 Mt keeps 39 mV at slow_cold and none at slow_hot.
  M1, MR1 and MPGT keep 57 mV or more everywhere. Three attempts on the tails
  are recorded, all extracted: Mt widened from 32 to 48 um (-47 mV at
  slow_hot, but S11 fell to -10.2 dB at fast_cold and the bandwidth gain to
  15.0 %), Mc kept at 14 um with a 233 uA unit (13.7 % of bandwidth gain at
  slow_cold, short of its row), and the third trim leg halved so that code 11
  runs 2.5 units (the built circuit). The bandwidth gain is a row of the
  specification and the margin an own row, so the margin gave way, and the
  row sat_margin stays in signoff/pending.

The replica cascode leaves saturation at 1.32 V
  MR2 copies M2 with its gate on VCAS, which is VDD, and its drain on MR1's
  gate. It is saturated only while Vgs(MR1) + Vgs(MR2) - VDD exceeds its
  vdss, which fails at fast_cold (op bench: -66 mV, and -18 mV on the first
  cut). M1 itself keeps 0.33 V of margin there, and MR1's Vds falls only
  from 0.50 to 0.40 V, so the gain-cell current moves little. Three attempts
  are recorded.

  1. MR2 width alone. MR1's margin at the slow corners and MR2's at fast_cold
     trade one for one (MR2 at 5 um: +33 mV and -46 mV), so both cannot clear
     50 mV.
  2. A clamp on MR2's gate (a 40 kohm rppd from VDD and two diode NMOS of
     1 um by 0.5 um). MR2 reached +148 mV at fast_cold, but the clamp also
     conducts at 1.08 V when Vth is low, and MR1 fell to +7 mV at slow_cold and
     -12 mV at slow_hot.
  3. M2 at 168 um and a 7 % lower replica current. The slow corners reached
     64 and 57 mV, and MR2 at fast_cold went to -66 mV, its best figure with
     the slow corners held.

  A replica that follows VCAS = VDD cannot hold both ends of the supply range.
  The row sat_margin stays in signoff/pending with -66 mV at fast_cold.

The bandwidth at slow_hot
  The rsil ends reach 67 ohm at slow_hot, so the backward waves return in
  phase and S21 falls from 10.8 dB at 1 GHz to 8.4 dB at 5 GHz even at code
  00 (sparam bench). The compensation lifts S21 above 10 GHz and cannot lift
  that low-frequency droop, so code 11 gives 8.9 GHz against 9.0 GHz at code
  10. Three attempts are recorded.

  1. Headroom first (the note above): 9.75 GHz at slow_hot, the tails then
     holding their current.
  2. The rsil nominal lowered to 45 and 40 ohm with the compensation pole at
     7 GHz: 14.0 and 17.4 GHz at slow_hot, but the ends fall to 33 and
     30 ohm at fast_cold, where S11 reached -7.0 and -6.3 dB and K fell to
     0.91 and 0.73 at code 11.
  3. The rsil at 42.5 ohm with the pole at 14 GHz and twice the VGT and drain
     decoupling: 16.5 GHz at slow_hot, but S11 -8.5 dB at fast_cold and a
     bandwidth gain of 13.6 % at tt and 10.6 % at slow_cold.

  With the final compensation (before the input changes of the next note) the
  rsil at 46 and 43 ohm gives 11.6 and 14.7 GHz at slow_hot against S11 of
  -9.4 and -8.8 dB at fast_cold. The rsil spread over
  process and temperature is 1.83 to 1 (7 ohm/sq within 14 %, 3100 ppm/K), and
  S11 at fast_cold and the bandwidth at slow_hot need the ends within about
  1.5 to 1. The 50 ohm nominal keeps every other row. The built circuit gives
  8.31 GHz at slow_hot on the extraction (13.1 GHz on the schematic without
  wire loads), and the row bw stays in signoff/pending with that figure.

Compensation too strong at 10 GHz
  With the pole at 7 GHz the cells gave most of their negative conductance
  between 7 and 10 GHz, where S11 is judged (-7.7 dB at fast_cold), and too
  little at 15 to 20 GHz, where the bandwidth is set (12.0 % of bandwidth
  gain at slow_cold). Cs went from 5 um to 3 um, so the pole sits at 14 GHz,
  and the trim unit rose from 125 to 175 uA to keep 0.9 mS of real Gm at
  20 GHz (comp_cell bench at tt). The input DC block went from four plates to
  three, because a fourth cost 1.2 dB of S11 at 10 GHz at fast_cold through its
  substrate load, and the VGT decoupling doubled to 58 pF for S11 at 0.5 GHz.
  S11 at fast_cold became -11.3 dB and the bandwidth gain at slow_cold
  15.4 % (schematic, with the estimated wire loads that da_core then had).
  The extraction moved both, and the note on the bandwidth gain under Drawn
  core gives the built figures.

The bond-wire bump
  At slow_cold S21 peaks at 10.05 dB near 0.6 GHz, against 9.66 dB at 1 GHz,
  from the 1 nH bond wire and the on-chip decoupling. With the bond wire
  shorted as a trial, S21 at 1 GHz falls 0.18 dB and the bandwidth grows
  0.64 GHz, but the bandwidth gain falls from 15.4 to 14.4 %, since code 00
  gains more. The bump is carried in the budget and not damped.

The P1dB reference was compressed
  The first step at -15 dBm was already 0.18 dB down at slow_cold, so the 1 dB
  point read about 0.6 dB high. The sweep now opens with -30 and -25 dBm
  steps, and the reference is the lowest step. The post fails if that step
  lies less than 15 dB below the input 1 dB point, or if the two low steps
  differ by more than 0.2 dB.

Block benches that held their nodes
  The gain_cell bench held VGT at 0.85 V and read 6.63 mA, against 5.89 mA in
  the amplifier. It now takes VGT from the bias generator with the amplifier's
  decoupling. The bias_gen bench held the tail drains at 0.45 V, where the
  amplifier's tails sat at 0.35 V (tt) and 0.21 V (slow_cold), and it now
  loads the generator with four real compensation cells and five gain cells.

The power bench averaged before the bias settled
  The power bench took the supply current from 3.5 to 4 us, where VGT was
  0.8071 V against 0.8264 V settled and the gain-cell current was still
  rising (it settles near 5.9 us, bias_gen bench at tt). It read 36.43 mW at
  tt. The average now runs from 12 to 14 us, past the start-up limit, and
  the bench prints no supply_mw when the two halves of that window differ by
  more than 0.5 %. A trial of the same deck with the window at 2 to 4 us
  differed by 18.5 %, and the row then had no figure. The extracted
  amplifier now gives 39.80 mW at tt, with the halves 0.0004 % apart
  (``signoff sim signoff/ridgeline.toml power --corner tt``). 0.24 mW of the
  rise is the replica's doubled current (the MR1 note under Bias generator).
  The row is set at tt only. At slow_cold, slow_hot and fast_cold the bench
  gives 31.82, 32.99 and 47.42 mW, with the halves at most 0.03 % apart
  (slow_cold). The transient's largest step went from 1 to 5 ns, so the longer run takes
  about 4 minutes at tt. The same deck with 1 ns steps (13 minutes) gave the
  same 39.80 mW and a VDD peak after the ramp within 4 uV.

The comp_cell bench biased its cells from ideal sources
  Each code's cell took its tail bias from an ideal current source at the
  nominal leg ratio into a copy of the VBN diode, VBC from its own source at
  VDD, and INJ was held at 0.6 V. So the rows comp_floor, comp_lift and
  comp_linearity never saw the bias generator, and VBN had none of its
  decoupling. The bench now runs one bias_gen from a 100 uA IREF with its
  10 Mohm shunt and steps the codes through the enables as the decoder sets
  them. The generator carries the amplifier's loads (benches/amp_loads.inc,
  a copy of ridgeline_da around the cells): both lines with their
  terminations and decoupling, the five gain cells, and three compensation
  cells beside the one under test, which sits in cell 2's place. INJ takes
  VGT through the gate end's rsil and a large capacitor to ground, and SENSE
  sits 47 mV under VDD, the drain line's DC. At tt and code 10 the cell runs
  594 uA against 588 uA, Re Gm at 20 GHz is 1.019 mS against 0.956 mS,
  Re Gm at 2 GHz -0.052 mS against -0.063 mS and Ic/abs(Gm(10 GHz)) 0.91 V
  against 0.99 V (``signoff sim signoff/ridgeline.toml comp_cell --corner
  tt``). Most of the change is VBN's decoupling: the old deck with 0.6 pF on
  VBN gave 1.012 mS and 0.91 V.

The generator's start-up bench ramped IREF with the supply
  The bias_gen bench ramped IREF together with VDD and fed the gain cells'
  drains from the supply through an ideal 1.5 ohm, so the row startup_block
  never saw a late IREF or the drain line's real feed. IREF now arrives
  1 us after the 100 ns supply ramp, as in the start-up bench. VDD comes
  through the 1 nH bond wire, and the drains take the drain line's DC path
  from the 100 nH bias tee and from VDD through the drain termination.
  Settling is counted from IREF's arrival, and no settle_ns is printed while
  any watched signal moves more than 0.2 % over the last fifth of the run.
  The row gives 5517 ns at tt, 8490 ns at slow_cold, 6523 ns at slow_hot
  and 4181 ns at fast_cold, against 5861, 8858, 6937 and 4484 ns from the
  supply ramp before (``signoff sim signoff/ridgeline.toml bias_gen --corner
  C``). The gain-cell current is the last to settle at every corner.

A loop's figure names cannot be tested in ngspice
  The first cut of the new settling loop compared ``{$signal}_settle_ns`` in
  an ``if``, and the bias_gen bench stopped with "vector {vgt}_settle_ns is
  not available". ngspice substitutes ``{$name}`` in ``let`` and ``print``
  but not in a condition, so the loop now tests a plain vector.

A circuit fault inside the drawn core is not simulated
  Two slips were tried on the sparam bench. Cell 3 sensing D2 in place of D3
  moved the bandwidth by 0.25 GHz at most. Cell 3 with SENSE and INJ swapped
  cut the bandwidth gain at tt to 14.8 %. Both sit in da_core, whose
  extraction and not its netlist is simulated once it is drawn. The planted
  circuit fault is therefore in the top netlist: the input DC block drawn with
  40 um plates (7 pF) gives S11 of -6.9 dB at tt.

Drawn core
----------

The comp cells' wiring took the bandwidth gain
  The first drawing at the new sizes put 22 fF on each compensation cell's
  drain and 16 fF on its gate, and the extracted bandwidth gain at tt fell
  from 18.7 % (schematic) to 9.1 %. Removing those wiring capacitors from the
  extracted deck brought it back to about 19.5 %. The cell was redrawn so
  that drain, gate, source and tail each stay in one channel, which cut the
  drain to 7.7 fF and the gate to 6.5 fF, and the gain at tt to 16.6 %
  (``signoff sim signoff/ridgeline.toml sparam`` on the extraction).

The bandwidth gain at slow_cold on the extraction
  The redrawn core still gave 12.4 % at slow_cold (14.7 % on the schematic).
  The attempts, all on the extraction:

  1. A trim unit 14 % larger (MBN 7 um): 13.3 %. Cs at 2.5 and 3.5 um: 12.3
     and 12.9 %. The drain line at 330 pH: 12.7 %.
  2. Mc narrowed to 10 um and 8 um with the unit at 233 uA: 14.4 %, because a
     smaller Cgs lets Cc1 pass more of the sense swing. With the unit at
     280 uA and Mc at 8 um: 15.3 %, but Mt fell 84 mV into triode at code 11
     at slow_hot.
  3. Mc at 10 um, Mt at 35 um over a 5 um MBN (Iu = 306 uA), the third trim
     leg halved so that code 11 runs 2.5 units, and Rd at 600 ohm: 16.6 %.

  The third is built. The half leg costs nothing, because the in-band Gm no
  longer grows past code 10 (design review R23), and Rd at 600 ohm keeps Mc
  out of triode at code 11 (at 790 ohm it had 27 mV less than its vdss at
  tt).

Drain taps heavier than the line
  Each drain tap carries about 40 fF of wiring, 28 fF of it to S2 along M2's
  6 um fingers, so the tap is near 150 fF against the 120 fF of the line.
  Cutting M2's metal2 columns to half their length took the coupling from 53
  to 28 fF. The drain line sections went from 300 to 330 pH, which raised the
  extracted bandwidth at tt from 19.3 to 20.0 GHz and S22 from -18.2 to
  -20.4 dB.

Layout rule and LVS failures
  Magic's device generators put poly endcaps 0.275 um past the diffusion, so
  M1 and M2 sat 0.8 um apart (Gat.b) until their gates were contacted at
  both ends. TopMetal1 lanes had to clear the MIM top
  plates (TM1.b). Metal2 stubs from the rows above and below met in a channel
  until each channel was split (M2.b). The long trim row and the widened
  compensation row needed more substrate and well taps (LU.a, LU.b). LVS saw
  S2 as one net a finger until straps joined them, and saw no resistors until
  EXTBlock was added to the GDS. After a reorder of the compensation cell's
  spines, the Cs via stack fell on the VBC spine and shorted VBC to the source
  in all four cells, which LVS caught. When MPGT doubled for the two-finger
  replica, its rows first ran nine units between well taps and broke LU.a in
  12 places (``signoff run signoff/core.toml``). Each row now has a tap after
  every four or five units.

MF5's gate contact crowded its drain and source
  The first DRC run with the servo drawn (``signoff run signoff/core.toml
  --only drc,lvs``) failed M1.b and M1.d twice each at MF5, the buffer's
  0.25 um tail. At that width Magic's generator puts the gate contact
  0.16 um from the source and drain pads, and each pad covers only
  0.063 um2. The contact now sits 0.30 um from the channel (the generator's
  gate_to_polycont, passed as a parameter), and the row script lengthens the
  source and drain metal of every device under 0.4 um wide to 0.3 by
  0.405 um, away from the gate. A pad widened to 0.5 um instead came within
  0.1 um of the gate's via pad beside it (M1.b again).

The start-up bench on the extraction
  The start-up bench read the tails through each cell's drain
  (v(xdut.xcore.xcomp2.drain)). On the extraction signoff rewrites a probe
  only when its path starts at the drawn cell's own instance, and da_core
  sits inside ridgeline_da, so ngspice found no such vector. The bench now
  watches only nets that every view has: VGT, VTRIMG, VTRIMD, the five drain
  currents from the drain-line coils, the supply current, and the core's
  current (the supply less the drain line's), which carries the tails, the
  bias generator, the servo and IREF. At code 00 that current is 0.90 mA
  against 2.39 mA at code 10 (schematic, tt), so the tails show in it. The
  start-up bench at tt gave 5504.9 ns on the schematic and 5495.6 ns on
  signoff's extraction.

signoff's extraction took the gate offset once a finger
  The kit's PSP model gives a device RG = (finger terms) / (NF x MULT) +
  RGO / MULT, with RGO = 40 ohm for sg13_lv_nmos (22 ohm for the PMOS) when
  rfmode=1, and the kit passes ng as NF and m as MULT. So the fingers of one
  drawn device carry RGO once, and m drawn devices RGO / m. signoff's
  extraction writes every finger as its own instance, which put M1's RG at
  3.4 ohm where the kit, with M1 drawn as one PCell of 28 fingers, gives
  42 ohm. With rfmode=1 the model card also lengthens the charge length by
  40 nm under three fingers, so the finger-by-finger netlist gave M1 about
  75 fF of gate against 52 fF. The design had been tuned on that netlist.

  The project's extraction (``make joined``) now joins each drawn device's
  fingers into one instance with its ng, and identical drawn devices on the
  same nets (junction areas too) into one instance with m.
  ``layout/devices.py`` reads the drawn devices from the GDS, each PCell with
  its fingers and the box of every gate, and ``scripts/join_fingers.tcl``
  claims each finger of signoff's netlist by the point that Magic's .ext gives
  it. The joiner stops on an unclaimed finger, a finger in two devices, a
  count that differs from the drawn ng, mixed w, l, flags or nets, and on a
  missing or garbled input (``tests/join.test``). The same devices with every
  finger its own instance are the low-loss bound (``signoff/bound.toml``),
  and every join checks that the bound holds exactly signoff's fingers. At tt
  (``signoff sim signoff/ridgeline.toml sparam --corner tt --samples 0``) the
  bound gave signoff's S-parameters within 0.0003 dB at every code, and the
  joined netlist (then 83 MOS instances against 846) gave code 10 14.27 GHz
  against 21.66 GHz, with a four-code run in about 10 s against 280 s.
  Averaging the junction areas of a device's fingers moved S22 by up to
  0.09 dB, because Magic puts each diffusion node's whole area on one
  finger, so the joiner sums areas by device and merges only instances
  whose areas agree.

M1 and M2 as one drawn device each lost a third of the bandwidth
  On the joined netlist (the kit's count) the design gave code 10 14.27,
  13.21, 13.02 and 15.25 GHz at tt, slow_cold, slow_hot and fast_cold. M1
  and M2 are now each drawn as seven devices of four fingers, M2's above
  M1's, sharing their end columns so that a row keeps the 29 columns of one
  28-finger device and the core its area. Each device is contacted at both
  ends of every finger from the two metal2 strips that run from the lane.
  M1's RG falls from 42 to 7.7 ohm and M2's to 6.8 ohm. The attempts, code
  10, bandwidth and bandwidth gain over code 00 (sparam bench, fingers joined
  by hand until the joiner landed, then ``make joined``):

  1. M1 as 7 x 4 alone: 18.38 GHz and 15.2 % at tt, 16.41 GHz at slow_hot,
     and at fast_cold K 1.16 and S11 -11.46 dB. M2's 40 ohm sat between its
     gate and C1 and loaded the drain line.
  2. M1 and M2 as 7 x 4: 20.86 GHz and 17.8 % at tt, 17.80 GHz at slow_hot,
     K 1.41 at fast_cold. M1 as 4 x 7 with M2 as 7 x 4 gave 19.72 GHz, and
     M1 as 14 x 2 with the final wiring 16.62 GHz at slow_hot against 17.80
     for 7 x 4, because under three fingers the model adds 40 nm of charge
     length. Mc as two devices of five fingers moved the bandwidth by
     0.05 GHz, since its gate offset sits behind Cc1 and the 2.1 kohm Rg, so
     Mc stays one device.
  3. The split took about 23 fF off each gate tap, which the per-finger
     netlist had carried, and the bandwidth gain at tt was 17.6 %. A 3.6 um
     cap_cmim on every gate tap (drawn in each gain cell, XtapG1 to XtapG5)
     brought it to 19.3 % (4.2 um: 20.0 %, but 16.82 GHz at slow_hot).
  4. The gate and drain sections at 320 and 345 pH (300 and 330 before)
     gave 0.66 GHz more at slow_hot for 0.08 less K at fast_cold. A gate
     line at 330 pH took S11 at fast_cold to -10.94 dB, and a drain line at
     360 pH K to 1.36.
  5. The compensation was left as it was. A code 10 current 1.3 times
     higher, Cs at 2.6 or 3.4 um, or Cc1 or Cc2 at 4.5 um each traded
     bandwidth gain against K at fast_cold.

  With M1 and M2 split, the pads and the new sections the joined netlist
  gives 21.55, 18.87, 17.80 and 24.40 GHz, a bandwidth gain of 20.24 % at tt
  and 20.68 % at slow_cold, and K of 1.40 or more at every code. At the
  low-loss bound (``signoff/bound.toml``) K stays at 1.59 or more.

Benches
-------

A failed ac or sp reused the previous plot
  A failed sp or ac makes no plot of its own, so the measures and wrs2p
  that follow read the last analysis's vectors. A copy of the gain_cell
  bench with a node that cannot be solved from its second ac on printed a
  cout_ff of -249 fF, taken from the first (tt, schematic). Every ac and sp
  now starts with ``setplot new``, and every post first checks the run's
  log (``meas/runlog.tcl``). A bench with no post of its own takes that
  check as its post.

The transient fallback reported success on an unbiased amplifier
  ngspice reports success after its transient operating point even when
  the circuit has not settled. A copy of the sparam bench forced onto a
  10 ns transient operating point gave S21 of -43.7 dB and K of 3.48 at
  codes 01 to 11 (tt, signoff's extraction), and signoff only noted the
  fallback. The log check now fails a run on "Transient op" as on any
  failed analysis, and on a log that is cut short or holds no analysis.

The start-up bench stalled before IREF at fast_cold
  On the joined netlist the start-up bench took 16 minutes at fast_cold,
  112,000 of its 114,000 time points falling between 100 and 180 ns, where
  the supply has just reached VDD and IREF has not arrived. The unbiased
  core has floating nodes of a few fF, and the default charge tolerance
  (1e-14 C) held the truncation error there to sub-ps steps (per-finger
  runs had met signoff's 30-minute time-out at that corner). With
  ``.options chgtol=1e-13`` in the start-up deck alone the run took 2,368
  points and 13 s and settled at 4,169.4 against 4,169.5 ns (hand runs of
  the fast_cold deck). The RF benches keep the default, because their
  signal charges are near 1e-16 C.

wrs2p stamps each file with the time
  A byte comparison of two codes' Touchstone files misses data written
  again at another second, so the sparam post compares the data with the
  comment lines left out.

Stage model
-----------

Each attempt below was judged by the model bench (``signoff sim
signoff/ridgeline.toml model --corner C``), model against the extracted
core, and its figure is bw_error_pct.

The simple gain stage ran high at slow_hot
  With gds taken flat at 1 GHz, M1's Cgd to the inner node and the tap
  wiring added, the model gave 9.95 GHz against 8.31 GHz at slow_hot
  (19.7 %). It sat 0.4 dB high from 5 to 10 GHz, because the cell's real
  output admittance rises from 0.36 to 0.54 mS between 1 and 10 GHz in the
  gain_cell block run, and the model held it flat.

A drain-to-inner capacitor made the model peak
  A capacitor from the drain to the inner node was tried to give that rise.
  Through the cascode's gain it became a negative output conductance, and
  the model peaked (72 % on the slow_hot schematic). We dropped it, and a
  series Closs-Rloss branch at the drain now holds the rise (10.9 % at
  slow_hot, 7.4 % at tt).

A single driven drain sees a stiff VCAS
  Fitting every stage parameter to AC runs of the extracted core at its tap
  ports gave 4.4 % at slow_hot, but S21 at 1 GHz came out 0.3 dB high. The
  five drains of the amplifier move the shared VCAS together through M2's
  Cgd, while a drain driven alone sees it stiff, so the tap fit took the
  coupling for drain conductance. The model now has one VCAS net with its
  decoupling and RCAS, and M1's output conductance on the inner node, all
  from the block run. Leaf parameters and wiring alone then give 3.9, 2.7,
  8.8 and 4.1 % at tt, slow_cold, slow_hot and fast_cold. The built model
  lets the tap runs move only each stage's gate and drain capacitance (about
  9 fF more on each drain and 3 to 4 fF less on each gate), which gives
  6.2, 5.6, 2.1 and 5.2 %. The gm, gate loss and inner-pole fits at 10 GHz
  did not carry to 20 GHz and were dropped.

Isat from a DC sweep set P1dB too high
  Isat taken from the DC transfer at a fixed drain voltage gave a model
  P1dB of +7.4 dBm against +5.7 dBm on the transistors at tt. It now comes
  from a stepped 10 GHz drive with the drain on a 125 ohm load (half the
  line's impedance times five cells), where the cell is 1 dB down at 225 mV
  of gate swing, and the model gives +5.0 dBm.

The RF model's gate offset was taken once per schematic device
  After rfmode=1 was set the model gave 3.79 GHz against 21.66 GHz at tt
  (82.5 %), and 3.68 GHz before the tap fit. The block runs simulated the
  schematic cells, where M1 and M2 are each one instance of 28 fingers, and
  the RF model puts its gate offset resistance (rgo, 40 ohm) once into every
  instance. Rgate came out at 49.6 ohm, where the extraction, one instance a
  finger, holds a 28th of that offset. The same resistor in M2's gate sat
  between VCAS and the channel, which the stage's node equations leave out,
  so Cinner and Cdrain came out negative and were held at zero, and the
  drain's loss branch took 229 fF behind 27 ohm (about 5 mS on every drain
  tap at 10 GHz). The bench now writes gain_cell_drawn and comp_cell_drawn
  for its block runs: each RF device is one finger with m set to its count
  of fingers in cell 3 of the extraction, with their mean junction areas and
  pre_layout=0. In a hand run at tt, 28 one-finger instances and one finger
  with m=28 gave the same input admittance. Rgate is now 10.1 ohm, Cinner
  103 fF, Cdrain 21 fF and the loss branch 16 fF behind 137 ohm, the model
  before the tap fit gives 20.46 GHz (5.5 %), and the fitted model 21.11 GHz
  (2.5 %) with 19.9 % of bandwidth gain against the transistors' 17.9 %. At
  slow_cold, slow_hot and fast_cold the error is 2.07, 0.98 and 1.08 %, and
  the gain at slow_cold 22.5 % against 20.8 %. At fast_cold the model's code
  00 bandwidth is 5.7 % low (19.85 against 21.06 GHz), so its gain reads
  19.8 % against 14.1 %.

KLU found no operating point at codes 01 and 11
  With klu in the configuration's options, the model bench's transistor
  S-parameter run at tt failed at codes 01 and 11 (every gmin and source
  stepping, then the transient op), and the deck wrote the previous code's
  Touchstone file again. A fresh operating point at code 01 failed the same
  way and converged in under a minute with ``.options sparse`` (hand runs of
  the tt deck). The configurations are back on Sparse, and the transistor
  S-parameters then took 144 s in the model bench at tt.

The cascode's gate resistance was left out of the model
  With M1 and M2 as seven devices of four fingers the model bench gave
  3.96, 0.71, 3.34 and 6.60 % at tt, slow_cold, slow_hot and fast_cold, and
  at every tap the fit drove Cdrain to zero and still left 8 fF too much.
  The RF model puts 6.8 ohm between VCAS and M2's charges, so when the
  drain moves M2's Cgd pushes current into that resistor, M2's own gate
  leads VCAS and the inner node follows it. In the gain_cell block run at
  tt and 10 GHz the inner node ran at 0.105 + 0.012j of the drain, where the
  stage without the resistor gave -0.012j, and the bench read that phase advance as
  23 fF of drain capacitance and a loss branch of 37 fF behind 72 ohm. With
  M1 and M2 as one device of 28 fingers each (42 and 41 ohm) the same
  misfit was 142 fF behind 50 ohm, and the model gave 8.34 GHz against
  14.27 GHz at tt. M2's gate is now an internal node of the model behind the
  kit's count (rgcas, read as [rg] at the block run's operating point), and
  Mc's gate likewise (rgate, 50 ohm).

The tap fit moved the gate's loss with Cgs
  The fit took 1.9 fF off each Cgs, which sits behind Rgate, and so took
  about 6 % of the gate's series loss with it. It now moves each gate tap's
  wiring capacitance instead.

A drain fitted to one cell's VCAS was too lossy in the amplifier
  A fit that made the single-cell block run exact (M2's Cgs from how far
  VCAS follows the inner node, 81.4 fF against the operating point's
  57.6 fF, and the drain's remainder solved through the stage's equations)
  gave 7.88, 4.97, 3.18 and 6.49 %, because one cell's soft VCAS adds loss
  that the fit put on the drain. The drain block run now loads VCAS with the
  other four cells' decoupling through a meter, as in the amplifier, and
  the remainder beyond the stage's own equations is one series branch
  (28.2 fF behind 106 ohm at tt, M2's drain junction). The model then gives
  1.14, 1.66, 2.67 and 0.71 % (model bench at each corner, joined
  netlist). M1's Rgate stays as y11 gives it (15.4 ohm at tt against the
  kit's 7.7 ohm), because about half of Re(y11) at 10 GHz is Cgd current
  into the lagging inner node, which the gate line sees too.

Datasheet runs
--------------

.noise gives nothing with KLU
  With ``.options klu`` the noise analysis left no output vectors, so the
  noise deck sets ``.options sparse``. After ``.noise`` the current plot is
  the integrated one, and the deck returns to the spectra with ``setplot
  previous`` before writing them.

A resistor's temperature parameter misstated its noise
  A source resistor given ``temp=16.85`` made the noise of about 317 K, not
  290 K. The source and load resistors are now noiseless, and the 290 K
  source noise is added in the measurement.

Trim decoder
------------

The first floorplan had no room for the power grid
  With a 36 um core the stock flow stopped at PDN-0185, because the
  platform's TopMetal1 stripes need a 13.6 um offset, 37.8 um of pitch and
  2.2 um of width. The core is now 60 um wide (``make flow``), and the
  decoder's four cells sit in it at a density of 0.3.

Icarus reads a known concatenation as unknown
  In Icarus 13, ``$isunknown`` returned 1 on a concatenation of known bits,
  so the reset test failed on a correct netlist. The test checks its outputs
  with a reduction XOR, which gives x for any unknown or floating bit.

Termination servo
-----------------

The servo (``xschem/term_servo.sch``) holds each end's RT || MT at a fixed
multiple of short rppd units. Each channel is a bridge: a replica of the end
(k = 40 at the gate end, 20 at the drain end) in series with its rppd
reference, so one current flows through both and no mirror sets the ratio,
with an rppd divider across the pair. An OTA drives MT's gate and the
replica's gate (VREPG or VREPD, tied to VTRIMG or VTRIMD in da_core) until
the replica's foot meets the divider tap. Unless a note says otherwise, the
figures are from the term_servo bench (``signoff sim signoff/ridgeline.toml
term_servo --corner C``; ff, 1.08 V, 85 C is ``signoff sim
signoff/crossings/ridgeline.toml term_servo --corner fast_hot_low``).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 14

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - ff, 1.08 V, 85 C
   * - term_g_ohm, term_d_ohm
     - 49.50, 49.18
     - 53.24, 53.34
     - 52.13, 52.55
     - 47.42, 46.51
     - 48.63, 48.64
   * - vtrimg_v, vtrimd_v
     - 0.273, 0.475
     - 0.291, 0.354
     - 0.195, 0.144
     - 0.468, 0.867
     - 0.241, 0.350
   * - ugf_g_hz, pm_g_deg
     - 0.82 M, 89.8
     - 0.50 M, 101.8
     - 0.26 M, 83.2
     - 0.42 M, 96.6
     - 0.55 M, 81.6
   * - ugf_d_hz, pm_d_deg
     - 0.25 M, 95.3
     - 0.32 M, 100.8
     - 0.11 M, 86.8
     - 0.16 M, 94.7
     - 0.18 M, 91.2
   * - servo_ua
     - 238.7
     - 188.8
     - 190.5
     - 299.0
     - 226.8
   * - sat_margin_mv
     - 76.8
     - 68.7
     - 65.1
     - 66.6
     - 50.4
   * - servo_settle_ns
     - 4449
     - 6637
     - 7519
     - 3587
     - 4379

vgt_shift_mv stays under 0.002 mV at every corner, because VGT only meets
the gate of MF2.

A replica hung from VGT read high
  With its source on VGT, as MT's is, a 70 mV drop put the middle of the
  replica's channel 35 mV under VGT, while MT carries no DC. At the same
  VTRIMG the replica read 7 to 9 % above the end at tt and slow_hot (a DC
  sweep of the replica beside term_end, in a flat copy of the netlist). The
  bridge is now centred on VGT. The buffer holds the divider tap MIDG, which
  is the replica's mid-point at balance, at VGT, so the middle of the channel
  sees MT's Vsg. The replica then reads within 1 % of the end at the drops it
  runs at, 65 mV at slow_cold to 130 mV at tt.

The drain replica at the end's current density read 3 % low
  MT at the drain end carries the drain line's 0.95 mA, so its resistance at
  1 GHz is the small-signal one at 47 mV of Vds, while the replica is judged
  by its large-signal drop. At 47.5 uA (0.95 mA over k) the replica read
  3.3 % under the end at tt and slow_hot (same sweep). A triode device's
  drop over its current equals its small-signal resistance at half that drop,
  so the drain leg runs at twice the density, 95 uA, and the replica reads
  within 0.4 %.

No MOS fits between VDD and the gate bridge
  VDD less VGT is 0.19 V at slow_cold and 0.21 V at slow_hot, and the bridge
  top sits half a replica drop higher. A PMOS source there had no room over
  its vdss, which is 0.12 to 0.16 V even in weak inversion. The bridge is fed
  from VDD through RFEED (4.4 kOhm of rppd) and its current is set at the
  foot by MLG, which the buffer drives. The leg current then follows VDD less
  VGT, 33 uA at slow_cold and 111 uA at fast_cold. The bridge does not mind,
  because the ratio alone sets the target.

The OTA pairs lost their Vds near VDD
  Both OTAs compare nodes 0.19 to 0.25 V under VDD, so each starts with a
  pair on rppd loads of 0.24 V drop. In the first sizing the second pair
  (8/4 um on an 8/4 um PMOS mirror) kept only 0.09 to 0.13 V of Vds, and the
  drain channel's first pair, which then compared at the replica's foot
  0.1 V under VDD, had 40 mV less than its vdss at slow_hot (operating
  points of a flat copy). The second pair is now 16/4 um on a 64/2 um mirror
  in weak inversion, and the drain reference has five replicas with the
  comparison at QD10, one replica further down, which keeps two thirds of
  the bridge signal. At ff, 1.08 V, 85 C the drain channel's first pair at
  40/5 um still kept only 28 mV, and the buffer's second pair at 2/4 um
  35 mV. DM1 and DM2 are now 20/10 um and MF3 and MF4 2/8 um, the same areas
  with more Vgs, and the least margin is 65 mV at the four corners and
  50 mV at the crossing (sat_margin_mv).

A shifted-mirror buffer had a gain near 10
  The first VGT buffer was one NMOS pair on a PMOS mirror whose gate sat
  0.16 V under its drain, through an rhigh and an IREF sink, so the pair kept
  its Vds. The shift currents loaded the output, the gain was 8 to 22, and
  MIDG sat 3 to 9 mV under VGT at slow_hot (flat copy). Each millivolt moves
  the gate end about 0.2 %. The buffer now has a resistor-loaded preamp and
  a second pair on a PMOS mirror that drives MF8, which is mirrored into
  MLG, and MIDG stays within 0.6 mV of VGT. Its loop gain from FX to MIDG is
  near 3, so it needs CF (14.6 pF) with RFZ's zero near 10 MHz for a phase
  margin of 75 degrees or more at 0.9 to 4.4 MHz (AC runs of a flat copy
  with the loop broken at FX).

The gate loop dropped to 58 degrees
  When GM8 came down to GM6's size for GM3's Vds, the output pole (GM8's gm
  over VTRIMG's load) fell, and the gate loop had 58 degrees at 1.04 MHz at
  tt (flat copy, loop broken at VREPG). GCC went from 5.4 to 7.3 pF and GRZ
  from 12 to 24 kOhm, which puts the zero in the left half-plane. The table
  above has the result.

A second servo for the loop gain slowed the bench
  A second instance with both loops broken kept the start-up transient
  running for over four minutes at slow_cold, against 42 s without it. The
  bench now breaks the loops in its one instance behind 1 GH and 1 F and
  closes them with ``alter`` before the transient.

The servo error misses 1.5 % at 3 sigma
  Twenty mismatch samples at slow_hot give a sigma of 0.62 ohm at the gate
  end and 0.78 ohm at the drain end, 3.5 % and 4.4 % at 3 sigma. Every
  sample stays between 51.4 and 54.4 ohm. The run is the signoff-assembled
  slow_hot deck run by hand with mos_ss_mismatch and res_wcs_mismatch,
  setseed 1 to 20, op and the two 1 GHz points. Shifting one device's delvto
  by 1 mV in a flat copy gives the shares at the gate end: the replica's one
  1.5 um finger (5 mV of sigma at 0.19 % a millivolt, about 1 %), the OTA
  pair (0.39 mV on 67 mV of replica drop at 2 % a millivolt, 0.8 %), the
  buffer (2.3 mV at 0.2 % a millivolt, 0.5 %), and MT's own threshold and
  length mismatch, which no replica sees. A larger replica needs a smaller
  k, which doubles the leg current for each halving, and a larger bridge
  signal needs more current too, so neither fits the 0.3 mA budget.
  Note that the kit's mismatch library draws each resistor's sheet deviation
  as gauss(1, 1, 1), with a mean of one sigma, so the samples' mean sits
  1.0 to 1.6 % above the plain corner (one sigma of a short rppd unit is
  1.5 %). The spread above is taken about the samples' mean.


Held terminations
-----------------

The ends are ``term_gate`` and ``term_drain`` in ``netlist/term_end.spice``:
an rsil RT with a trim PMOS MT across it, whose gate the servo drives. The
figures in this section are from ``signoff sim signoff/ridgeline.toml BENCH
--corner C`` on the extracted core, with the trim voltages first held by
bench sources at the values the servo later gave (0.275/0.484 V at tt,
0.297/0.363 at slow_cold, 0.198/0.143 at slow_hot, 0.44/0.88 at fast_cold).

A long rppd reference spreads as much as the window
  A reference of long rppd spans 0.89 to 1.11 of its typical value over the
  corners and its 170 ppm/K moves it another 1 %, so ends centred on 49 ohm
  reach 43.7 ohm at fast_cold and 54.4 ohm at slow_hot, and no centre fits
  45 to 55 ohm. The kit models rppd's head resistance with no process spread
  and -950 ppm/K, and at l = 0.5 um it is a third of the unit. Units of
  w = 2 um, l = 0.5 um span 0.947 (fast_cold) to 1.075 (slow_cold) of typical
  (hand runs of the kit's resistor corners), so a 49.5 ohm target gives 46.9
  to 53.2 ohm.

RT sized for fast_cold, MT for slow_hot
  The servo can only lower the end below RT, so RT (w = 3 um, l = 26.6 um)
  is 47.9 ohm at fast_cold, just over its 46.9 ohm target, and 86.5 ohm at
  slow_hot. MT must then reach 130 ohm at slow_hot. At the gate end it has
  only VGT (0.87 V) of Vsg, so it is 60 um, which reaches 98 ohm with its
  gate at 0.1 V. At the drain end it has VDD, and 30 um reaches it with the
  gate at 0.14 V.

The m-derived shunt arm could not absorb MT
  With the plain half-sections the held ends gave 20.60 GHz and 18.6 % of
  bandwidth gain at tt, against 22.32 GHz and 21.1 % with ideal 49.5 ohm
  ends (hand-edited copies of the tt deck). The ends' own capacitance (RT
  and MT, 30 to 60 fF) sits where the 36 fF shunt arm is. Sweeps with MT on
  (slow_hot) and nearly off (fast_cold): the shunt capacitor at 36, 24, 19
  and 6 fF, the series arm at 0.55, 0.65, 0.8 and 0.9 of a section. Taking
  the arm's capacitor down helped at both ends (drain end at 6 fF: 21.42 GHz
  at tt), and a shorter series arm only lowered the code 00 bandwidth. Each
  held end is now a series arm alone (``held_end``), 0.8 of a section at the
  gate end and 0.9 at the drain end, with the end's capacitance as its shunt
  half. At the four corners that gave 22.67, 20.38, 19.12 and 25.11 GHz,
  worst S11 -12.40 dB and least K 1.45 (fast_cold).

Three trim units against the tail's headroom
  With the ends held the bandwidth gain had room, so the trim unit came down
  at every code by taking fingers off MNT (hand-edited copies of the
  extracted decks): seven fingers gave 22.2 % at tt and Mt at -11.8 and
  -55.5 mV over vdss at slow_cold and slow_hot (code 11); five gave 19.9 %
  and 56.9 and 21.0 mV; four gave 18.1 % and 63.9 and 56.7 mV. MNT is now
  four fingers. MR2's -66 mV at fast_cold does not depend on the trim and
  stays in ``signoff/pending``.

The RF model made the schematic view pessimistic
  With rfmode=1, a schematic device of 28 fingers in one instance took the
  model's gate resistance offset once for the whole device, and its real
  input admittance at 21 GHz was 4.3 mS against 0.96 mS for 28 one-finger
  instances (a hand run of both at tt). The extraction is finger by finger,
  as drawn, so the schematic view of the whole amplifier now rolls off near
  8 GHz and serves only DC and low-frequency benches. Every RF figure in the
  documents is from the extraction.

The op post skipped every RF device
  ngspice prints the RF model's devices under PSPNQS103VA, and meas/op.tcl
  read only PSP103VA tables, so M1, M2, Mc and MR2 were silently left out of
  sat_margin once rfmode=1 was set (fast_cold read 240 mV). The post now
  reads both kinds, and a test case holds it. It also reads each device's
  w and l, because the servo's replica PMOS (one 1.5 um finger of MT each)
  work in triode by design and are picked out by that size.

The servo's operating point did not converge at the cold corners
  With the servo in the extracted core, ngspice's operating point went
  through gmin stepping for 12 s at tt and did not finish in 30 minutes at
  slow_cold and fast_cold (termination and S-parameter benches). A 1 Tohm
  shunt on every node (``rshunt=1e12`` in the configurations' options)
  brought slow_cold to 28 s with the same trim voltages to 0.1 mV.
  With the servo drawn and extracted inside the core, that shunt made every
  AC point cost about 10 s in Sparse's factorization (a 28-point sweep took
  462 s at tt, 14 s without the shunt, whose operating point then took
  101 s). KLU failed the operating point. Sparse was pivoting again at every
  point, so the configurations now set pivrel=1e-9 and pivtol=1e-30 beside
  the shunt: the same 28-point sweep took 10.5 s, and every S-parameter
  agreed with the unshunted run within 0.001 dB (hand runs of the tt deck).
  The operating point still takes about 40 s of gmin stepping at tt, and
  every AC analysis repeats it, so the servo's operating point should
  converge in Newton's first pass (a start-up state of its own, or loops
  that do not need gmin stepping).

Newton's first pass fails in the servo's loops
  Plain Newton does not find the operating point with the servo in place, on
  either view. At tt on the extraction (17,284 equations) with KLU, the op
  bench's deck at code 10 took 1,629 iterations and 42 s of dynamic gmin
  stepping, and its codes 01 and 11 did not converge at all, through gmin
  stepping, source stepping and the transient operating point (15 min 48 s
  for the run). With Sparse, the configurations' solver again, code 10 took
  626 iterations and 24 s of gmin stepping. With the servo's devices and
  wiring taken out of that deck and VTRIMG and VTRIMD held by sources at the
  servo's values, Newton alone converged in 43 iterations and 1.2 s, with
  VGT unchanged (hand runs of the signoff deck). On the schematic with KLU
  the same operating point takes 3,011 iterations and 5.8 s.

  A flat copy of the bias generator, the servo and both ends, run at tt with
  Newton alone (itl1 = 100, gmin and source stepping off), fails the same
  way, so the lines play no part. Each of the servo's three loops defeats
  Newton by itself: the VGT buffer (MIDG through FX, MF8 and MF9 to MLG),
  the gate channel and the drain channel. A loop whose actuator is held by a
  source (MLG's, MRG's or MRD's gate) converges in 33 to 44 iterations, and
  the buffer with MLG's gate held, open loop, still takes 102. Newton needs
  11 iterations from the gmin-stepped solution, and a DC sweep of the supply
  from 0 V reaches the same point with no jump, so there is no second
  operating point to remove. Nodesets on FX, GX and DX at their final values
  help the flat copy (81 iterations) but not the extraction, and values
  0.1 V away do not help. KLU against Sparse, the pivot settings, rshunt,
  ideal resistors in place of the kit's, and the model's gate current, GIDL
  and impact ionization turned off changed nothing.

  We read this as a model limit that the design runs into. The kit's PSP103
  and r3_cmc have no $limit, so ngspice takes every Newton step in full. In
  a loop with a gain of several thousand, a saturated stage leaves the
  Jacobian with no loop gain, and each step throws the loop from one
  saturated state to the other. Every change that let a loop converge in
  the flat copy took it out of regulation or cut its gain until the ends
  moved by several percent:

  * An rppd source resistor on GM8, DM8 or MF8 (20 to 80 kohm), or MF8 cut
    from 40 to 4 um. Single loops converged in 40 to 70 iterations, but GX,
    DX or FX fell 100 to 200 mV under the mirror diode, the second pair left
    saturation and the inputs sat 1.7 to 8 mV apart, several percent on an
    end. With the three loops together it failed.
  * A resistor from each second pair's output to its mirror diode (300, 100
    and 50 kohm), which lowers the DC gain. At 50 kohm each loop converged
    alone in 34 to 66 iterations with 1.4 to 7.6 mV of error, and the three
    together failed.
  * A series resistor from GM8 and DM8 to VTRIMG and VTRIMD (67 and 15 kohm,
    then 100 and 30 kohm), which keeps the trim lines under the replicas'
    turn-off without moving GX or DX. Also an IREF-mirrored PMOS of 11 or
    22 uA in the source of each output device, and antenna diodes, whose
    SPICE model does limit, from every high-impedance node of the OTAs to
    both rails. None converged.

  As a check of that reading, an ideal transconductance from each channel's
  pair inputs into its output (0.2 or 2 mS), which adds loop gain where the
  OTA saturates and nothing at balance, let the drain channel alone converge
  in 33 to 61 iterations, balanced as before. With the three channels
  together only 20 mS did (91 iterations). On the trim lines' 100 kohm
  that is a gain near 2,000 that never saturates, which no real stage
  gives.

  The design is unchanged. A servo that converges in Newton's first pass
  needs loops that keep some gain when a stage saturates, or fewer
  high-gain nodes, which means a new channel structure. It has not been
  tried.

Source stepping could not run on the whole amplifier
  The fixture gave the supply and IREF as PWL sources alone, and in an
  operating point ngspice's source stepping ramps dc values only, so the
  supply stayed at full value. Source stepping failed at every corner on
  both views and left NaN in every node, and the transient operating point
  behind it then failed too. So whenever gmin stepping failed, nothing could
  rescue the run: on the joined netlist gmin stepping failed at fast_wcs,
  code 01 (where the transient operating point ended 0.1 mV off in VGT) and
  in 4 of the 80 operating points of the 20 tt mismatch samples (where it
  failed). Each PWL source now carries its time-zero value as its dc value,
  so transients are unchanged, and the configurations set gminsteps=0, so a
  failed Newton pass goes straight to source stepping. In hand runs of the
  op deck on the joined netlist, 255 of 256 operating points (four codes at
  the four corners, the 16 range points, the four crossings and the 20
  samples at tt and at slow_hot) converged by source stepping in 181 to 331
  iterations and one by Newton alone, against 411 to 3,076 with gmin
  stepping. The state was the same to 0.1 mV on VTRIMG and VTRIMD, VTRIMG
  stayed from 0.19 to 0.47 V and VTRIMD from 0.14 to 0.87 V, and VGT moved
  by 0.01 mV or less when the servo was taken out with the trim lines held.
  The sparam bench at fast_cold fell from 292 to 71 s
  (``signoff sim signoff/ridgeline.toml sparam --corner fast_cold``).

  Newton's first pass still fails. Nodesets on VTRIMG, VTRIMD and VGT at
  their settled values changed nothing (ngspice applies them only in the
  first iterations). Fixed clamp windows of 0.15 V on GX, DX and FX
  converged at tt in 98 iterations but landed on a wrong state at slow_hot
  (VTRIMG 14 mV), and windows of 0.1, 0.25 and 0.35 V failed. Clamps that
  track each mirror diode failed at three corners and found a wrong state at
  the fourth. Resistor loads in place of the three PMOS mirrors failed at
  every corner, and Newton fails even with all three loops opened, so the
  open-loop OTAs whose outputs rail are the cause, not the loops.

The RF model made every run several times longer
  The NQS devices took one S-parameter code from 1.5 s to 19 s and a
  nanosecond of transient from 22 s to 90 s at tt (rusage of hand runs). Each
  AC analysis recomputes the operating point, which with the servo costs
  12 s, so the S-parameter bench now alters the trim sources instead of
  resetting, and sweeps 100 points a decade (bandwidth within 0.01 GHz of
  the 600-point sweep at tt). The P1dB steps are 1 ns (five cycles measured
  in each), and the model bench no longer runs the extracted core's own
  P1dB transient, which the p1db bench already gives.

  KLU was tried once more on the drawn servo. It gave the same S-parameters
  to 1e-6 and a transient time point three times faster, but its operating
  point failed every stepping at code 01 (tt) and at slow_cold and fast_cold
  (the p1db deck's operating point), so Sparse stays. The P1dB transient
  takes about 9,400 time points at 2 ps, 69 s a nanosecond at tt on a loaded
  machine, so the p1db bench is allowed 60 minutes a run.

The supply ramp stalled the power bench
  The power bench ramped the supply from 0 V with IREF already on and
  averaged from 12 to 14 us. On the held design it did not finish in 30
  minutes at tt. A saved run showed why: from about 110 ns, once the ramp is
  over and the bias starts to move, every node moves smoothly (VTRIMD at
  6 V/us, no ringing), yet ngspice takes steps of about 0.3 ps, and 1 us
  alone did not finish in 12 minutes. The same run with rfmode=0 had not
  reached 150 ns after 7 minutes either. The start-up bench, whose IREF
  arrives 1 us after the supply, ran its 21 us in 6.4 minutes. The power
  bench now sequences IREF the same way and averages from 13.1 to 15.1 us,
  12 us after IREF. It gives 38.62 mW at tt with the halves 0.00034 % apart
  in 4.9 minutes (``signoff sim signoff/ridgeline.toml power --corner tt``),
  the same as a transient started at the operating point of code 11.


CI took 102 minutes on the held design
  A clean clone ran ``.ci/run`` green with an empty HOME, with ``make test``
  taking 6,126 s: 4,951 s in the spec check of ``signoff/ridgeline.toml`` and
  866 s in its faults. Summed from the process table, sampled every 30 s
  during that run, the P1dB bench took about 8,800 s of one core over the
  four corners, the S-parameter runs with their mismatch and range runs
  5,500 s, the kick bench 5,500 s, the start-up bench 4,200 s and the eye
  bench 3,600 s; the model bench ran up to 1,060 s a corner.

  The extraction is what costs. signoff's extraction simulates each RF
  transistor finger by finger, so the extracted amplifier holds 866 MOS
  instances, 322 of them RF devices of one 2 um finger, and 3,729
  capacitors. The start-up bench at tt ran in 18 s on the schematic view
  and in 1,400 to 1,800 s on the extraction in that run.

  The steps were tried at tt, one bench at a time, with ``signoff sim
  signoff/ridgeline.toml BENCH --corner tt`` on the extraction unless a
  schematic run is named. The P1dB transient is
  held by its truncation error, not by its step limit: at 5 ps it still took
  11,205 time points against 11,822 at 2 ps (1,882 s alone on the machine)
  and moved P1dB from 4.994 to 5.072 dBm, so it stays at 2 ps. The eye at
  2 ps took 5,369 points against 6,754 and opened 8.831 against 8.876 dB,
  too little to gain for a binding figure, so it stays at 1 ps. The kick
  bench now steps 2 ps (1,690 points a code against 3,120, least decay
  58.94 against 58.92 dB on the extraction), and the start-up bench 10 ns,
  where 5 ns held it (settled 5,504.9 against 5,505.3 ns in a schematic run, ``--schematic``).

  With the kick and start-up steps widened, the next clean-clone CI run
  took 4,895 s in ``make test`` (4,006 s in the spec check, 594 s in the
  faults). Summed the same way, the kick bench fell from 5,500 to 2,300 s and
  the start-up bench from 4,200 to 3,100 s: its tt run took 2,334 time
  points against 4,414, but slow_cold still took 9,392 points and fast_cold
  reached signoff's 30-minute time-out, so neither is held by the step
  limit. The start-up row gives no figure on the extraction in any case
  (``signoff/pending``), and its bench keeps the default time-out.

  On the project's extraction (115 MOS instances in place of 846), with the
  operating point by source stepping and the start-up bench's charge
  tolerance at 1e-13 C, the clean-clone CI run at commit 704a985 took 413 s
  in ``make test``: 241 s in the spec check of ``signoff/ridgeline.toml``
  and 54 s in its faults, with the low-loss bound's configuration (55 s)
  and ``signoff/core.toml`` in the rest. The P1dB and eye steps stay at 2 ps
  and 1 ps.
