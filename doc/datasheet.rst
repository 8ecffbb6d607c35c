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
     - High enables. Low leaves a part that has not been enabled since power-up drawing
       at most 1 uA at typical. After EN falls from operation, the current reaches that
       level only once the coupled pair gates have discharged.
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

The table gives every row of the specification at each corner, from the clean-clone CI
run at eabc99a (signoff run of signoff/pictrio.toml), which the run at c3d4d7e repeated
to the last digit. The gains hold for a part enabled at the supply where it runs. A
supply change after SETTLE has fallen moves the coupled pair gates off their bias and
lowers the gain below the table's figures, until EN is cycled. Every block is its
extracted layout with capacitance only.
The intercept and the gain error are figures of the Verilog-A model, fitted in the same
run from sweeps of the corner's own extracted blocks. A row with one figure is judged at
tt only.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Conversion gain at the corner's supply
     - min 13 dB
     - 17.80 dB
     -
     -
     -
     - extracted
   * - Conversion gain at 1.26 V
     - min 10 dB
     - 17.43 dB
     - 19.92 dB
     - 16.84 dB
     - 12.96 dB
     - extracted
   * - Conversion gain at 1.44 V
     - min 10 dB
     - 17.96 dB
     - 19.89 dB
     - 18.00 dB
     - 13.98 dB
     - extracted
   * - Supply power, LO and RF applied
     - max 13 mW
     - 8.81 mW
     -
     -
     -
     - extracted
   * - SSB noise figure estimate
     - max 15 dB
     - 14.94 dB
     - 16.63 dB (missed)
     - 17.66 dB (missed)
     - 17.86 dB (missed)
     - extracted
   * - IIP3
     - min -8 dBm
     - -12.94 dBm (missed)
     - -13.85 dBm (missed)
     - -14.29 dBm (missed)
     - -8.12 dBm (missed)
     - model
   * - Model gain less transistor gain
     - within 1 dB
     - +0.63 dB
     - -0.13 dB
     - +0.07 dB
     - +0.94 dB
     - model and extracted
   * - IF offset, mean and 3 sigma of 30 samples
     - within 20 mV
     - -4.04 mV to +2.95 mV
     -
     -
     -
     - extracted
   * - Bias error 2 us after a 10 us supply ramp
     - max 2 %
     - 0.85 %
     - 1.31 %
     - 0.91 %
     - 0.99 %
     - extracted
   * - LO buffer bias error after the same ramp
     - max 2 %
     - 0.0004 %
     - 0.0013 %
     - 0.0006 %
     - 0.0002 %
     - extracted
   * - LO buffer loop phase margin
     - min 45 deg
     - 94.4 deg
     - 86.5 deg
     - 90.8 deg
     - 98.2 deg
     - extracted
   * - Load loop phase margin, LO running
     - min 45 deg
     - 58.9 deg
     - 60.7 deg
     - 59.1 deg
     - 62.1 deg
     - extracted
   * - Supply current with EN low, never enabled since power-up
     - max 1 uA
     - 0.0011 uA
     - 0.0003 uA
     - 0.0066 uA
     - 0.080 uA
     - extracted
   * - Bias points within 2 % after EN rises, LO running
     - max 3 us
     - 1.71 us
     -
     -
     -
     - extracted

The stretch rows of the specification (noise estimate at most 12 dB, IIP3 at least
-4 dBm) are missed at every corner with the same figures. The frozen-LO noise states
hold every node within 0.0093 mV of its sample. The next table gives the stage split of
the gain and the supply power at both supply ends, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner and supply
     - Gain
     - Core
     - Back end
     - Lowest section node
     - Power
     - Gate error in window
   * - tt, 1.26 V
     - 17.43 dB
     - 7.05 dB
     - 10.38 dB
     - 0.349 V
     - 7.16 mW
     - 68.9 mV
   * - tt, 1.35 V
     - 17.80 dB
     - 7.30 dB
     - 10.49 dB
     - 0.385 V
     - 8.81 mW
     - 13.1 mV
   * - tt, 1.44 V
     - 17.96 dB
     - 7.48 dB
     - 10.48 dB
     - 0.430 V
     - 10.67 mW
     - 46.4 mV
   * - ss_cold, 1.26 V
     - 19.92 dB
     - 8.05 dB
     - 11.86 dB
     - 0.391 V
     - 5.51 mW
     - 139.1 mV
   * - ss_cold, 1.44 V
     - 19.89 dB
     - 8.77 dB
     - 11.12 dB
     - 0.399 V
     - 8.74 mW
     - 45.1 mV
   * - ss_hot, 1.26 V
     - 16.84 dB
     - 6.34 dB
     - 10.50 dB
     - 0.384 V
     - 7.04 mW
     - 128.8 mV
   * - ss_hot, 1.44 V
     - 18.00 dB
     - 7.06 dB
     - 10.94 dB
     - 0.451 V
     - 10.28 mW
     - 9.7 mV
   * - ff_hot, 1.26 V
     - 12.96 dB
     - 4.87 dB
     - 8.08 dB
     - 0.430 V
     - 9.29 mW
     - 16.6 mV
   * - ff_hot, 1.44 V
     - 13.98 dB
     - 5.23 dB
     - 8.74 dB
     - 0.550 V
     - 13.59 mW
     - 25.6 mV

The gate error is the largest distance of a coupled gate from its searched steady state
inside the measured window, which the gain figures carry (signoff/pending,
gate_window_error).

6. Area
=======

Every block is drawn. The table gives the bounding boxes from the signoff runs of the
blocks' own configurations in the clean-clone CI run at c3d4d7e, where each has zero DRC
errors and an LVS match. The top level is not drawn, so the IP's area is the sum of the
blocks before the wiring between them.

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
main after the transconductor merge, with the mixer core and transconductor extracted and
the other blocks as schematics, and were not repeated with every block extracted. The
totals agree with the power of the conversion_gain runs of that tree within 0.1 mW.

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

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Best figure and reason
   * - noise_figure
     - 14.94 dB at tt, 16.63 dB at ss_cold, 17.66 dB at ss_hot and 17.86 dB at ff_hot
       against 15 dB. The extracted pairs load each section node with 56 fF to 79 fF and
       cost about 1 dB of gain. Attempts in design notes 11.2 and 11.3.
   * - iip3
     - -12.94 dBm at tt to -14.29 dBm at ss_hot on the model, against -8 dBm. The pairs
       and the diode loads at the IF node set it. Three attempts reached at best
       -10.10 dBm at tt for 1 dB less gain (design notes 13.5).
   * - pair_capacitance
     - The transconductor's own row: 56.0 fF to 78.6 fF on each section node against
       50 fF, out of reach by wiring with the chosen couplings (design notes 10.6).
   * - quadrature
     - The I/Q pair is planned (doc/quadrature_plan.rst) and its plan reviewed, but not
       built.
   * - stage_targets
     - The plan's stage budget is missed at ff_hot and 1.26 V (total 12.96 dB against
       14 dB, core 4.87 dB against 5 dB, back end 8.08 dB against 9 dB) and in its
       spread (6.96 dB against 4 dB) and noise target (13.5 dB).
   * - gate_window_error, settle_*, vbg_headroom, lo_duty_margin, if_dc_level,
       noise_lo_harmonics, ready_ss_hot
     - Design findings with their measured figures in signoff/pending: coupled gates up
       to 139 mV off their searched state in the window, a 1 us supply ramp 42.6 % off at
       ss_cold, SETTLE held 90 us to 168 us after power-up, the SETTLE window that can
       stick, no SETTLE latch, the VBG headroom and IF level at the corners, LO duty
       error up to 3.52 %, and the bias points within 2 % only 4.41 us after EN rises at
       ss_hot.
   * - ci_time
     - With every block extracted, the clean-clone CI runs from eabc99a to 83876ff took
       3599 s to 4680 s on 8 cores, and the landing check at 3e122ff 3457 s, against the
       30 minute target.

9. Curves
=========

The plots are drawn by doc/plot_datasheet.py and doc/plot_waveforms.py from the clean-clone CI run at eabc99a,
every block extracted. The two-tone plot is the model at tt, with the fundamental and
the third-order products extrapolated at slopes of 1 and 3 from the lowest level.

.. image:: gain_supply.png

.. image:: noise_corner.png

.. image:: im3.png

.. image:: if_waveform.png

The IF waveform is the differential output of the conversion_gain run at tt over its
measured window.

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

EN low opens the bias reference and pulls every block's bias to its off state. A part
that has not been enabled since power-up then draws 0.0011 uA at tt and at most
0.080 uA at ff_hot (enable bench, EN low from the start, LO idle). After EN falls from
operation the pairs keep conducting on the charge held by their coupled gates, so the
1 uA figure fails at typical until that charge has leaked away through the
pseudo-resistors.

With the LO running, EN rising brings every bias point within 2 % after 1.71 us at tt.
The IF is passed only once SETTLE falls, which came 3.37 us after EN rose at tt
(enable bench settle_us in the clean-clone CI run at 36fd9bf, every block extracted,
whose bias points took the same 1.71 us). The bias points took 4.41 us at ss_hot and
2.81 us at ss_cold (stretch row ready_corners in the clean-clone CI run at e34c46e, core
alone extracted, now `make ready_corners`, listed as ready_ss_hot).

At power-up with EN high, SETTLE holds the fast-settle switches closed while VDD rises and
until the load loop has settled. The table gives the bias error 2 us after supply ramps
of 1 us, 10 us and 100 us, and the time from the end of the ramp until SETTLE falls
(bias_startup, the clean-clone CI run at eabc99a, extracted). Only the 10 us ramp is a
row of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp
     - 10 us ramp
     - 100 us ramp
     - SETTLE falls after
   * - tt
     - 0.91 %
     - 0.85 %
     - 0.89 %
     - 121 us
   * - ss_cold
     - 42.6 %
     - 1.31 %
     - 0.71 %
     - 168 us
   * - ss_hot
     - 4.40 %
     - 0.91 %
     - 0.90 %
     - 157 us
   * - ff_hot
     - 0.94 %
     - 0.99 %
     - 0.95 %
     - 90 us

A 1 ms ramp at tt (make ramp_1ms, schematic) gave 0.51 %, with SETTLE falling 68 us after
the ramp. The 1 us ramp at ss_cold and ss_hot and the long SETTLE hold stay open in
signoff/pending.

12. Simulation time
===================

The longest transient of CI, the measured pass of conversion_gain with the search ahead
of it, simulates 1.80 us at ss_hot in 209 s on one thread (signoff sim on main after
the transconductor merge, mixer core and transconductor extracted), about 116 s for each
1 us with a 20 ps step, within the 5 minutes that the plan allows an extracted 1 us
transient. With every block extracted, in the clean-clone CI run at eabc99a with eight
runs sharing the eight cores, each conversion_gain run took about 500 s to 575 s from its
deck to its log, about 290 s to 320 s for each 1 us, and the EN-rising enable run (5 us)
about 19 minutes. No single-thread timing was taken with every block extracted.
