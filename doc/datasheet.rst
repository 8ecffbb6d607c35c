.. ---------------------------------------------------------------------------
.. datasheet.rst   Pictrio downconversion mixer datasheet
.. ---------------------------------------------------------------------------

=========================================
Pictrio 1452 MHz downconversion mixer IP
=========================================

1. Description
==============

Pictrio is a double-balanced downconversion mixer for a 1452 MHz DAB receiver on SKY130,
with a 2 MHz IF. It runs from 1.26 V to 1.44 V over -20 C to 85 C, and no transistor
is stacked above another in its signal path.

Each of four sections carries the current of a saturated nfet_01v8_lvt, driven by the
RF, through a pfet_01v8_lvt held in triode. The LO modulates the channel resistance of
that PMOS, so the section node carries the product of the RF current and the LO. The
sections are cross-connected so that RF and LO feedthrough cancel between OUTP and
OUTN. A load loop holds the mean of the four section nodes at a set drop below VDD by
moving the load gate bias VBP, so the core's operating point follows neither process
nor supply. Each section node is AC-coupled into a complementary pair with equal NMOS
and PMOS k, biased at its own trip point through pseudo-resistors. Two complementary
diode loads and a poly resistor between OUTP and OUTN sum the pair currents, and the
pairs are biased so that their Gm follows the same poly's conductance. Two nfet_01v8_lvt
source followers, AC-coupled again, drive the IF pins. A self-biased inverter a phase
buffers the LO. A weak-inversion beta multiplier with start-up sets every bias, and
SETTLE closes fast-settle switches across the coupling bias elements after power-up and
after EN rises, until the load loop has settled.

2. Pins
=======

The IP has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.26 V to 1.44 V, nominal 1.35 V
   * - EN
     - input
     - high enables; low leaves the IP drawing at most 1 uA at typical
   * - RFP, RFN
     - input
     - 1452 MHz from a 100 ohm differential source, AC-coupled on chip
   * - LOP, LON
     - input
     - 1450 MHz, 0 dBm available from 100 ohm differential, AC-coupled on chip, applied
       before EN rises
   * - IFP, IFN
     - output
     - 2 MHz, each pin loaded by 1 pF in parallel with 10 kohm to VSS

3. Blocks
=========

The IP is made of five blocks. Each is one xschem schematic and is drawn in Magic by a
short Tcl script, and the top level is hand-written SPICE. Every bench simulates the
extracted netlist (capacitance only) of every block.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Block
     - View
     - Contents
   * - mixer_core
     - drawn
     - four 80/0.18 nfet_01v8_lvt RF devices and four 60/0.35 pfet_01v8_lvt loads in
       common centroid with dummies, 2 pF RF and 1 pF LO couplings with 21 kohm bias
       resistors, and four 50 kohm sense resistors that form SECM for the load loop
   * - transconductor
     - drawn
     - four complementary pairs (5/0.25 NMOS, 18/0.35 PMOS) behind 0.4 pF and 0.8 pF
       couplings, 0.2 Mohm gate filter resistors, anti-series pseudo-resistors and
       settle switches, two complementary diode loads, an 8.7 kohm poly load resistor
       and 1 pF second-harmonic filters
   * - lo_buffer
     - drawn
     - one self-biased inverter a phase (88/0.35 PMOS, 20/0.15 NMOS) with input coupling,
       switched feedback resistor and footer
   * - bias
     - drawn
     - weak-inversion beta multiplier, start-up, enable, the load-loop amplifier, the
       SETTLE logic and the replicas for VBN, VBP, VGN, VGP, VBF and VBG
   * - if_buffer
     - drawn
     - 2 pF couplings into two 40/0.5 nfet_01v8_lvt followers with sinks, gate bias from
       VBG with settle switches, standard-threshold drain switches

4. Operating conditions
=======================

Every figure is taken at four corners, listed below. The gain row also runs every
corner at 1.26 V and 1.44 V. Each bench feeds the pins through 50 ohm per side and loads
each IF pin with 1 pF and 10 kohm to VSS.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.35 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.26 V
     - -20 C
     - high
   * - ss_hot
     - ss
     - 1.26 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.44 V
     - 85 C
     - low

5. Results
==========

@RESULTS@

6. Area
=======

Every block is drawn. The table gives the bounding boxes from the signoff runs of the
blocks' own configurations in @RUN@, where each has zero DRC errors and an LVS match.
The top level is not drawn, so the IP's area is the sum of the blocks before routing
between them.

.. list-table::
   :header-rows: 1

   * - Block
     - Width
     - Height
     - Area
   * - mixer_core
     - 108.0 um
     - 98.4 um
     - 10630 um2
   * - transconductor
     - 121.1 um
     - 165.7 um
     - 20073 um2
   * - lo_buffer
     - 75.6 um
     - 56.7 um
     - 4286 um2
   * - if_buffer
     - 54.1 um
     - 93.6 um
     - 5066 um2
   * - bias
     - 117.6 um
     - 126.9 um
     - 14931 um2
   * - sum
     -
     -
     - 54986 um2

.. image:: mixer_core_layout.png

.. image:: transconductor_layout.png

.. image:: lo_buffer_layout.png

.. image:: if_buffer_layout.png

.. image:: bias_layout.png

7. Power by block
=================

The table gives the supply power of each block with the LO at 0 dBm and the RF idle,
averaged over 500 ns after 2 us, from bench/power_blocks.sp (`make power_blocks`, which
feeds each block through its own 0 V source). The runs are signoff sim at each corner on
main after the transconductor merge, with both drawn blocks extracted. The totals agree
with the power of the conversion_gain runs within 0.1 mW.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (mW)
     - ss_cold (mW)
     - ss_hot (mW)
     - ff_hot (mW)
   * - lo_buffer
     - 2.03
     - 1.22
     - 1.45
     - 3.21
   * - mixer_core
     - 5.26
     - 3.28
     - 4.49
     - 8.35
   * - transconductor
     - 1.18
     - 0.89
     - 0.85
     - 1.38
   * - if_buffer
     - 0.38
     - 0.19
     - 0.33
     - 0.61
   * - bias
     - 0.19
     - 0.10
     - 0.16
     - 0.31
   * - total
     - 9.03
     - 5.68
     - 7.27
     - 13.87

The mixer core takes 58 % to 62 % of the power at every corner, and the LO buffer
most of the rest.

8. Open rows
============

Every row below stands in signoff/pending with its reason and best figure, and is still
run and printed by CI.

@OPEN@

9. Curves
=========

@CURVES@

10. Model
=========

The Verilog-A model (model/pictrio.va) has the pins of the IP. Each section node stores
charge, Cn dV/dt = iP - iN, with the RF device and load currents fitted from DC sweeps of
one section with its node forced, and the pair currents and diode load voltages fitted
over the whole window that the LO ripple drives them across. The model bench fits every
parameter from sweeps of the corner's own extracted blocks and runs the model beside the
transistors at each corner. The intercept row is judged on the model, and the model's
gain is held within 1 dB of the transistors; both are in the results table.

The longer sweeps run outside CI as make targets. The table gives the model gain against
the LO power, with the LO swing fitted again at each power, and the model intercept at
0 dBm (make model_sweeps at 8c0a0a4, model fitted on the extracted mixer core and
transconductor with the other blocks as schematics, model figures).

.. list-table::
   :header-rows: 1

   * - LO power
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - -6 dBm
     - 17.57 dB
     - 17.36 dB
     - 16.57 dB
     - 13.60 dB
   * - -3 dBm
     - 18.19 dB
     - 19.22 dB
     - 17.44 dB
     - 14.26 dB
   * - 0 dBm
     - 18.60 dB
     - 20.41 dB
     - 17.87 dB
     - 14.65 dB
   * - +3 dBm
     - 18.81 dB
     - 20.96 dB
     - 18.09 dB
     - 14.89 dB
   * - IIP3 at 0 dBm
     - -13.21 dBm
     - -13.42 dBm
     - -14.62 dBm
     - -8.26 dBm
   * - IM3 slope, -65 dBm to -55 dBm
     - 3.02
     - 2.98
     - 3.04
     - 3.11

The gain stays above 10 dB from -6 dBm to +3 dBm of LO at every corner. The intercept is
set by the back end: with only the pairs nonlinear the model reads -10.5 dBm at tt, with
only the diode loads -10.1 dBm and with only the core -6.6 dBm. A two-tone run on the
transistors (make iip3_transistors at 6f9ba15, the -35 dBm level) reads about -14.5 dBm
at tt. The design notes
(section 13) hold the whole LO sweep, the stage split and the attempts on the
intercept.

11. Enable and start-up
=======================

@ENABLE@

12. Simulation time
===================

The longest transient of CI, the measured pass of conversion_gain with the search ahead
of it, simulates 1.80 us at ss_hot in 209 s on one thread (signoff sim on main after
the transconductor merge, both drawn blocks extracted), about 116 s for each 1 us with a
20 ps step, within the 5 minutes that the plan allows an extracted 1 us transient.
