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
OUTN. Each section node is AC-coupled into a complementary pair with equal NMOS and PMOS
k, biased at its own trip point through pseudo-resistors. Two complementary diode loads
sum the pair currents into OUTP and OUTN, and two nfet_01v8_lvt source followers,
AC-coupled again, drive the IF pins. A self-biased inverter a phase buffers the LO. A
weak-inversion beta multiplier with start-up sets every bias, and a one-shot (SETTLE)
closes fast-settle switches across the coupling bias elements for about 1 us after
power-up and after EN rises.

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

Each block is one xschem schematic, and the top level is hand-written SPICE.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - mixer_core
     - four RF nfet_01v8_lvt sections with their pfet_01v8_lvt loads, 2 pF RF coupling
       with 21 kohm bias resistors, LO coupling with VBP bias resistors
   * - transconductor
     - four complementary pairs (2/0.15 NMOS, 16/0.35 PMOS) behind 0.1 pF and 0.5 pF
       couplings, 0.2 Mohm gate filter resistors, anti-series pseudo-resistors and
       settle switches, two complementary diode loads with enable feet
   * - lo_buffer
     - one self-biased inverter a phase with input coupling, switched feedback resistor
       and footer
   * - bias
     - weak-inversion beta multiplier, start-up, enable, the SETTLE one-shot and the
       replicas for VBN, VBP, VGN, VGP, VBF and VBG
   * - if_buffer
     - 2 pF couplings into two 40/0.5 nfet_01v8_lvt followers with sinks, gate bias from
       VBG with settle switches, standard-threshold drain switches

4. Operating conditions
=======================

Every figure is taken at four corners, listed below. The gain row also runs every
corner at 1.26 V and 1.44 V.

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

5. Performance
==============

The figures below come from one run of ``signoff run signoff/pictrio.toml`` on the
schematic of every block, with estimated wire loads. No block is laid out yet, so no
figure is extracted. The pins are driven through 50 ohm per side, the RF at -30 dBm,
and the gain is taken in one coherent 500 ns window after 200 ns. Figures that miss
their limit are marked, and each is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 16 13 13 13 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Conversion gain at the corner's supply (dB)
     - 13 at tt
     - 16.40
     -
     -
     -
   * - Conversion gain at 1.26 V (dB)
     - 10
     - 15.42
     - 11.93
     - 14.92
     - 12.13
   * - Conversion gain at 1.44 V (dB)
     - 10
     - 16.31
     - 19.03
     - 16.46
     - 11.49
   * - SSB noise figure, estimate (dB)
     - 15
     - 12.97
     - 18.18 (missed)
     - 16.30 (missed)
     - 19.81 (missed)
   * - Power (mW)
     - 13 at tt
     - 9.22
     -
     -
     -
   * - Bias error 2 us after a 10 us ramp (%)
     - 2
     - 0.56
     - 0.36
     - 0.50
     - 0.63
   * - LO buffer bias error after the same ramp (%)
     - 2
     - 1.4e-6
     - 2.2e-6
     - 1.2e-6
     - 1.6e-6
   * - LO buffer loop phase margin (deg)
     - 45
     - 92.2
     - 84.0
     - 88.6
     - 96.9
   * - Supply current with EN low (uA)
     - 1 at tt
     - 0.0008
     - 0.00007
     - 0.0053
     - 0.081
   * - Ready time after EN (us)
     - 3
     - 0.71
     - 1.11
     - 1.11
     - 0.61
   * - IIP3 (dBm)
     - -8 (model)
     - not built
     - not built
     - not built
     - not built

The untrimmed IF offset is 6.87 mV, taken as the larger of the mean plus and minus three
standard deviations over 30 fixed-seed mismatch samples at tt, against a limit of 20 mV.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the output
noise is taken from .noise at 2 MHz with the circuit frozen at 16 instants of the LO
period, averaged, and referred to the source through the transient gain. The image band
is included. The noise that LO harmonics fold in from the source, and flicker noise, are
left out.

The section node figures below show the headroom of the core over the LO cycle in the
same runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner and supply
     - Lowest node (V)
     - LO ripple (mV)
     - Gain (dB)
     - Power (mW)
   * - tt 1.35 V
     - 0.349
     - 356
     - 16.40
     - 9.22
   * - tt 1.26 V
     - 0.455
     - 267
     - 15.42
     - 7.59
   * - tt 1.44 V
     - 0.255
     - 448
     - 16.31
     - 11.03
   * - ss_cold 1.26 V
     - 0.782
     - 134
     - 11.93
     - 6.29
   * - ss_cold 1.44 V
     - 0.509
     - 304
     - 19.03
     - 9.67
   * - ss_hot 1.26 V
     - 0.457
     - 255
     - 14.92
     - 7.79
   * - ss_hot 1.44 V
     - 0.237
     - 442
     - 16.46
     - 11.09
   * - ff_hot 1.26 V
     - 0.286
     - 358
     - 12.13
     - 8.80
   * - ff_hot 1.44 V
     - 0.174
     - 512
     - 11.49
     - 12.62

VBP follows a PMOS diode near its threshold in series with an NMOS diode, so the load's
gate overdrive shrinks at the fast hot corner, where the first replica left the load too
strong (design notes, section 4). At ss_cold and 1.26 V the replica reaches its supply
limit (VBP near 40 mV), the load is strongly on, the LO ripple is small and the gain is
the lowest of the slow corners. At ff_hot and 1.44 V the node reaches 0.174 V at the LO
peak, and 4 of the 16 frozen noise instants there have an RF device out of saturation,
which raises the noise estimate at that corner.

The section node capacitance Cn is 154 fF at 1452 MHz at tt, against the 0.2 pF of the
gain budget, with 5.7 mS of node conductance at the operating point (scratch AC run of
the whole IP from the tt conversion_gain deck of the same run, LO idle, test current
into one section node, which carries its RF device, its load, its wire estimate and its
pair through the coupling).

6. Waveforms
============

The plot below shows the differential IF output over the coherent window and two section
nodes over four LO periods, from the conversion_gain bench of the same run at tt
(schematic).

.. image:: if_waveform.png

7. Enable and start-up
======================

With EN low every block is switched off and the IP draws 0.8 nA at tt. After EN rises
with the LO running, every bias point, pair gate and follower gate is within 2 % of its
value in 0.71 us at tt, and in at most 1.11 us at the other corners. After a 10 us supply ramp with EN high, every bias point is
within 0.63 % 2 us after the ramp ends at all four corners.

8. Area
=======

The mixer core and the transconductor are drawn. The table gives their bounding boxes
from the signoff runs of their own configurations. The LO buffer, the IF buffer and the
bias are not drawn yet.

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
     - 128.8 um
     - 161.3 um
     - 20770 um2

.. image:: mixer_core_layout.png

.. image:: transconductor_layout.png

9. Simulation time
==================

One 1 us transient of the whole IP at tt, with a 20 ps step on one thread, took 53 s
(ngspice 45, schematic; one 1 us pass of the tt conversion_gain deck of the same run).
