ridgeline-amp datasheet
=======================

.. note::

   This edition describes the design before the held terminations and the
   kit's RF model: rsil ends and plain-model transistors. Its tables and plots
   have not been rerun on the current design (``signoff/pending``, datasheet).
   The current design's figures are in the README's Results, from
   ``signoff run signoff/ridgeline.toml`` in CI.

ridgeline-amp is a 50 ohm distributed amplifier on IHP SG13G2 for the
broadband gain stage of an optical-link receiver or driver. It gives about
10 dB of gain from 0.5 GHz to beyond 20 GHz at typical (extracted view, in the
tables below), from one 1.2 V
supply, with inputs and outputs matched to 50 ohm.

Five common-source gain cells with cascodes sit between two lumped 50 ohm
lines. Loss on the gate line grows with frequency, so four compensation cells
between the stages act as a negative conductance that is near zero at low
frequency and grows toward 20 GHz (frequency-adaptive loss compensation by
synthetic impedance). Each cell senses the drain line through a capacitor,
and its source-degenerated NMOS injects the current back into the gate line
through a second capacitor. A 2-bit static trim sets the cells' current, and
code 00 turns them off. The far end of each line is held near 50 ohm by a
termination servo, and the signal transistors use the kit's RF model.

.. note::

   The electrical tables and plots below come from the datasheet runs made
   before the terminations were held and the RF model was set. They have not
   been run again, and ``signoff/pending`` lists them. The README's results
   give the current figures, each with its run and view.

Block diagram
-------------

::

   IN --Cin--[m-der]--G1--Lg--G2--Lg--G3--Lg--G4--Lg--G5--[m-der]--rsil 50--VGT
                      |       |       |       |       |
                    gain1   gain2   gain3   gain4   gain5      comp k (k = 2..5)
                      |       |       |       |       |        senses Dk, injects at Gk
   VDD--rsil 50--[m-der]--D1--Ld--D2--Ld--D3--Ld--D4--Ld--D5--[m-der]--OUT

   IREF --> bias_gen --> VGT (through rhigh), VCAS, VBC, VBN
   TRIM1, TRIM0 --> trim_decoder (kit standard cells) --> EN0..EN2, OFF --> bias_gen

The drawn core (da_core) holds the gain cells, the compensation cells and the
bias generator. The coils of both lines, the m-derived half-sections, the
rsil terminations, the input DC block (22 pF), the decoupling and the trim
decoder are placed around it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Type
     - Description
   * - IN
     - RF input
     - 50 ohm, AC-coupled on chip
   * - OUT
     - RF output
     - 50 ohm. It must be DC-fed from VDD through an external bias tee
       (100 nH in the testbenches) and AC-coupled to the load.
   * - IREF
     - bias input
     - 100 uA into the pin from a current source referred to VDD
   * - TRIM1, TRIM0
     - CMOS inputs
     - static trim code. Open pins read code 10 (weak pull-up on TRIM1,
       weak pull-down on TRIM0).
   * - VDD, VSS
     - supply
     - 1.2 V nominal. VDD is bonded with about 1 nH. VSS is the ground of
       IN and OUT: the figures assume no inductance between VSS and the
       ground of the source and load.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference current IREF
     -
     - 100
     -
     - uA
   * - Source and load impedance
     -
     - 50
     -
     - ohm

The four corners of the electrical tables are tt (typical, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -20 C, slow passives), slow_hot (ss, 1.08 V, 85 C,
slow passives) and fast_cold (ff, 1.32 V, -20 C, fast passives).

Trim codes
----------

.. list-table::
   :header-rows: 1

   * - TRIM1 TRIM0
     - Compensation
     - Tail current a cell at tt
     - Use
   * - 00
     - off
     - 0
     - cells off, still loading the taps through Cc1 and Cc2
   * - 01
     - 1 unit
     - 317 uA
     -
   * - 10
     - 2 units
     - 594 uA
     - default
   * - 11
     - 2.5 units
     - 732 uA
     -

The tail currents are from the bias_gen bench (``signoff sim
signoff/ridgeline.toml bias_gen --corner tt``, schematic). The trim is static
and is meant to be set once. Code 11 gives about the same in-band
compensation as code 10, because the cells' Gm saturates past code 10.

Electrical characteristics
--------------------------

The figures below are at code 10 unless stated, with a 50 ohm source and
load. Min and max are taken over the four corners, with the corner in
parentheses, and typ is tt. View E is the extracted core: the capacitance-only
Magic extraction of da_core inside the top netlist, with the coils,
terminations, decoupling and decoder as in the product, which is what
``signoff run signoff/ridgeline.toml`` simulates. View S is the schematic and
view M the Verilog-A stage model. The source column names the bench. A
bench of ``signoff/ridgeline.toml`` gave its figures in ``signoff run
signoff/ridgeline.toml``, and one of ``signoff/datasheet/ridgeline.toml`` in
``make datasheet-runs`` (``signoff sim signoff/datasheet/ridgeline.toml BENCH
--corner C``), which runs outside CI.

.. list-table::
   :header-rows: 1
   :widths: 28 11 11 11 7 5 27

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Source and conditions
   * - Gain, S21 at 1 GHz
     - 9.61 (slow_cold)
     - 10.75
     - 10.75 (tt)
     - dB
     - E
     - sparam. Specification: 7 dB or more.
   * - Gain at 10 GHz
     - 7.13 (slow_hot)
     - 9.99
     - 11.92 (fast_cold)
     - dB
     - E
     - p1db, lowest step of the sweep
   * - -3 dB bandwidth from S21 at 1 GHz
     - **8.31** (slow_hot)
     - 20.65
     - 27.79 (fast_cold)
     - GHz
     - E
     - sparam. Specification: 15 GHz or more, missed at slow_hot
       (see Limitations).
   * - -3 dB bandwidth, code 00
     - 5.75 (slow_hot)
     - 17.02
     - 25.21 (fast_cold)
     - GHz
     - E
     - sparam
   * - Bandwidth gain of code 10 over code 00
     - 10.3 (fast_cold)
     - 21.3
     - 44.5 (slow_hot)
     - %
     - E
     - sparam. Specification: 15 % or more at tt and slow_cold (16.6 % at
       slow_cold).
   * - S21 spread from 1 to 15 GHz
     - 1.62 (slow_cold)
     - 1.77
     - 3.84 (slow_hot)
     - dB
     - E
     - sparam
   * - Group delay spread from 1 to 15 GHz
     - 17.3 (fast_cold)
     - 23.5
     - 32.6 (slow_hot)
     - ps
     - E
     - sparam. From 2 to 15 GHz the spread is 8.2 ps at tt and 17.3 ps at
       most (fast_cold).
   * - Input match, worst S11 from 0.5 to 10 GHz
     - -13.29 (tt)
     - -13.29
     - -11.14 (fast_cold)
     - dB
     - E
     - sparam. Specification: -10 dB or less.
   * - Output match, worst S22 from 0.5 to 10 GHz
     - -20.44 (tt)
     - -20.44
     - -14.35 (fast_cold)
     - dB
     - E
     - sparam. Specification: -10 dB or less.
   * - Rollett K, least from 0.1 to 60 GHz, all codes
     - 1.62 (fast_cold)
     - 1.99
     - 2.36 (slow_hot)
     -
     - E
     - sparam. Specification: above 1.
   * - abs(Delta), greatest from 0.1 to 60 GHz, all codes
     - 0.279 (fast_cold)
     - 0.305
     - 0.329 (slow_hot)
     -
     - E
     - sparam. Specification: below 1.
   * - Output P1dB at 10 GHz
     - 3.51 (slow_cold)
     - 5.68
     - 6.79 (fast_cold)
     - dBm
     - E
     - p1db, stepped transient. Specification: -6 dBm or more.
   * - Eye opening, 25 Gb/s PRBS7, 50 mV incident
     - 6.47 (slow_hot)
     - 8.93
     - 8.93 (tt)
     - dB
     - E
     - eye, opening at the load over the incident swing (140 mV at tt)
   * - Noise figure at 1 GHz
     - 4.11 (slow_cold)
     - 4.32
     - 4.48 (slow_hot)
     - dB
     - E
     - noise (datasheet run)
   * - Noise figure at 10 GHz
     - 2.90 (fast_cold)
     - 3.43
     - 4.55 (slow_hot)
     - dB
     - E
     - noise (datasheet run)
   * - Noise figure, highest from 1 to 15 GHz
     - 4.13 (slow_cold)
     - 4.32
     - 5.21 (slow_hot)
     - dB
     - E
     - noise (datasheet run)
   * - Maximum input power
     -
     -
     - +6 (fast_cold)
     - dBm
     - E
     - overdrive (datasheet run), 10 GHz. See Absolute maximum ratings.
   * - Supply power, code 11
     -
     - 39.8
     -
     - mW
     - E
     - power, IREF included, at tt only. Specification: 65 mW or less.
   * - Start-up from IREF's arrival
     - 4374 (fast_cold)
     - 5754
     - 8751 (slow_cold)
     - ns
     - S
     - startup, whole amplifier on the schematic (``signoff sim
       signoff/ridgeline.toml startup --schematic``). On the extraction
       the bench gives no figure (see Limitations).

Twenty fixed-seed mismatch samples at tt (E, sparam, all four codes) gave S21
at 1 GHz from 10.38 to 10.91 dB, K from 1.93 to 2.12, abs(Delta) from 0.303 to
0.307 and a bandwidth from 20.01 to 21.06 GHz.

The noise figure comes from an ngspice ``.noise`` analysis of the whole
amplifier from 0.5 to 20 GHz with noiseless 50 ohm source and load resistors.
ngspice refers the amplifier's own noise to the source voltage, and we take
NF = 10 log10(1 + vn^2 / (4 k T0 50 ohm)) with T0 = 290 K. The kit's rsil,
rppd and rhigh resistors were checked in the same deck to make the thermal
noise of an ideal resistor. The group delay is the derivative of the unwrapped
phase of S21 between adjacent points of the 100 MHz grid. Its spread from 1 to
15 GHz is set mostly by the delay's rise below 2 GHz (group_delay.png).

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Max
     - Unit
   * - Supply VDD
     - 1.32
     - V
   * - Available input power at IN, 10 GHz
     - +6
     - dBm

The input power limit keeps every terminal pair of the last gain cell's
devices within 1.5 V, the maximum drain-source voltage stated in the
parameter header of the kit's low-voltage MOS models (the SG13G2 process
specification, section 2.1, sets VGS at 1.65 V or less at 125 C). It comes
from a 10 GHz transient at fast_cold on the extracted core, stepped in 1 dB
steps from -14 to +10 dBm (``signoff sim signoff/datasheet/ridgeline.toml
overdrive --corner fast_cold``). At +7 dBm, M2's drain-source voltage reaches
1.525 V. At +6 dBm, 10.1 dB past the input 1 dB point of -4.1 dBm, D5 swings
from 0.13 to 2.48 V and VCAS from 1.16 to 1.45 V, so M2's drain-source
voltage and not its drain-gate voltage sets the limit (1.49 V against
1.07 V). The other corners compress earlier, with less gain, and were not
swept.

Stage model
-----------

A Verilog-A model of the amplifier (view M) serves the two-tone sweeps and
the gain flatness over the trim codes, which would take too long on
transistors. It is the same top netlist with behavioural gain and
compensation stages in place of da_core. The gain stage's drain current
compresses as Isat tanh(gm vgs / Isat), and the compensation stage has the
transfer of a source-degenerated NMOS with its pole at gm/(Cs + Cgs). The
model bench (``model`` in ``signoff/ridgeline.toml``) takes every parameter
from block runs of gain_cell and comp_cell at the bias that bias_gen sets, at
each corner and code, adds the extracted wiring at each tap, and simulates
the model and the extracted transistors side by side. The table is from
``signoff run signoff/ridgeline.toml`` (model bench, M against E).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Unit
   * - Bandwidth, M against E
     - 19.36 / 20.65
     - 20.55 / 21.78
     - 8.48 / 8.31
     - 26.34 / 27.79
     - GHz
   * - Bandwidth error of M (limit 10 %)
     - 6.24
     - 5.63
     - 2.11
     - 5.23
     - %
   * - S21 at 1 GHz, M against E
     - 10.80 / 10.75
     - 9.66 / 9.61
     - 10.74 / 10.69
     - 9.69 / 9.63
     - dB
   * - S21 spread from 1 to 15 GHz, code 10, M against E
     - 1.87 / 1.77
     - 1.64 / 1.62
     - 4.00 / 3.84
     - 2.51 / 2.54
     - dB
   * - Bandwidth gain of code 10 over 00, M against E
     - 19.7 / 21.3
     - 16.4 / 16.6
     - 46.5 / 44.5
     - 10.3 / 10.3
     - %
   * - Output P1dB at 10 GHz, M against E
     - 5.04 / 5.68
     - 2.88 / 3.51
     - 2.96 / 3.64
     - 6.63 / 6.79
     - dBm
   * - Output IP3 at 10 GHz, M
     - 14.45
     - 12.27
     - 12.48
     - 15.98
     - dBm

The output IP3 comes from a two-tone transient of the model at 9.95 and
10.05 GHz, -30 dBm a tone, with the tones and third-order products taken by
single-bin DFT over whole 20 ns windows. The worse of the lower and upper
product is reported. At tt it moves by 0.01 dB between -36 and -24 dBm a
tone, so the products are third order there. The spread of S21 from 1 to
15 GHz agrees within 0.2 dB between M and E for every code at every corner.
The model's P1dB sits 0.2 to 0.7 dB below the transistors', because its only
limit is the tanh of the drain current.

Trim decoder
------------

The decoder is four kit standard cells (``rtl/trim_decoder.sv``). Its
Icarus testbenches check every code and every change between codes on the
RTL and on the mapped netlist, and a reset test powers up with the pins
unknown and fails on any unknown or floating output once they are known
(``logic`` bench in ``signoff run signoff/ridgeline.toml``, 0 failures). Placed and routed by the stock OpenROAD flow,
it has a worst slack of 4.43 ns at the slow corner (1.08 V, 125 C) and
4.19 ns at the fast corner (1.32 V, -40 C) against a 10 ns virtual clock with
a 5 % derate, and no routing or DRC violation (``flow`` bench in the same
run). The 15
markers of the KLayout deck's chip-level density and coverage rules are not
counted, because those rules hold for a whole chip after fill.

Typical curves
--------------

Every plot is from the extracted core at code 10 unless stated, made by
``make plots`` from the runs of ``make datasheet-runs``.

.. figure:: s21_codes.png

   S21 for the four trim codes at tt (sparam).

.. figure:: s21_corners.png

   S21 over the four corners (sparam).

.. figure:: match_corners.png

   S11 and S22 over the four corners (sparam).

.. figure:: stability.png

   Least Rollett K over the four codes at tt and at fast_cold, the corner
   with the lowest K (sparam).

.. figure:: group_delay.png

   Group delay of S21 over the four corners (sparam).

.. figure:: p1db.png

   Output against available input power at 10 GHz at tt (p1db).

.. figure:: eye.png

   Eye at the load at 25 Gb/s, PRBS7 with 50 mV incident swing, at tt (eye).

.. figure:: noise_figure.png

   Noise figure over the four corners (noise).

.. figure:: overdrive.png

   Peak voltages across the last gain cell's devices at fast_cold against
   input power (overdrive).

.. figure:: da_core_layout.png

   The drawn core, da_core (164,733 um2, ``signoff run signoff/core.toml``).

What was simulated
------------------

Every figure is an ngspice simulation with the kit's device models at the
four corners, and at tt with 20 fixed-seed mismatch samples. The binding
rows use the capacitance-only extraction of da_core. The lumped coils
(with a Q of 10 at 20 GHz), terminations, decoupling, input DC block and the
decoder's standard cells are simulated as netlists around it. The
specification's crossings (slow and cold at 1.32 V, fast and hot at 1.08 V,
and fast or slow transistors against slow or fast passives) were run once
on each block's shortest bench, outside CI (``make crossings``,
``doc/crossings.rst``).

The following were not simulated:

- wiring resistance and inductance inside da_core, since the extraction
  holds capacitance only, and any electromagnetic model of the coils,
- pads, ESD protection and a package beyond the output bias tee and the
  1 nH bond wire, which is on VDD alone,
- noise in transients (the devices are silent in transient analysis), so
  the eye has no random jitter, and the noise figure comes from ``.noise``
  alone,
- P1dB, eye and noise at codes other than 10, the overdrive at corners other
  than fast_cold, and mismatch at corners other than tt,
- device ageing and reliability beyond the voltage check of the overdrive
  run.

Limitations
-----------

- The -3 dB bandwidth at slow_hot is 8.31 GHz against the specification's
  15 GHz. The rsil terminations reach 67 ohm there, so the backward waves
  return in phase at low frequency and lift S21 at 1 GHz, and the bandwidth
  is measured from that raised level (extracted, sparam bench). The fast,
  hot, 1.08 V crossing gives 14.63 GHz for the same reason (extracted,
  ``make crossings``). A lower termination nominal fails S11 and
  K at fast_cold.
- Some devices run with less than 50 mV of Vds above vdss: the compensation
  tails at code 11 at the slow corners (-11.8 mV at slow_cold, -55.5 mV at
  slow_hot) and the bias replica's cascode at fast_cold (-66.1 mV), from the
  op bench in ``signoff run signoff/ridgeline.toml`` (the extraction leaves
  operating points as the schematic has them). The amplifier's figures above
  include their effect.
- The whole-amplifier start-up bench gives no figure on the extraction,
  because signoff does not rename its probes inside da_core. On the
  schematic it settles in 8751 ns at most (``signoff sim
  signoff/ridgeline.toml startup --schematic``), and the bias generator with
  the amplifier's loads and drain feed settles in 8490 ns at most from
  IREF's arrival (bias_gen bench, schematic, ``signoff sim
  signoff/ridgeline.toml bias_gen --corner slow_cold``).
