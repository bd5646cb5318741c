Design notes
============

Each note is a design failure met while building the circuit, with its cause
and the fix. Figures name the run that made them; all are schematic
simulations.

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
  triode. An NMOS above the diode, gated from an internal 0.8 V line, now
  holds its drain near 0.3 V. With VBC at VDD the tails sit near 0.45 V, so
  the tails run 6 to 8 % above the unit at tt (bias_gen bench).

NMOS leg switches would fail at slow_cold
  With their source near VBN (about 0.7 V), an EN of 1.08 V leaves about 0.4 V
  of Vgs, under Vth at ss and -20 C. This was found by hand, not simulated.
  The legs are switched by PMOS at the rail, driven by local inverters.

A VCAS replica below VDD starved M1
  A replica that set VCAS one Vgs above a target source voltage came out at
  1.09 V at tt and left M1 0.32 V (bias_gen cut loaded by the gain cell, at
  tt). VCAS is now VDD through a 2 kohm rppd into
  the gain cells' decoupling, and VBC the same.

Whole amplifier
---------------

Misses at the corners
  The first run of every corner (signoff run, schematic) meets every row at
  tt but misses three: the bandwidth at slow_hot is 9.3 GHz, the bandwidth
  gain at slow_cold is 12.0 %, and S11 at fast_cold is -7.9 dB. The first and
  last are the rsil spread of design review R2 (67 ohm ends at slow_hot,
  37 ohm at fast_cold). They stand in signoff/pending until the corners are
  closed.

The P1dB sweep ended before compression at slow_hot
  With the input stepped from -20 dBm, the gain at slow_hot fell only 0.77 dB
  by the last step, and the bench gave no figure. The sweep now starts at
  -15 dBm, which compresses at every corner.

Junction areas
  The xschem symbols of the kit's MOS give no as, ad, ps or pd, and the kit
  model computes them when as is 0. An operating point of the gain cell shows
  as = 11.2 um2 and ps = 71 um for M1 (56 um in 28 fingers), so the areas are
  simulated.
