.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

====================
Pictrio design notes
====================

Each note records a failure met while designing, its cause and its fix. Figures come
from schematic simulations at tt, 1.35 V and 27 C unless a note says otherwise. Runs
marked scratch used ideal bias sources or an ideal LO in place of the blocks that did not
exist yet, and are not part of the project.

1. Transconductor
=================

1.1 PMOS diode load and unequal pair currents
---------------------------------------------

The first cut (scratch, four sections with ideal LO at the load gates) had pairs carrying
unequal NMOS and PMOS currents into a PMOS diode load. With 0.42 V of LO ripple at the
pair gates the devices rectified the ripple, OUTP rose from 0.90 V to 1.24 V and the
differential gain to OUTP was -0.2 dB. The pairs are now equal-k complementary inverters
biased at their own trip point, loaded by complementary (NMOS and PMOS) diodes with equal
k. The current of such a pair is odd about its bias, so a symmetric ripple leaves no DC,
and the load is linear while both of its devices conduct. The same scratch run then gave
15.8 dB to OUTP with OUTP at 0.82 V.

1.2 Pseudo-resistor wells at VDD
--------------------------------

With the wells of the pseudo-resistors and of the fast-settle switches on VDD, the
junction leakage of their diffusions into the well outweighed the pseudo-resistor and
pulled every pair gate to 1.14 V to 1.26 V at the operating point. OUTP fell to 0.13 V.
Each well now sits on the device's own source, on the bias side for the switches, so the
leakage flows toward the bias. The gates then sat within 10 uV of VGN and VGP.

1.3 Noise of the load enable foot
---------------------------------

The first enable foot under each NMOS diode load was a 4/0.15 nfet_01v8 at a gate voltage
of only VGN. Its channel noise was the largest single contributor in the frozen-LO
noise run (10.7 nV/sqrt(Hz) at the IF output of 17.8 nV/sqrt(Hz)). It is now 20/0.15.

1.4 Settle switches
-------------------

The first fast-settle switches were 0.42/0.15 pfet_01v8. At ss -20 C and 1.26 V, with
high resistor and capacitor corners, a standard-threshold PMOS barely conducts at VGP
(0.62 V) or at VBG (0.92 V), so 2 us after the supply ramp the follower gates were
still 20 % and the PMOS pair gates 3 % from their final values (bias_startup at
ss_cold). Low-threshold switches of 2/0.35 and 4/0.35 then settled that corner to
1.4 %, but their channel charge, released when SETTLE falls, moved the 0.1 pF NMOS pair
gates by 1.3 % at tt and 2.3 % at ff 85 C, and the follower gates by 2.8 %. The
switches are now the smallest pfet_01v8_lvt (0.42/0.35 at the pair gates, 1/0.35 at
the follower gates), with their wells on the bias side. The largest error 2 us after
the ramp is then 0.64 % (ff_hot) at the four corners.

1.5 Ripple pumping through the settle switches
----------------------------------------------

With the LO running, a low-threshold settle switch that is off still conducts a little
at the ripple peaks, and its drain junction forward-biases into the well on the bias
side. In a transconductor-only scratch run with 0.4 V of ripple at the section nodes,
the NMOS pair gates drifted by 2.3 mV/us with 2/0.35 switches and 1 mV/us with
0.42/0.35 switches, against 0.07 mV/us with no switch at all. The anti-series
pseudo-resistors on their own do not pump. The drift runs for the milliseconds that the
pseudo-resistors take, so the long-term bias point of the pair gates with the LO running
is not yet shown by any bench. Tying the switch wells or a parallel NMOS to a rail
instead put ngspice's junction gmin (1e-12 S) against the 2 Tohm pseudo-resistor and
moved the gates by 0.2 V to 0.33 V at the operating point, so that is no fix either.

1.6 Settle switches rectify the LO ripple
-----------------------------------------

The enable bench at tt read 3.41 us for ready, the end of its 4 us run, because every
pair gate sat 10 % to 11 % below its bias after EN rose with the LO running. While
SETTLE is high, the 0.42/0.35 switch is a triode channel with the 0.4 V LO ripple of
the section node across it. Its current is odd in the drain voltage only to first
order, so a zero mean current needs the gate to shift by about a^2/(4 Vov), here 0.11 V
with a = 0.4 V and Vov = 0.4 V. The gates then held that shift after SETTLE fell, and
OUTP rose to 0.98 V. A 0.2 Mohm res_high_po (0.35/213) now sits between each gate and
its switch and pseudo-resistors. At 1.45 GHz it leaves the switch about a tenth of the
ripple, and the node behind it is filtered by its own capacitance. In a scratch copy
of the enable run at tt the NMOS gates then settled within 0.2 % and the PMOS gates
within 0.5 % of their bias, and OUTP to 0.69 V. After SETTLE falls the PMOS pair gates
still drift down by about 1 mV/us and the follower gates up by about 2 mV/us. The same
scratch run with reltol 1e-4, or with a 10 ps step, gave the same drift within 30 %, so
it is not a step-size effect. Its cause is not yet found, and its end point, milliseconds
later, is not shown by any bench.

The resistors' own capacitance costs some gain and noise. In the full sign-off run on the
schematic, the gain at tt fell from 16.77 dB to 16.52 dB and at ff 85 C and 1.26 V from
7.77 dB to 7.45 dB, and the noise estimate at tt rose from 12.70 dB to 12.94 dB, while
ready at tt fell from 3.41 us (the end of the run) to 0.81 us.

2. Mixer core and IF buffer
===========================

2.1 Section node margin
-----------------------

With VBP at 0.35 V and the LO buffer's full swing on the load gates (scratch, ideal bias),
the section nodes fell to 0.16 V at the LO peak, below the RF device's saturation
voltage. At 0.30 V the lowest node was 0.29 V and the gain rose by 1.5 dB to 16.1 dB,
so the bias targets VDD - VBP near 1.05 V.

2.2 Follower gain
-----------------

A 20/1 follower lost 2.3 dB into 10 kohm and 1 pF. A 40/0.5 follower keeps the same
20 um2 for offset and loses 1.6 dB.

3. Benches
==========

3.1 Coupling capacitors start at the wrong charge
-------------------------------------------------

Started from the operating point alone, the section nodes settle about 0.15 V lower once
the LO runs, and the pair-gate coupling capacitors carry that step for milliseconds. In
scratch, OUTP moved from 0.80 V to 1.12 V and the gain to OUTP fell to 5.6 dB. Every LO
transient now runs twice, the second pass starting the section nodes at their measured
mean with ``.ic``.

3.2 Hold branches that were not open
------------------------------------

The frozen-state holds of the noise deck were first open through 1 Tohm to a 0 V source.
The pseudo-resistors are of the same order near zero bias, so the holds dragged the pair
gates down during the gain transient, which then read -29 dB. The holds are now 10 Pohm,
and each hold source is first set to its node's operating point.

3.3 RF in the first pass
------------------------

The first pass ran with the RF on. Over its 200 ns averaging window the 2 MHz IF does
not average out, so the section means of opposite sections differed by 43 mV and the
coupling capacitors of pairs 1 and 4 started 37 mV apart. In the frozen-LO noise states
that asymmetry turned the common noise of the bias reference into output noise, and the
estimate read 25.7 dB at tt. The first pass now runs with the RF idle, and the RF
starts in the measured pass. The estimate then read 12.7 dB.

3.4 OUTP starting charge and the offset
---------------------------------------

OUTP and OUTN drive the follower couplings, so their starting charge sets the IF DC for
milliseconds. Taken from the first pass, where the pair gates still carry the wrong
charge, OUTP was off by up to 0.3 V and the 30-sample offset read 19.5 mV sigma. A
short second pass, with the section nodes already right, now gives the OUTP and OUTN
means for the measured pass. The offset then read 4.7 mV at 3 sigma (signoff sim
offset at tt, schematic).

3.5 LO loop bench load
----------------------

The lo_loop bench loaded each buffer output with two 16x16 couplings and two 19 um bias
resistors, one per load PMOS, and no wire capacitance, while mixer_core drives both load
PMOS of a phase from one 22x22 coupling with one 20 um resistor, 20 fF on the gate node
and 30 fF on the buffer output. The bench now copies the core. The phase margin moved
from 91.6 deg to 92.2 deg at tt and from 81.3 deg to 84.0 deg at ss_cold (signoff sim
lo_loop at all four corners, schematic).

4. Gain at the fast hot corner
==============================

4.1 First attempt: VBP replica current
--------------------------------------

With the VBP replica fed 17.5 uA (VDD - VBP = 0.99 V at tt), the section nodes fell to
0.12 V at tt and 0.08 V at tt 1.44 V. Feeding it 21 uA (VDD - VBP = 1.06 V at tt) gave
16.7 dB at tt with the node at 0.28 V or more, but only 7.8 dB at ff 85 C and 1.26 V
and 10.3 dB at 1.44 V (signoff sim conversion_gain at ff_hot, schematic). A scratch
scan with VBP forced showed the best VDD - VBP near 0.85 V at ff 85 C and 1.26 V
(12.6 dB), 0.9 V to 0.95 V at 1.44 V (13.0 dB), and 1.05 V to 1.1 V at tt and at both
slow corners. The replica gives 1.00 V and 1.04 V at ff 85 C: its PTAT feed current
and its strong inversion raise its overdrive by about 0.1 V at 85 C, while the load's
overdrive must stay near the LO amplitude at the gate. The gain row therefore stays
open at ff_hot. A replica that holds the load overdrive constant (a near-threshold
PMOS diode plus a temperature-flat shift of about 0.63 V) is the next step.

4.2 Second attempt: near-threshold replica and resistor shift
-------------------------------------------------------------

A 10/0.35 PMOS diode at about 1 uA/um in series with 63 kohm of res_high_po, both
carrying 10 uA from the reference, was meant to give the load's threshold plus a fixed
0.63 V (scratch, ideal LO source replaced by the LO buffer, plain process sections).
The reference current rises by 10 % to 25 % at 85 C and by 7 % from 1.26 V to 1.44 V,
so the shift grew to 0.84 V and VDD - VBP reached 1.03 V at ff 85 C and 1.26 V and
1.12 V at 1.44 V. The gain there was 8.0 dB, and at ss -20 C the node fell to 0.03 V
(15.6 dB). The attempt was dropped. The shift needs a source that does not grow with
temperature, and the reference needs better supply rejection.

4.3 Third attempt: threshold-tracking VBP replica
-------------------------------------------------

The replica is now a 40/0.35 pfet_01v8_lvt diode at about 0.5 uA/um, near the load's
threshold, in series with a 2/0.15 nfet_01v8_lvt diode at about 10 uA/um, both carrying
the 21 uA of the VBP sink. Both drops fall at 85 C and in the fast process, so the load's
overdrive shrinks where the first replica left it too strong. At DC (whole IP, LO idle)
VDD - VBP is 1.074 V at tt, 0.855 V at ff 85 C and 1.26 V, 0.881 V at 1.44 V and
1.091 V at ss 85 C. The full sign-off run on the schematic (signoff run
signoff/pictrio.toml) gave a worst gain of 11.49 dB at ff_hot and 1.44 V, 12.13 dB at
1.26 V, and 16.40 dB at tt, so the gain row is met at every corner on the schematic.

Two costs remain. Two thresholds in series spread more over process and temperature
than the load's one: at ss -20 C and 1.26 V the replica asks for more than the supply,
VBP sits at 41 mV with the sink in triode, and the gain there is 11.93 dB (20.35 dB with
the first replica). A scratch DC scan of the diode widths and of standard-threshold
shift devices (21 pairs, six corner and supply points) found no pair that lowers
ss -20 C and 1.26 V enough while keeping ff 85 C near 0.85 V: the lowest, 1.136 V, came
with 0.725 V at ff 85 C. At ff 85 C and 1.44 V the node
reaches 0.174 V at the LO peak, and the noise estimate there rose from 17.39 dB to
19.81 dB, with 4 of 16 frozen instants out of saturation; at ss -20 C it rose from
12.51 dB to 18.18 dB with the lower gain. The noise row was already missed at both hot
corners and stays listed. A replica whose drop follows one threshold plus a
temperature-flat shift remains the better target for the noise row.

3.6 Scratch runs without the simulator start-up file
-----------------------------------------------------

A scratch scan of the section drop against a forced VBP ran the sign-off decks with
plain ``ngspice -b`` outside the sign-off run folder, so the start-up file that the
sign-off command writes (``ngbehavior=hsa`` among its lines) was not read. The kit's
models then gave different operating points: at ff 85 C and 1.26 V the same deck read
7.88 dB and a section mean of 0.70 V, against 11.99 dB and 0.845 V in the sign-off run.
That scan is void and its figures are not used. Every scratch run now takes the start-up
file of a sign-off run folder beside its deck.

5. Load loop
============

5.1 Amplifier and reference
---------------------------

The VBP replica of note 4.3 is replaced by a symmetrical current-mirror OTA with an
NMOS input pair, which compares SECM (the mean of the four section nodes through four
50 kohm resistors and 1 pF) with SREF, and drives VBP. SREF sits D below VDD, where D is
a copy of the weak-inversion reference current in a 91 kohm res_high_po, so D follows
the reference's PTAT voltage and cancels the sheet resistance. The load gates' own
capacitance behind their 21 kohm resistors is the dominant pole, so no capacitor is
added. Figures of the load_loop bench (frozen LO, 16 instants, schematic): phase margin
82.0 deg at tt (1.71 MHz), 83.2 deg at ss_cold, 81.7 deg at ss_hot and 81.8 deg at
ff_hot. The DC loop gain is only about 32, so SECM - SREF reads +0.3 mV at tt and up to
-6.4 mV at ss_cold with the LO running.

D (DC, LO idle, scratch) is 0.401 V at tt and 1.35 V, 0.279 V at ss -20 C and 1.26 V,
0.444 V at ss 85 C and 1.26 V, and 0.545 V at ff 85 C and 1.44 V. The choice of D is
not closed: the scan that was meant to choose it is void (note 3.6) and has not been
repeated.

5.2 Mirror finger widths
------------------------

A 2/1 output finger against a 4/1 diode finger gave a mirror ratio of 0.61 instead of
0.5 and put SECM 21 mV below SREF (scratch DC operating point at tt). Every mirror now
uses equal finger widths, with the ratio set by the finger count, and the error fell to
1.3 mV.

5.3 Output ratio and settling
-----------------------------

With a 1:2 output mirror the loop settled with a time constant of about 200 ns at tt and
260 ns at ss_cold (scratch transient with the LO running). A 1:1 output doubles slew and
bandwidth, and the margin stays near 82 deg.

5.4 Longer mirror channels
--------------------------

Mirrors of L 2 halved the DC error with the LO idle (ff_hot 12.1 mV to 5.7 mV) but
raised it with the LO running (ss_hot 5.2 mV to 10.3 mV, tt 0.3 mV to 4.5 mV) and cost
about 3 deg of margin, so L 1 was kept. Cascodes do not fit a VBP range of 0.1 V to
VDD - 0.4 V.

5.5 Benches with the loop
-------------------------

The two-pass start pinned the section nodes with ``.ic`` but left SECM, VBP and the
amplifier nodes free, so VBP railed in the measured pass and the gain read -8.3 dB at
ss_cold (review case V3). The first pass now runs 600 ns, long enough for the loop to
move VBP from its LO-idle value (0.51 V to 0.31 V at tt), and the measured passes start
SECM, VBP and the four amplifier nodes at their means over its last 100 ns. The gain at
ss_cold then read 19.22 dB at 1.26 V and 19.73 dB at 1.44 V, and the offset row 6.26 mV
(signoff sim at ss_cold and at tt, schematic). Over the 30 mismatch samples VBP ranges
from 0.12 V to 0.42 V and the section means by about 30 mV sigma, because the
amplifier's input offset moves D.

5.6 Steady-state search of the coupled gates
--------------------------------------------

A search that holds each coupled gate through a damped inductor and moves it by secant
until its bias network carries no mean current did not converge in 8 steps at tt. The
circuit itself still settles over about 300 ns (the LO buffer output and the load gates
with a 70 ns time constant), each step's own charge swamps a mean current of 1 nA over a
20-period window unless the step runs about 45 ns, and the PMOS pair gates carry 1 nA to
1.5 nA nearly independently of the gate over 400 mV, so their end point is far from the
bias. The search is not in the benches.

5.7 Back end with a load resistor (trial, not merged)
-----------------------------------------------------

A trial of the back end with the open-loop VBP replica put about 8.7 kohm of
res_high_po between OUTP and OUTN, 5/0.25 and 18/0.35 pairs on 20 uA replicas
(1.4 mS to 1.9 mS a pair), 1.5/0.35 over 0.42/0.25 diode loads and 1 pF from OUTP and
OUTN to VSS. Its back end read 9.11 dB to 13.12 dB over the four corners and both supply
ends (first cut 6.65 dB to 12.90 dB), the gain 17.63 dB and the noise estimate 11.73 dB
at tt, and power 9.43 mW at tt (signoff sim, schematic). Three failures were met on the
way. At 50 uA to 75 uA replicas the ripple peaks drove both pair devices into triode and
the back end read 7.3 dB at tt. With the ripple present the NMOS pair carried 31 uA more
than the PMOS pair, the PMOS diode load took the difference, and its conductance held
the back end at 7.4 dB until the VGP replica was raised by 10 %. The second LO harmonic
of the pair currents swung OUTP by 188 mV at 2.9 GHz, which the 1 pF capacitors cut to
25 mV. The trial was not merged before the load loop, and the resistor carries only about
56 % of the load conductance at ff 85 C and 1.44 V, short of the two thirds planned.

5.8 Back end on the loop-held core
----------------------------------

The back end of note 5.7 was merged onto the loop-held core unchanged. Its pairs,
replicas and load resistor did not need new sizes: with the section nodes held by the
loop the back end reads 9.0 dB to 13.3 dB over the four corners and both supply ends.
The figures below come from `signoff sim` of conversion_gain on the schematic, one run
per corner, each with both supply ends.

.. list-table::
   :header-rows: 1

   * - Point
     - Core
     - Back end
     - Total
     - Lowest section node
     - LO ripple at the pairs
     - Power
   * - tt, 1.35 V
     - 6.37 dB
     - 11.69 dB
     - 18.06 dB
     - 0.261 V
     - 415 mV
     - 9.41 mW
   * - tt, 1.26 V
     - 6.16 dB
     - 11.26 dB
     - 17.42 dB
     - 0.247 V
     - 382 mV
     - 7.68 mW
   * - ss -20 C, 1.26 V
     - 6.20 dB
     - 11.70 dB
     - 17.90 dB
     - 0.413 V
     - 297 mV
     - 6.37 mW
   * - ss -20 C, 1.44 V
     - 6.73 dB
     - 13.34 dB
     - 20.07 dB
     - 0.390 V
     - 373 mV
     - 9.90 mW
   * - ss 85 C, 1.26 V
     - 5.63 dB
     - 10.89 dB
     - 16.52 dB
     - 0.173 V
     - 413 mV
     - 7.79 mW
   * - ss 85 C, 1.44 V
     - 6.09 dB
     - 11.61 dB
     - 17.70 dB
     - 0.186 V
     - 488 mV
     - 11.30 mW
   * - ff 85 C, 1.26 V
     - 4.64 dB
     - 9.01 dB
     - 13.65 dB
     - 0.170 V
     - 435 mV
     - 8.81 mW
   * - ff 85 C, 1.44 V
     - 5.11 dB
     - 9.74 dB
     - 14.85 dB
     - 0.226 V
     - 491 mV
     - 12.95 mW

The noise estimate (noise bench, schematic, at each corner's own supply) fell from
12.15 dB to 9.98 dB at tt and from 18.80 dB to 11.68 dB at ff 85 C, and reads 10.53 dB at
ss -20 C and 13.29 dB at ss 85 C, so the noise row is met at every corner on the
schematic. Three stage targets are still missed: the core at ff 85 C and 1.26 V
(4.64 dB against 5 dB), the lowest section node at ss 85 C and ff 85 C, and the total
gain's spread (13.65 dB to 20.07 dB, 6.4 dB against 4 dB).

5.9 SETTLE with the load loop
-----------------------------

SETTLE is now held by three busy inputs: a capacitor slope detector on VDD (2 pF), the
start-up, and a window comparator of about +-27 mV on SECM - SREF. A hold of about 1 us
at 55 nA into 0.1 pF follows the last of them. The window is wider than the plan's 5 mV
because the loop's own DC error with the LO running reaches 6.4 mV at ss -20 C. With EN
rising and the LO running, ready_us reads 1.41 us at tt (enable bench, schematic,
against 4.41 us before the rework), so the ready row is met again.

Two costs remain. After a 1 us supply ramp at ss -20 C the load loop swings SECM to about
0 V and the PMOS pair gates are still 8.5 % off 2 us after the ramp (error_1us_pct,
bias_startup bench on main; 3.5 % on the rework's own branch before the back end went in).
The 10 us ramp of the row reads 0.31 % there. At ss -20 C the slope detector's trip node
recovers only about 147 us after each ramp (a scratch copy of the bias_startup deck with
its start-up file, writing the SETTLE inputs), so SETTLE stays high that long on power-up
at the cold corner. This keeps the coupled gates at their bias and costs no figure, but it
is longer than the planned hold.

6. Crossings and mismatch
=========================

6.1 Corner crossings
--------------------

Each block's shortest bench ran once at three crossings outside the signed-off corners,
from bench/crossings.toml by `make crossings` (schematic, main after the back end and
SETTLE merges). The conversion_gain bench covers mixer_core, transconductor and if_buffer,
bias_startup and enable cover bias, and lo_loop covers lo_buffer.

.. list-table::
   :header-rows: 1

   * - Crossing
     - lo_loop margin
     - load_loop margin and error
     - Bias error, 10 us ramp (1 us ramp)
     - Ready, EN low current
     - Gain at 1.26 V and 1.44 V
   * - ss -20 C, 1.26 V, low R and C
     - 81.2 deg
     - 84.6 deg, -17.5 mV
     - 0.31 % (1.84 %)
     - 1.81 us, 0.00008 uA
     - 16.79 dB, 18.40 dB
   * - ff 85 C, 1.26 V, high R and C
     - 96.8 deg
     - 79.6 deg, +29.9 mV
     - 0.58 % (0.58 %)
     - 1.31 us, 0.075 uA
     - 1.36 dB (missed), 16.28 dB
   * - ss 85 C, 1.44 V, high R and C
     - 91.0 deg
     - 79.9 deg, +6.7 mV
     - 0.48 % (0.48 %)
     - 1.61 us, 0.0066 uA
     - 16.52 dB, 17.70 dB

Every bench ran to its end. One row is missed: at ff 85 C and 1.26 V with high resistors
and capacitors the gain reads 1.36 dB, with the core at 5.43 dB and the back end at
-4.07 dB. The pair gates swing from 0.09 V to 1.10 V (NMOS) and from 0.22 V to 1.21 V
(PMOS) around means of 0.716 V and 0.839 V, against 0.741 V and 0.794 V at ff_hot with
low resistors. The high resistors lower the reference current and with it the pair
currents, so the pairs sit closer to cut-off while the LO ripple at their gates
(474 mV) is unchanged, and both devices spend most of the LO cycle off or in triode. The
same back-end collapse appears under mismatch (note 6.2).

The load loop's DC error reaches +29.9 mV at this crossing, beyond the +-27 mV window of
the SETTLE comparator, although the enable bench there still reads ready after 1.31 us.

6.2 Gain over mismatch
----------------------

conversion_gain with ten fixed-seed mismatch samples at tt (stretch row gain_mismatch,
schematic) gave 17.3, 17.7, 17.9, 18.1, 17.9, 18.4, 17.7, 4.2, 17.6 and 0.07 dB. In
samples 8 and 10 the core is normal (7.1 dB and 5.3 dB) and the back end collapses to
-3 dB and -5 dB. In sample 10 the NMOS pair gates sit 30 mV to 38 mV above nominal, the
PMOS pair gates 6 mV to 12 mV below, and the supply current rises from 6.97 mA to
8.65 mA, so the VGN and VGP replicas (1.25/0.25 and 4.5/0.35, about 10 mV and 9 mV sigma
of threshold) move every NMOS pair against every PMOS pair, and the small diode loads
cannot hold OUTP and OUTN while the ripple drives the pairs. The same two samples fail at
ss 85 C (1.58 dB and 4.40 dB). The section means spread from 0.872 V to 0.988 V over the
samples at tt (nominal 0.943 V), mostly in common, because the load-loop reference and
amplifier offsets move D.

6.3 Ramp of 1 ms
----------------

`make ramp_1ms` at tt (schematic, main after the merges) gave a bias error of 0.51 % 2 us
after the ramp, with SETTLE falling 68 us after the ramp ended. The same run read
0.51 % for the 1 us, 10 us and 100 us ramps, and SETTLE fell about 96 us after each
of them, because the slope detector's trip node recovers slowly at tt as well as at
ss -20 C (note 5.9).

7. Steady state of the coupled gates
====================================

7.1 The gate hold measured the section node
-------------------------------------------

The search of note 5.6 held each pair gate and read the held current. That current is the
coupling capacitor's, 0.81 pF times the drift of the section node, which still moves by
about 15 mV/us in the second pass: over 200 ns to 300 ns the PMOS gate hold carried
8.19 nA against 8.50 nA for Cc dV/dt, and 6.46 nA against 6.90 nA with the gate held
200 mV below its bias (scratch copies of the tt run deck, real IP, ideal holds). The bias
network itself carries femtoamperes. The pending finding pair_gate_drift, about 1 mV/us
after SETTLE, is the same section-node drift seen through Cc/(Cc + Cg), and not a drift of
the bias network.

7.2 Search on the filter nodes
------------------------------

bench/steady_state.sp holds, through damped inductors that are open at the LO, the filter
node between each gate filter resistor and its pseudo-resistor, and the node between the
pseudo-resistor's two halves. It reads each network's static current from the device
models (channel and junction currents averaged over whole LO periods, so no charging
current enters) and moves both nodes of a network by a Newton step built from each
device's own secant, for at most 10 steps of 40 LO periods. A per-node secant seeded with
2 pS to 3 pS diverged at 85 C, where the networks conduct far above the simulator's
junction conductance floor, and holding the filter node alone let the follower's inner
node stay where start-up had left it. A 1 mV first probe, a 10 mV step limit, half steps on
a sign change and joint steps per network fixed both.

7.3 Settle switches rectify at 85 C
-----------------------------------

The search found the pair gates at ff 85 C shifted by -12.8 mV (NMOS) and -27.7 mV (PMOS)
from their bias. When the filter node rises above the bias it becomes the off settle
switch's source and conducts exponentially more, and when it falls the current saturates,
so the switch rectifies the 95 mV of ripple left at the filter node. A 20 fF MIM from each
filter node to its own bias line cuts the shift to -0.47 mV and -1.22 mV; 53 fF cut it to
0.2 mV but cost 0.7 dB, because through the filter resistor it loads the gate at the IF.
From the searched state the 20 fF capacitors are worth +0.50 dB at ff 85 C and 1.44 V and
+1.02 dB at 1.26 V (signoff sim of the steady_state and conversion_gain benches,
schematic). The largest remaining shift is a follower gate's, which has no filter
resistor: 2.66 mV at tt, 0.16 mV at ss -20 C, 1.16 mV at ss 85 C and 2.23 mV at ff 85 C.

7.4 Gain from the searched state
--------------------------------

conversion_gain now starts from the searched state: the search, then a 100 ns pass whose
pair-gate means correct their starts for the shift that the ripple on the gates'
nonlinear capacitance makes within nanoseconds, then the OUTP pass and the measured pass.
It prints gate_shift_mv and gate_error_mv, the largest miss of a gate's mean in the
measured window against its searched value. The search costs about 1.3 CPU minutes a
supply point. noise and offset still start from the two-pass state.

8. Core over corners
====================

8.1 Choice of the load-loop drop
--------------------------------

The drop D was scanned with the 40/0.15 RF devices and the PTAT D of note 5.1
(`signoff sim` of conversion_gain at every corner and both supply ends, schematic, before
the steady-state search went in). Each cell gives the core gain, the total gain and the
lowest section node.

.. list-table::
   :header-rows: 1

   * - RSREF length (D at tt)
     - tt 1.35 V
     - ss -20 C 1.26 V
     - ss 85 C 1.26 V
     - ff 85 C 1.26 V
     - ff 85 C 1.44 V
   * - 66 um (0.31 V)
     - 5.08, 16.92 dB, 0.507 V
     - 4.37, 7.81 dB, 0.608 V
     - 4.82, 16.19 dB, 0.405 V
     - 4.24, 13.62 dB, 0.405 V
     - 4.62, 14.58 dB, 0.501 V
   * - 78 um (0.36 V)
     - 5.89, 17.74 dB, 0.380 V
     - 5.43, 9.32 dB, 0.508 V
     - 5.56, 16.76 dB, 0.280 V
     - 4.75, 14.02 dB, 0.280 V
     - 5.14, 15.09 dB, 0.355 V
   * - 91 um (0.41 V)
     - 6.37, 18.06 dB, 0.261 V
     - 6.20, 17.90 dB, 0.413 V
     - 5.63, 16.52 dB, 0.173 V
     - 4.64, 13.65 dB, 0.170 V
     - 5.11, 14.85 dB, 0.226 V
   * - 104 um (0.46 V)
     - 6.50, 17.91 dB, 0.162 V
     - 6.75, 18.57 dB, 0.327 V
     - 4.57, 15.05 dB, 0.102 V
     - 3.60, 12.25 dB, 0.096 V
     - 4.17, 13.54 dB, 0.130 V

A PTAT D spans 0.24 V to 0.60 V over the corners, and no single length gives both 5 dB of
core at ff 85 C and 1.26 V and the node margin at the hot corners. A large D drives the
RF device into triode at 85 C (0.10 V at 104 um). A small D at ss -20 C and 1.26 V leaves
VBP at 0.12 V to 0.14 V, and the back end there collapses to 3.4 dB to 3.9 dB for a reason
that was not found.

8.2 Attempts on the core
------------------------

Each attempt below was judged at ff 85 C and 1.26 V, the weakest point (conversion_gain,
schematic).

1. 80/0.15 RF devices on the same replica current density gave a core of 5.13 dB and a
   lowest node of 0.216 V. 120/0.15 gave only 4.76 dB, because the input divider and the
   node capacitance grow faster than gm2.
2. D as a PTAT drop in series with a tap on an NMOS diode's VGS (flat over temperature,
   0.43 V to 0.44 V) gave 4.86 dB with the node at 0.334 V. Lowering the VBN replica
   current to 6.5 uA raised it to 5.15 dB. A PMOS diode in place of the NMOS one moved D
   the wrong way at ff (0.35 V against 0.38 V at tt, scratch DC scan with the start-up
   file).
3. L 0.18 for the RF devices and the VBN slice added 1.1 dB to 1.7 dB of core at every
   point, because the output conductance at L 0.15 loads the section node. It pushed the
   node below target at three points until D was lowered to 0.36 V to 0.40 V.

The third state is kept. It meets the core, node, noise and power targets at every corner
and both supply ends, but the total gain spreads by 7.3 dB (target 4 dB).

.. list-table::
   :header-rows: 1

   * - Point
     - D
     - Core
     - Back end
     - Total
     - Lowest node (saturation voltage plus 0.1 V)
     - Power
   * - tt, 1.35 V
     - 0.378 V
     - 7.96 dB
     - 11.58 dB
     - 19.55 dB
     - 0.322 V (0.233 V)
     - 8.95 mW
   * - tt, 1.26 V
     - 0.367 V
     - 7.79 dB
     - 11.11 dB
     - 18.90 dB
     - 0.280 V (0.227 V)
     - 7.31 mW
   * - ss -20 C, 1.26 V
     - 0.360 V
     - 9.02 dB
     - 11.55 dB
     - 20.56 dB
     - 0.270 V (0.195 V)
     - 5.90 mW
   * - ss -20 C, 1.44 V
     - 0.384 V
     - 9.36 dB
     - 12.88 dB
     - 22.23 dB
     - 0.297 V (0.205 V)
     - 9.18 mW
   * - ss 85 C, 1.26 V
     - 0.382 V
     - 7.35 dB
     - 11.10 dB
     - 18.45 dB
     - 0.307 V (0.249 V)
     - 7.38 mW
   * - ss 85 C, 1.44 V
     - 0.403 V
     - 7.85 dB
     - 11.92 dB
     - 19.77 dB
     - 0.383 V (0.260 V)
     - 10.67 mW
   * - ff 85 C, 1.26 V
     - 0.376 V
     - 5.59 dB
     - 9.38 dB
     - 14.97 dB
     - 0.393 V (0.276 V)
     - 9.24 mW
   * - ff 85 C, 1.44 V
     - 0.396 V
     - 5.82 dB
     - 9.94 dB
     - 15.76 dB
     - 0.524 V (0.290 V)
     - 13.45 mW

The saturation voltage is the kit model's vdsat of the RF device, the largest over the LO
cycle (scratch copies of the bench deck with extra saves). The noise estimate reads
9.53 dB at tt, 11.12 dB at ss -20 C, 13.12 dB at ss 85 C and 12.20 dB at ff 85 C, with no
instant out of saturation. These figures were taken before the steady-state search and
the filter-node capacitors of note 7.3 were merged.

8.3 Noise contributors
----------------------

The table gives the largest shares of the output noise at 2 MHz at the frozen instant with
the most output noise (scratch copy of the noise deck with per-device .noise, the state of
note 8.2).

.. list-table::
   :header-rows: 1

   * - tt, instant 7 (estimate 9.53 dB)
     - Share
     - ss 85 C, instant 0 (estimate 13.12 dB)
     - Share
   * - RF device, section 2
     - 39.1 %
     - RF device, section 1
     - 40.5 %
   * - RF device, section 3
     - 39.1 %
     - RF device, section 4
     - 40.5 %
   * - PMOS load, section 2
     - 4.9 %
     - PMOS load, section 1
     - 5.3 %
   * - PMOS load, section 3
     - 4.9 %
     - PMOS load, section 4
     - 5.3 %
   * - pair NMOS, sections 1 and 4
     - 3.2 % each
     - pair NMOS, sections 2 and 3
     - 2.2 % each

At other instants the ranking changes: at tt instant 0 the pair gate filter resistors of
sections 2 and 3 take 20.2 % each, and the follower-gate settle switches 7.0 % each.

9. Layout of the mixer core
===========================

layout/mixer_core.tcl draws the core with Magic's own device generators and wires it by
coordinates. Each RF device and each PMOS load is split into two halves, placed as
dummy 1 2 3 4 4 3 2 1 dummy, with the dummies' gates, sources and drains on their rail.
The MIM capacitors sit in two columns beside the rows and the poly resistors under the
NMOS row. The configuration signoff/mixer_core.toml holds the block to zero DRC errors
(the kit's KLayout deck and Magic's full rules), an LVS match, the section node
capacitance and the area.

9.1 MIM size limit
------------------

Magic's MIM generator refuses a side over 30 um, so the 31 x 31 um RF coupling capacitor
is now two 22 x 22 um plates in parallel (1.97 pF against 1.95 pF), in the schematic too.

9.2 Rule failures on the way
----------------------------

The top gate contacts of the L 0.35 PMOS fingers, left unconnected, broke the metal1
area rule (180 errors) until a metal1 bar joined them. Vias at wire ends and on 0.23 um
source and drain stripes broke the one-direction enclosure rules (1224 via1, 64 metal2
and 52 via2 errors) until each via's lower metal was stretched along y and its upper
metal along x. A resistor pad centre off the 5 nm grid rounded a via1 to 0.255 um
(18 errors), so every coordinate now snaps to the grid. A script procedure named snap
replaced Magic's own command of that name and broke the device generator.

9.3 Section node and gate wiring
--------------------------------

bench/mixer_core_cn.sp reads each section node's capacitance at 1452 MHz from the
extracted core, with the pair gates excluded and the bias set by hand (VBN 0.70 V, VBP
at VDD - 1.0 V, nodes at VDD - 0.5 V). With the 80/0.18 RF devices the largest node reads
105 fF at ss 85 C and 100 fF at the other corners (signoff run of the mixer_core
configuration), against the 0.2 pF budget; with the earlier 40/0.15 devices it read
72 fF at tt, of which 32 fF was wiring. The RF and LO gate nodes carry far more
capacitance than the 20 fF estimates of the schematic, 128 fF and 133 fF at the RF gates
and 84 fF and 80 fF at the LO gates, mostly the MIM bottom plates to the substrate.

9.4 Layout fault
----------------

tests/faults/rf_gates_swapped.patch swaps the RF gates of sections 3 and 4 between RFP
and RFN in the script, one changed line. The lvs check of the mixer_core configuration
catches it (signoff run of that configuration).

6.4 SETTLE held by the window under mismatch
--------------------------------------------

The two samples of note 6.2 did not fail in the transconductor. In both the SETTLE window
comparator held SETTLE high through the measured window (SECM - SREF at +20 mV and
-21 mV against the +-27 mV window), so the fast-settle switches held the follower gates
at VBG and the IF at the pins fell to 0.025 V and 0.015 V against 0.112 V (scratch probes
of the sample decks with the start-up file). The common mode of OUTP and OUTN ran from
0.45 V to 0.69 V over the samples without costing gain. A scratch DC test of the bias
block over 60 seeds put the load-loop amplifier's offset at 14.2 mV sigma (PMOS mirrors
about 11 mV, NMOS mirror and input pair about 6.5 mV each) and the window edges at
6 mV to 8 mV sigma. The amplifier now uses a 4/8 input pair, 4/4 PMOS and 16/2 NMOS
mirrors, for 4.6 mV sigma. Larger PMOS mirrors cost too much margin (16/4 gave 59.4 deg
and 8/8 47.1 deg at tt); with 4/4 the load loop reads 65 deg at tt and 61.3 deg at
ss 85 C. With the amplifier alone, two other samples still stuck on the window's own
offset and start transient, so the window's PMOS copies went from 1.5 to 2 times the
diode, about +-43 mV. conversion_gain over the ten samples at tt then read 18.53 dB to
19.24 dB (signoff sim, extracted mixer core, schematic elsewhere). The window still
departs from the plan's 5 mV and can stick where the loop's error is large (design
review case W1).

6.5 Crossings on the present core
---------------------------------

`make crossings` was run again after the 80/0.18 core, the search, the larger loop
amplifier and the wider SETTLE window went in (extracted mixer core, schematic
elsewhere). The conversion_gain bench there also ran its ten mismatch samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - lo_loop margin
     - load_loop margin and error
     - Bias error, 10 us ramp (1 us ramp)
     - Ready, EN low current
     - Gain at 1.26 V and 1.44 V, lowest of ten samples
   * - ss -20 C, 1.26 V, low R and C
     - 81.2 deg
     - 57.1 deg, +10.7 mV
     - 0.28 % (2.22 %)
     - 1.91 us, 0.00014 uA
     - 19.06 dB, 19.78 dB, 17.70 dB
   * - ff 85 C, 1.26 V, high R and C
     - 96.8 deg
     - 66.3 deg, +24.4 mV
     - 0.47 % (0.47 %)
     - 1.61 us, 0.070 uA
     - 15.68 dB, 16.78 dB, 14.80 dB
   * - ss 85 C, 1.44 V, high R and C
     - 91.0 deg
     - 60.9 deg, +14.8 mV
     - 0.38 % (0.81 %)
     - 1.91 us, 0.0071 uA
     - 17.11 dB, 18.30 dB, no samples

The gain at ff 85 C, 1.26 V with high R and C, 1.36 dB in note 6.1, now reads 15.68 dB,
and no mismatch sample at the two crossings held SETTLE. The enable and conversion_gain
benches at ss 85 C and 1.44 V were stopped unfinished to leave the machine to the CI run,
and were run later on their own (`signoff sim bench/crossings.toml enable` and
`conversion_gain --corner ss_hot_high --samples 0`, with the extracted transconductor as
well as the extracted core), without the mismatch samples. Both meet their rows there,
with 10.63 mW of power at 1.44 V.

10. Layout of the transconductor
================================

layout/transconductor.tcl draws the block with the kit's generators. The PMOS pairs are
two 9 um fingers each (dummy 2 3 1 4 4 1 3 2 dummy), the NMOS pairs one 5 um finger each
(dummy 1 3 4 2 dummy, so the OUTP and OUTN centroids coincide but each pair is not a
full common centroid), the sinks dummy A B B A A B B A dummy, and the diode loads single
fingers side by side. Each filter resistor is seven straight 30.4 um segments joined on
metal1, hung beside the pair rows. The coupling MIMs sit in two rows over the pair rows,
one column a section, with the PMOS gate MIMs on top. The block measures 121.1 x 165.7 um,
20073 um2, with zero DRC errors and an LVS match (signoff run of
signoff/transconductor.toml).

10.1 Failures on the way
------------------------

Splitting the devices into half-width fingers passed LVS, which ignores the finger count,
but moved OUTP by +62 mV (0.667 V against 0.605 V), because the models bin on finger
width. Every unit now keeps the schematic's finger width, and OUTP reads 0.602 V. A .mag
left by an earlier run was loaded and drawn over, so the script deletes it first. Gate
contact bars drawn at a fixed height broke metal1 spacing on devices whose diffusion is
off-centre, so the script reads each contact from the generated cell. A spine passing
1.0 um from an output MIM broke the 1.34 um MIM spacing.

10.2 Pair input capacitance
---------------------------

bench/transconductor_cin.sp reads the load that each pair puts on its section node. The
extracted block gives 87.5 fF, 95.0 fF, 103.8 fF and 113.5 fF at tt against 45 fF on the
schematic, because every gate carries 15 fF to 19 fF to VSS and about 5 fF to its
neighbours along long metal3 spines from the coupling MIMs. Together with the 105 fF of
the drawn core this is over the 0.2 pF section budget, so the row stays pending and the
floor plan must put each pair under its own coupling MIMs.

10.3 Pairs under the coupling MIMs
----------------------------------

The second floor plan put the pair rows right under the coupling MIMs, so that each gate
net is a MIM plate, one short spine and one bus, and hung the filter resistors beside the
rows. The load fell to 69.0 fF to 71.4 fF at tt, 80.1 fF at ff 85 C and 57.7 fF at
ss -20 C (signoff run of the transconductor configuration, extracted), against 45.0 fF
and 53.1 fF on the schematic. The block measured 124.8 x 164.4 um. The MIM bottom plates,
on metal3, put 9.8 fF on each PMOS gate and 5.9 fF on each NMOS gate, and the top plates
3.5 fF on the node.

10.4 Metal4 coupling MIMs
-------------------------

The coupling MIMs became sky130_fd_pr__cap_mim_m3_2 in the layout and the schematic, with
the same value per area, the gate on the metal4 bottom plate and the node on metal5. The
load read 69.0 fF to 71.5 fF at tt (signoff sim pair_input, extracted), no better. The
metal4 plate saved under 1 fF a gate, but the generator's bottom plate contact, a metal5
strip on a via4 row, added its own load and coupled each PMOS gate to the next section's
node, and the 1.6 um metal5 spacing forced a 25.5 um column pitch and longer gate buses.

10.5 Plate orientation
----------------------

A capacitance on a gate reaches the node through the coupling MIM, so at tt it counts
0.88 of the same capacitance on the node (10 fF added to gp1, gn1 or C1 of the extracted
netlist raised the load by 8.84 fF, 8.83 fF and 10.00 fF). Putting the lower-parasitic
top plate on the gate side therefore moves the larger bottom-plate load onto the node.
Moving the 6.7 fF and 4.0 fF of the metal4 plates from the gates to the node in the
extracted netlist of note 10.6 raised the largest load from 69.8 fF to 70.8 fF, so this
orientation was not drawn.

10.6 Trimmed plates and shorter gate buses
------------------------------------------

The script now erases the generator's bottom plate contact and the plate beyond 0.4 um of
the MIM, since the gate taps the plate from below on a metal4 tab, and the column pitch
went back down to 22.5 um. Nothing is drawn under the gate plates. The load reads
68.3 fF to 69.8 fF at tt, 78.6 fF at ff 85 C, 65.0 fF at ss 85 C and 56.0 fF at
ss -20 C (signoff run of the transconductor configuration, extracted), and the block
measures 121.1 x 165.7 um. A wider gate bus pitch (2.5 um against 1.5 um) read 70.9 fF
and was dropped.

The extracted netlist of section 4 at tt, with groups of its wiring capacitors removed,
splits the 69.8 fF as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Load
   * - Devices alone
     - 41.1 fF
   * - Gate nets to VSS
     - 18.0 fF
   * - Gate nets to other gates, VDD and the outputs
     - 5.1 fF
   * - Node wiring
     - 5.1 fF

The metal4 plates alone carry 6.7 fF (PMOS) and 4.0 fF (NMOS) to the substrate by
Magic's area and fringe coefficients, about 9.4 fF at the node. The 50 fF row, 5 fF over
the schematic, is therefore out of reach by wiring with the present 0.4 pF and 0.8 pF
couplings. Smaller couplings would cut the plate load in proportion, at the cost of the
gate divider, and the work on this row stops here with the figures above.

10.7 Extracted transconductor in the top benches
------------------------------------------------

The steady-state search reads the pair bias devices by their schematic instance names,
which the flat extraction renumbers, so conversion_gain gives no value with the extracted
transconductor. measure/search_devices.py now finds each leg by the nets that it joins,
in the netlist of the very run, and checks its bulk, and bench/search_devices.ctl loads
the result before the search. On the schematic it names the same devices as before
(steady_state at tt: gate_shift_mv 1.558, 10 iterations, signoff sim, extracted core),
and on the extracted transconductor of the first floor plan it finds one device a leg.
The 20 fF OUTP and OUTN wire estimates moved from the transconductor schematic, where
LVS refuses them, to the top level. Once the floor plan of note 10.6 stood, the top
configuration took the extracted transconductor in every bench and the two OUTP and OUTN
estimates left the top level, since the extracted outputs carry their own wiring.

11. Noise after the merges
==========================

The clean-clone CI run with the extracted mixer core, the searched gate start and the
filter-node capacitors read the noise estimate at 12.02 dB at tt, 13.93 dB at ss -20 C,
15.25 dB at ss 85 C and 14.87 dB at ff 85 C, about 2 dB above the figures of note 8.2
(9.53 dB to 13.12 dB, schematic core, before the search and the capacitors). The noise row
is missed at ss 85 C and listed again. The cause is not yet separated. One candidate is
the 20 fF capacitor from each filter node to VGN or VGP (note 7.3), which couples the
bias lines' noise to the pair gates around the pseudo-resistors, and which the frozen LO
instants do not cancel between OUTP and OUTN. A scratch copy with those eight capacitors
removed read 11.86 dB at tt and 15.06 dB at ss 85 C (signoff sim, extracted core), so
they account for 0.2 dB at most. In the CI run's frozen instants at ss 85 C, four of the
sixteen (0, 1, 8 and 9, the LO edges) carry 5.8e-15 to 1.0e-14 V2/Hz at the IF against
3e-16 to 3e-15 V2/Hz at the others, so the excess depends on the LO phase.

The same run put the lowest section node at 0.316 V to 0.535 V over the corners and
supply ends, above the saturation voltage plus 0.1 V of note 8.2 (0.195 V to 0.290 V), so
the section-node finding is closed. It also read gate_error_mv up to 82.8 mV at ss -20 C
and 1.26 V, against 20.6 mV before the core change: the gates in the measured window sit
far from their searched state, and this start is not yet trusted (pending
gate_window_error).

11.1 Slow nodes in the frozen states
------------------------------------

In each frozen operating point the SECM filter capacitor is open, so SECM followed the
instant's own section mean rather than the mean over the LO cycle, and the SETTLE window
in bias saw an error of up to several tens of millivolts. At ss 85 C SETTLE went high at
about 10 of the 16 instants, closed the follower-gate settle switches and shorted part of
the noise at the follower gates, so the estimate read low. The noise deck now holds
SETTLE, SECM and VBP at their samples through 1 H inductors like the other held nodes,
and includes them in the hold-miss check. With the extracted mixer core the estimate
rose from 12.02 dB to 13.27 dB at tt, from 13.93 dB to 14.81 dB at ss -20 C and from
15.25 dB to 16.00 dB at ss 85 C (signoff sim noise at each corner, schematic elsewhere).
The schematic core gives 14.01 dB at ss 85 C on the corrected deck, so extraction costs
about 2 dB there: the tone gain falls by 0.63 dB and the summed instant noise rises by
1.43 dB, with the PMOS-gate LO swing down from 0.80 V to 0.74 V and VBP up from 0.256 V to
0.304 V.

Per-device .noise at the noisiest instants at ss 85 C (instants 1 and 9, scratch copies
of the corrected deck) gives 88 % to 92 % of the output noise to the four RF devices,
which share it equally, and about 8 % to the transconductor. These are the instants at
which a section node falls through about 0.65 V with its PMOS load nearly cut off, so the
node's 2 MHz impedance is set by the RF device's output resistance rather than by the
load. The RF signal at the node is limited by Cn, so the signal does not grow with that
impedance, and the average over instants is dominated by the few near cut-off.

11.2 Attempts on the noise at ss 85 C
-------------------------------------

The noise row needs about 1 dB more at ss 85 C with the extracted core. The attempts
below were run on the corrected deck of note 11.1 unless stated, each against the
16.00 dB of the unchanged design (signoff sim noise --corner ss_hot, extracted core,
schematic elsewhere). The source-referred gain and the mean instant noise are read from
the same run's tone and noise files.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Estimate
     - Gain from the source
     - Mean output noise
   * - unchanged design
     - 16.00 dB
     - 17.41 dB
     - 3.34e-15 V2/Hz
   * - 1. filter-node capacitors removed (note 11, deck before note 11.1)
     - 15.06 dB against 15.25 dB
     -
     -
   * - 2. 4 kohm from each section node to VDD beside its load
     - 15.74 dB
     - 16.17 dB
     - 2.36e-15 V2/Hz
   * - 2. the same with 2 kohm
     - 16.19 dB
     - 14.94 dB
     - 1.98e-15 V2/Hz
   * - 3. load-loop drop smaller (RSREF 10 um)
     - 16.06 dB
     - 17.20 dB
     - 3.23e-15 V2/Hz
   * - 3. load-loop drop larger (RSREF 22 um)
     - 15.99 dB
     - 17.58 dB
     - 3.46e-15 V2/Hz

A fourth set changed the loads and the LO coupling on the schematic core (scratch
netlists, corrected deck, against 14.01 dB for the unchanged schematic core): PMOS loads
of 120/0.35 with doubled LO capacitors gave 13.67 dB but 14.36 mW at ff 85 C and 1.44 V,
doubled LO capacitors alone gave 14.68 dB, and 90/0.35 loads with a 27 um by 27 um LO
capacitor gave 14.01 dB.

A fifth run measured the lever that extraction moved: the schematic core with its
section-node wire estimate raised from 15 fF to 48 fF (about what the extracted core
shows) gave 15.12 dB at ss 85 C against 14.01 dB, with a source-referred gain of
18.11 dB. The section node capacitance alone accounts for about 1.1 dB of the 2 dB
that extraction costs. A layout run with smaller LO capacitors in the drawn core gave
the same figures as the unchanged core; its extracted netlist still showed the old
capacitor size, so that run tested nothing and is not counted. Turning the RF and LO
capacitors over, so that their metal3 bottom plates sit on the pin side rather than on
the gate side, was not tried.

The shunt resistor floors the section node's impedance at the near cut-off instants,
which is where note 11.1 places the noise, but the output noise falls only about 0.3 dB
faster than the square of the gain, because the same shunt dilutes the load's LO
modulation. The drop moves gain and noise together. A stronger LO swing at the load
gates makes the load cut off harder and raises the estimate. None of these changes buys
the missing 1 dB without spending the gain or power margin, so the row stays listed with
16.00 dB at ss 85 C as the design's figure. What is left is the cost of extraction
(about 2 dB at ss 85 C, note 11.1): the section node capacitance and the gate wiring of
the drawn core, which a tighter core floor plan would recover first.

11.3 Cost of the extracted transconductor
-----------------------------------------

With the transconductor extracted as well as the core, the noise row reads as below
(signoff sim noise at each corner on main after the transconductor merge, both blocks
extracted), against the same runs with the transconductor's schematic and its 20 fF
output estimates (extracted core only; the tt and ss 85 C runs are those of notes 11.1
and 11.2). The gain from the source and the mean instant
noise come from the same runs' tone and noise files.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core extracted
     - Core and transconductor extracted
     - Gain from the source
     - Mean output noise
   * - tt
     - 13.27 dB
     - 14.64 dB
     - 17.55 dB
     - 2.47e-15 V2/Hz
   * - ss -20 C
     - 14.81 dB
     - 15.94 dB
     - 18.65 dB (19.56 dB)
     - 4.37e-15 V2/Hz (4.09e-15)
   * - ss 85 C
     - 16.00 dB
     - 17.37 dB
     - 16.53 dB (17.41 dB)
     - 3.79e-15 V2/Hz (3.34e-15)
   * - ff 85 C
     - 15.86 dB
     - 17.73 dB
     - 13.63 dB (14.71 dB)
     - 2.11e-15 V2/Hz (1.73e-15)

Figures in parentheses are those of the core-only extraction. The drawn pairs load each
section node with 56 fF to 79 fF against 45 fF to 53 fF on the schematic (note 10.6), so
about 1 dB of gain is lost ahead of the pairs, and the output noise, which is mostly the
RF devices' (note 11.1), does not fall with it. The noise row is now missed at ss -20 C,
ss 85 C and ff 85 C. The layout tries of notes 10.3 to 10.6 have already taken the
wiring share of the pair load down to about 10 fF a node, and the rest is the pair gates
themselves, so the row stays listed with these figures.

12. CI time
===========

The clean-clone CI run at e34c46e took 2073 s on 8 cores, with the pictrio spec check
alone at 1976 s. Its benches used about 86 core-minutes for conversion_gain (19 runs with
the ten mismatch samples), 58 for offset, 45 for enable (four corners of the EN-rising
run with the LO) and 14 for noise. Two printed rows left CI for make targets, whose
results go into these notes:

* gain_mismatch, ten fixed-seed samples of conversion_gain at tt (`make gain_mismatch`).
  Its last result is 18.53 dB lowest, in that CI run.
* ready_corners, EN rising with the LO at every corner (`make ready_corners`). The ready
  row at tt stays in CI.

The enable bench takes a parameter rising. With rising=0 it runs only the EN-low
transient, about 40 s, and the off-current rows ask for it at every corner (0.0064 uA at
ss 85 C, signoff sim). The EN-rising run now prints its own 5 us of simulated time.

With every block extracted, the clean-clone CI run at eabc99a took 3888 s, the pictrio
spec check 3295 s and its two faults 514 s. The EN-rising enable run at tt took about
19 minutes on one thread and each conversion_gain or noise run about 9, against about
5 before the LO buffer, IF buffer and bias were extracted. That run ended in SIGNOFF FAIL
only because the model_gain_error row, met at every corner with the bias extracted
(+0.94 dB at ff_hot), still stood in the pending list. The 30 minute target stays
missed (pending ci_time). The clean-clone run at c3d4d7e, after the pending list was
corrected and the layout scripts shared their procedures, printed the same figures,
took 4010 s (spec check 3394 s, faults 543 s) and ended in SIGNOFF OPEN.

13. Model and intercept
=======================

The model bench fits the Verilog-A model from block sweeps of the corner's own netlists,
runs it, and runs the conversion_gain transient on transistors beside it for the gain
error. The table gives its figures after the merge that put the extracted transconductor
into the top benches (signoff sim signoff/pictrio.toml model, one corner a run, at 0fd8076,
with tt and ss 85 C at its parent 8c0a0a4, which differs only in a fault patch). The
intercept and the first noise row are model figures, and the transistor gain comes from
the extracted mixer core and transconductor, with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss -20 C
     - ss 85 C
     - ff 85 C
   * - Model gain
     - 18.60 dB
     - 20.41 dB
     - 17.87 dB
     - 14.65 dB
   * - Transistor gain
     - 18.15 dB
     - 20.49 dB
     - 17.78 dB
     - 13.59 dB
   * - Gain error (model_gain_error)
     - +0.45 dB
     - -0.07 dB
     - +0.09 dB
     - +1.06 dB
   * - IIP3, model (iip3)
     - -13.21 dBm
     - -13.42 dBm
     - -14.62 dBm
     - -8.26 dBm
   * - Product slope over -65 dBm to -55 dBm
     - 3.02
     - 2.98
     - 3.04
     - 3.11
   * - Noise estimate, model
     - 8.15 dB
     - 9.44 dB
     - 8.27 dB
     - 9.16 dB
   * - Noise estimate, transistors (signoff sim noise, same tree)
     - 14.64 dB
     - not run
     - not run
     - not run
   * - Wall time
     - 3 min 10 s
     - 3 min 14 s
     - 3 min 13 s
     - 3 min 13 s
   * - CPU time
     - 3.9 core-minutes
     - 3.9 core-minutes
     - 3.8 core-minutes
     - 3.9 core-minutes

The bench keeps two ngspice runs going at once, the transistor transient beside the
fit and the model runs, which take about one minute of the three. The four corners cost
about 15.5 core-minutes of CI, so nothing was cut. The gain error is met at three corners
and missed at ff 85 C (note 13.6).

The model's noise estimate is 6.5 dB below the transistor estimate at tt and does
not stand in for the noise row. Its sources are the channel noise of the RF devices, the
loads, the pairs and the diode loads (gamma of 1) and the load resistor. It has none of
the pair gate filter resistors, settle switches, bias lines or LO buffer, so it did not
follow the transistor estimate at tt from 12.02 dB (clean-clone CI run at d07b072) to
14.64 dB over the merges that brought in the extracted transconductor.

13.1 Two-tone tolerance
-----------------------

The products at -65 dBm a tone sit near -150 dBV at the IF pins. With the tone run's
tolerance (reltol 1e-5) the model read a product slope of 2.91 and a spread of 0.58 dB
between the levels at ss 85 C, and -14.81 dBm. With reltol 1e-6, abstol 1e-15 and vntol
1e-10 the same fit reads 3.04, 0.19 dB and -14.62 dBm (scratch reruns of the model runs
on the fit of the bench run), so the two-tone deck keeps the tighter setting.

13.2 Gain against LO power and intercept at every corner
--------------------------------------------------------

The table gives the model gain with the LO swing fitted again at each LO power, and the
model intercept at 0 dBm (make model_sweeps at 8c0a0a4, model fitted on the extracted
mixer core and transconductor).

.. list-table::
   :header-rows: 1

   * - LO power
     - tt
     - ss -20 C
     - ss 85 C
     - ff 85 C
   * - -6 dBm
     - 17.57 dB
     - 17.36 dB
     - 16.57 dB
     - 13.60 dB
   * - -5 dBm
     - 17.80 dB
     - 18.07 dB
     - 16.92 dB
     - 13.86 dB
   * - -4 dBm
     - 18.00 dB
     - 18.68 dB
     - 17.20 dB
     - 14.08 dB
   * - -3 dBm
     - 18.19 dB
     - 19.22 dB
     - 17.44 dB
     - 14.26 dB
   * - -2 dBm
     - 18.35 dB
     - 19.68 dB
     - 17.62 dB
     - 14.42 dB
   * - -1 dBm
     - 18.49 dB
     - 20.08 dB
     - 17.76 dB
     - 14.54 dB
   * - 0 dBm
     - 18.60 dB
     - 20.41 dB
     - 17.87 dB
     - 14.65 dB
   * - +1 dBm
     - 18.69 dB
     - 20.67 dB
     - 17.96 dB
     - 14.74 dB
   * - +2 dBm
     - 18.76 dB
     - 20.85 dB
     - 18.03 dB
     - 14.82 dB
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
   * - Product slope
     - 3.02
     - 2.98
     - 3.04
     - 3.11

The gain stays above 10 dB down to -6 dBm of LO at every corner and moves by at most
3.6 dB (ss -20 C) over the 9 dB of LO power. The intercept misses -8 dBm at every corner,
by 0.26 dB at ff 85 C and by 6.6 dB at ss 85 C.

13.3 Stage that sets the intercept
----------------------------------

Each stage's nonlinearity was nulled in turn in scratch copies of the tt fit. A nulled
stage keeps its fitted value and slope at the operating point and loses every higher
term: the follower and diode curves about their running bias, the pair surfaces about
VGN or VGP and the running OUTP level, and the RF device surface in its gate about VBN,
with its drain dependence kept so that the section still mixes.

.. list-table::
   :header-rows: 1

   * - Case at tt
     - Model IIP3
     - Model gain
   * - fitted model
     - -13.21 dBm
     - 18.60 dB
   * - follower linear
     - -13.21 dBm
     - 18.58 dB
   * - diode loads linear
     - -11.19 dBm
     - 18.66 dB
   * - pairs linear in gate and OUTP
     - -10.93 dBm
     - 19.58 dB
   * - pairs linear in gate only
     - -12.71 dBm
     - 19.57 dB
   * - RF devices linear in gate
     - -12.82 dBm
     - 18.61 dB
   * - only the pairs nonlinear
     - -10.52 dBm
     - 18.65 dB
   * - only the diode loads nonlinear
     - -10.13 dBm
     - 19.58 dB
   * - only the core nonlinear
     - -6.56 dBm
     - 19.62 dB
   * - only the section nodes nonlinear (RF gate linear too)
     - -4.19 dBm
     - 19.64 dB

The back end sets the intercept. The pairs and the diode loads each give about -10 dBm
alone, the core -6.6 dBm, and the follower nothing that the bench resolves. Added as
reciprocal intercepts, the three predict -14.1 dBm against the -13.2 dBm of the whole
model, so their products add nearly in phase. Most of the pairs' share comes through
their dependence on OUTP, which with the diode loads is the nonlinear conductance at
the IF node, and not through the LO ripple at their gates. With the core as it is, the
pairs and the diode loads would each need -5 dBm or better for the cascade to meet
-8 dBm.

The figure depends strongly on where OUTP sits. Its common mode is set by the small net
current of the pairs into diode loads of about 0.12 mS a node, so a 1 mV shift of VGN or
VGP moves OUTP by 4 mV to 5 mV. Steps of 30 mV and 60 mV on VGN and VGP in the model moved
OUTP from 0.19 V to 1.00 V, and where the product slope stayed near 3 the intercept went
between -18.5 dBm and -4.5 dBm, not monotonically, at gains from 15.6 dB to 18.7 dB
(scratch, tt fit). The points better than -8 dBm lost 1.5 dB of gain or more. The
transistor steady state puts the pair gates 3 mV (NMOS) and 6 mV (PMOS) above the
operating point that the model takes, and OUTP at 0.494 V against the model's 0.566 V.
Given the searched gate means, the model reads OUTP at 0.531 V, 18.50 dB and -11.58 dBm,
so the gates explain about half of the difference in OUTP.

13.4 Intercept on transistors
-----------------------------

The two-tone check on transistors (make iip3_transistors) drove 2.5 mV and 8.0 mV a
side, which are -45 dBm and -35 dBm a tone, while it handed -50 dBm and -40 dBm to the
intercept, so it read 5 dB low (-21.29 dBm at tt). The bench now drives -40, -35 and
-30 dBm and names them so. The table gives each level of its run at tt (the fixed bench
in a scratch copy of 6f9ba15, 5.9 us simulated, 14 min 19 s on one core).

.. list-table::
   :header-rows: 1

   * - Level a tone
     - IF tone
     - Larger product
     - Intercept from the level
   * - -40 dBm
     - 69.7 mV
     - 0.26 mV
     - -15.76 dBm
   * - -35 dBm
     - 121.7 mV
     - 1.09 mV
     - -14.54 dBm
   * - -30 dBm
     - 205.3 mV
     - 5.03 mV
     - -13.89 dBm

The bench prints -14.73 dBm with a product slope of 2.56. At -40 dBm the two products
differ by 4.4 dB, which the drift left in the low bins explains, and at -30 dBm the IF
tone is compressed by 0.5 dB, so neither end is cleanly third-order, and the -35 dBm
level gives the best single figure, -14.5 dBm. The model driven at -50 dBm and -40 dBm
reads -13.33 dBm with a slope of 2.99 (scratch, tt fit), so at tt the model lies about
1.2 dB above the transistors, and the transistors miss the row by about 6.5 dB.

13.5 Attempts on the intercept
------------------------------

Each attempt edited a scratch copy of the extracted tt cells and ran the model bench on
it at tt, which refits the model from the edited blocks and runs the transistor
transient. The power is the mean supply current of that transient's measured window. The
transistor noise estimate was not run for the attempts.

.. list-table::
   :header-rows: 1

   * - Attempt at tt
     - Transistor gain
     - Power
     - OUTP, transistors
     - Model IIP3
     - Model noise
   * - unchanged design
     - 18.15 dB
     - 9.05 mW
     - 0.494 V
     - -13.21 dBm
     - 8.15 dB
   * - 1. diode loads at half strength (PMOS 0.75/0.35, NMOS 0.42/0.5)
     - 18.82 dB
     - 9.04 mW
     - 0.448 V
     - -12.60 dBm
     - 8.33 dB
   * - 2. pair NMOS 4/0.25 in place of 5/0.25
     - 17.18 dB
     - 8.87 mW
     - 0.733 V
     - -10.10 dBm
     - 7.76 dB
   * - 3. NMOS diode loads 0.42/0.5, PMOS diodes kept
     - 18.15 dB
     - 9.05 mW
     - 0.494 V
     - -11.58 dBm
     - 8.26 dB

Attempt 1 halves the diode conductance, so the resistor takes more of the IF node's
load, and gains 0.6 dB of intercept and 0.7 dB of gain. Attempt 2 moves OUTP up by
taking current out of the pair NMOS and gains 3.1 dB of intercept but costs 1 dB of
gain. Attempt 3 halves the NMOS diodes alone. They carry little of the load current at
OUTP's level, so OUTP, the gain and the power stay as they were, and the model intercept
gains 1.6 dB. On transistors the same cells gain only 0.5 dB (-14.00 dBm against -14.54
dBm at -35 dBm a tone, the two-tone check of note 13.4 on a scratch copy of the
attempt's cells). None comes within 3 dB of the row, and each would need the
transconductor redrawn and its noise run, so the design is left as it is. What is left
is the IF node itself: a pair whose output current does not depend on OUTP over the
swing, or a load that holds OUTP's common mode without a diode conductance in the signal
path.

13.6 Gain error at ff 85 C
--------------------------

At ff 85 C the model reads 1.06 dB above the transistors. The core agrees within 0.16 dB
(5.17 dB against 5.00 dB), so the error lies in the back end. There the transistor
steady state puts the PMOS pair gates at 0.877 V and the NMOS gates at 0.755 V, against
the 0.955 V and 0.765 V of the operating point that the model takes, because the settle
switches and pseudo-resistors rectify the LO ripple at 85 C (note 7.3). OUTP sits at
0.624 V on transistors and at 0.715 V in the model. Given the searched gate means (scratch,
ff 85 C fit), the model moves OUTP to 0.971 V and reads 11.24 dB, 2.35 dB below the
transistors, so the gate bias alone does not explain the OUTP level. At the other corners
OUTP also sits lower on transistors (0.494 V against 0.566 V at tt, 0.425 V against
0.445 V at ss -20 C). The model needs the IF common mode, or the net pair current that
sets it, from the transistor steady state of its corner, which is not built yet. This is
one recorded attempt on the row.

With the LO buffer, IF buffer and bias extracted as well, the error reads +0.63 dB at
tt, -0.13 dB at ss -20 C, +0.07 dB at ss 85 C and +0.94 dB at ff 85 C (clean-clone CI run
at eabc99a), so the row is met at every corner, with 0.06 dB of margin at ff 85 C. What
moved it was not split out.

13.7 Fault in the drawn transconductor
--------------------------------------

The pair_drain_swapped fault labelled one drain on the schematic only. Since the top
benches simulate the extracted transconductor, the patch now also moves that drain in
the layout script, as a layout drawn to match the slipped schematic would. On a patched
copy the model bench at tt read 14.29 dB on transistors against 18.83 dB on the model,
a gain error of +4.54 dB (signoff sim model on the copy), so model_gain_error catches it
by the circuit's gain. The fault's own run inside the faults check, on the copy that the
check patches and builds, read the same +4.54 dB at tt and +3.56 dB at ss -20 C (16.66 dB
against 20.22 dB). That check was stopped before ss 85 C and ff 85 C, because beside the
fault it starts a clean run of the whole spec check on one core, so it has no verdict
yet.

14. Layout of the LO buffer
===========================

layout/lo_buffer.tcl draws the LO buffer with the kit's generators and wires it by
coordinates. Phase A lies left of the centre axis and phase B is its mirror image, with
the enable inverter on the axis. Each phase has its 22 x 22 um input MIM on top, flipped
for phase B so that both bottom plate straps face the axis, a PMOS row (clamp, pull-up,
feedback switch half) under it and an NMOS row (footer, pull-down, feedback switch half)
at the bottom. The two feedback resistors stand beside the MIM. The pull-up is one
16-finger device whose fingers alternate VDD and the output. The L 0.15 devices (clamp,
pull-down, footer) are rows of one-finger units, because the generator puts every second
gate contact of a multi-finger L 0.15 device at the bottom, where it would cut the
stripe drops. The block measures 75.57 x 56.71 um, 4286 um2, with zero DRC errors and an
LVS match (signoff run of signoff/lo_buffer.toml).

14.1 Failures on the way
------------------------

The schematic held three ideal capacitors a phase (20 fF on LOP, 5 fF on the input node
and 30 fF on the output), which LVS refuses. The generator no longer writes them. The
LOP, LON, LOA and LOB estimates moved to the top level, where they stand for the
schematic only, and the 5 fF input estimate was dropped, since it is under 2 % of the
inverter gate. The resistor pads reached their spines on metal2 with no via2, so every
resistor end was open (24 nets in the layout against 16) until a via2 went on each pad
wire. The output and FB2 spines ended 1.30 um under the MIM, against the 1.34 um MIM
spacing to unrelated metal3 (capm.11, 2 errors), and the MIMs moved up by 0.5 um. The
configuration first had the area row alone, which the spec check refuses because no
bench measures the block, so it now also runs bench/lo_loop.sp on the extracted block.

14.2 Extracted buffer alone
---------------------------

The wiring capacitance is the same on the nets of both phases to the 0.01 fF shown. The
extracted netlist gives the following totals on the nets of phase A.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Former estimate
   * - LOP (MIM bottom plate)
     - 54.6 fF
     - 20 fF
   * - in_a (MIM top plate, gates, clamp)
     - 77.9 fF
     - 5 fF
   * - LOA
     - 40.4 fF
     - 30 fF
   * - foot_a
     - 33.4 fF
     - none
   * - fb1_a, fb2_a
     - 13.0 fF, 12.0 fF
     - none

The one-finger units share no diffusion, so the pull-down drains carry about twice the
junction area of the schematic's ten-finger device. The lo_loop bench gives the figures
below on the extracted block and on the schematic without its wire estimates (signoff sim
signoff/lo_buffer.toml lo_loop at each corner, with and without --schematic). The
bench carries its own 30 fF on each output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Output swing
     - Duty error
   * - tt
     - 94.4 deg (92.6 deg)
     - 1.292 V (1.322 V)
     - 0.93 % (0.75 %)
   * - ss -20 C
     - 86.5 deg (84.9 deg)
     - 1.016 V (1.155 V)
     - 2.93 % (3.26 %)
   * - ss 85 C
     - 90.8 deg (89.2 deg)
     - 1.062 V (1.137 V)
     - 0.59 % (0.25 %)
   * - ff 85 C
     - 98.2 deg (97.0 deg)
     - 1.309 V (1.328 V)
     - 3.52 % (3.51 %)

Figures in parentheses are those of the schematic. The swing at ss -20 C falls by
0.14 V, mostly from the input node, whose 78 fF divides the LO against the 1 pF
coupling together with the gates.


15. Layout of the IF buffer
===========================

layout/if_buffer.tcl draws the buffer with the kit's generators and wires it by
coordinates, in bands as in the transconductor. Each follower is two four-finger units,
placed as dummy A B B A dummy with one-finger dummies, and the sinks are one-finger units
in the same order. The drain switches, the SETTLE and VBG inverters, the fast-settle
switches and the pseudo-resistor halves share one PMOS band, grouped by body, with the
gate-side halves in wells of their own. Each coupling is two plates, one over the other,
and the OUTP and OUTN columns stand side by side over the follower row, so each gate net
is its bottom plate, one metal3 spine and two buses. The block measures 54.13 x 93.59 um,
5066 um2, with zero DRC errors and an LVS match (signoff run of signoff/if_buffer.toml).

15.1 Failures on the way
------------------------

The 31 x 31 um couplings are over the MIM generator's 30 um side, so each is now two
22 x 22 um plates in parallel (968 um2 against 961 um2), in the schematic too. The 30 fF
IF pin wire estimates are ideal capacitors, which LVS refuses, so they moved from the
schematic to the top level. The drain switch row abutted the 0.42 um inverter rows of the
same body and gave 2 errors for layers that partly overlap between subcells, so rows of
different heights are now 3 um apart.

15.2 Follower gain
------------------

bench/if_buffer_gain.sp drives OUTP and OUTN differentially through 2 kohm a side at
2 MHz, loads each IF pin with 1 pF and 10 kohm, and biases VBF and VBG from copies of the
bias block's replicas fed their nominal 25 uA and 35 uA. The gain from OUTP and OUTN to
the pins, extracted, is given below (signoff run of the if_buffer configuration).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - IFP DC
   * - tt
     - -2.06 dB
     - 0.388 V
   * - ss -20 C
     - -1.96 dB
     - 0.384 V
   * - ss 85 C
     - -2.21 dB
     - 0.387 V
   * - ff 85 C
     - -2.22 dB
     - 0.391 V

The schematic reads -1.88 dB at tt (signoff sim, schematic). Each gate carries 27 fF of
bottom plate to VSS against the 2 pF coupling.

16. Layout of the bias
======================

layout/bias.tcl draws the bias block with the kit's generators and wires it by
coordinates, in six bands of transistor rows as in the IF buffer. Each terminal drops on
metal1 to a metal2 bus of its band, and the buses of one net are joined by a metal3
spine, which may cross the rows. The lowest band holds the reference: MN1 (two
one-finger units) sits in the middle of MN2 (four four-finger units), with the nref
copies MN6 and MS3 split on both sides and a dummy at each end, so the K = 8 pair and the
pbias copy share one centroid. The PMOS band above it holds MP3 and MP4 as A B B A
inside the two halves of MP5, between dummies, and the five pbias sources side by side
in one orientation under one well. The load-loop input pair is A B B A, and its PMOS
mirrors sit as MLP1 MLPO MLP2 MLP3 MLP3 MLP2 MLPO MLP1, so each mirror pair shares its
centroid. The twenty RSTAP segments form one row tapped for SREF half way, and CSLOPE is
two plates in a column beside the lower bands. The block measures 117.62 x 126.94 um,
14931 um2, with zero DRC errors and an LVS match (signoff run of signoff/bias.toml).

The schematic holds no ideal capacitor or other element that LVS refuses, so nothing
moved to the top level.

16.1 Failures on the way
------------------------

The 32 x 32 um CSLOPE is over the MIM generator's 30 um side, so it is now two
22.6 x 22.6 um plates in parallel (1021.5 um2 against 1024 um2), in the schematic too.
The load-loop input devices are now two 2 um fingers each, so the pair can be drawn
A B B A. The schematic reads the same replica outputs to five digits at tt, ss -20 C and
ff 85 C, and a load loop error within 0.05 mV of the one-finger pair. PMOS groups of
different heights placed 1.5 um apart gave N-well spacing errors (nwell.2a), because each
generated device has a well of its own, so every PMOS band now has one well across all
its groups. The metal3 taps of the CSLOPE top plates and of the CHOLD top plate sat
within 1.34 um of the MIM (capm.11), and moved 2 um out. Bus levels shared by two nets
met once the spines stretched the buses, so those nets have levels of their own, and the
script stops on any such clash.

16.2 Settled outputs
--------------------

bench/bias_dc.sp ramps VDD from 0 V over 10 us with EN tied high and averages the outputs
from 28 us to 30 us. One core section at the core's device sizes closes the load loop,
with the 21 kohm bias resistor and 3 pF of load gates on VBP and the 50 kohm sense
resistor into SECM. The extracted block is compared with the schematic's outputs of the
same corner, which signoff/bias.toml carries as parameters. The figures below come from
the signoff run of the bias configuration and from signoff sim with --schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest replica shift
     - Loop error, schematic
     - Loop error, extracted
     - Block current, schematic
     - Block current, extracted
   * - tt
     - 1.26 %
     - 1.35 mV
     - 1.70 mV
     - 137.8 uA
     - 130.4 uA
   * - ss -20 C
     - 1.35 %
     - -2.43 mV
     - -2.11 mV
     - 81.2 uA
     - 75.5 uA
   * - ss 85 C
     - 1.64 %
     - -0.95 mV
     - -0.51 mV
     - 127.8 uA
     - 119.9 uA
   * - ff 85 C
     - 1.15 %
     - 4.26 mV
     - 4.74 mV
     - 216.6 uA
     - 207.2 uA

The replica shift is the largest of VBN, VGN, VGP, VBF, VBG and SREF, and VBF moves most.
VBP settles at 0.530 V at tt and between 0.387 V (ss -20 C) and 0.620 V (ff 85 C),
inside its range.

16.3 Poly resistors after extraction
------------------------------------

Magic extracts the schematic's res_high_po as res_high_po_0p35, whose model gives a
different resistance for the same drawing. At tt and 27 C a 0.35 x 72 um resistor reads
70.9 kohm with the schematic's model and 80.7 kohm with the extracted one, 13.7 % more.
Each straight segment also carries its own 590 ohm end, so RREF drawn as six 12 um
segments reads 84.3 kohm, 19 % over the schematic (ngspice operating point of the three
cases). The reference current falls with it, and the block current above falls by 4 % to
7 %, which moves the replica outputs by at most 1.64 %. RSTAP, RSREF and RBG shift in the
same way, but SREF moves by no more than 0.25 %, because the drop is set by ratios and a
diode. Every block current in the IP follows RREF, so the choice between resizing RREF for
the extracted model and drawing it as one piece is left open here. The layout draws the
schematic's length.

16.4 Start-up error from the VBP spine
--------------------------------------

With the extracted bias in the whole IP, bias_startup read 2.82 % at tt against 2 %
(signoff sim bias_startup at tt, every block extracted), where the schematic bias with
the same extracted blocks read 0.77 %. The worst points were the follower gates, 30 mV
low for about 200 ns just as SETTLE fell. OUTP and OUTN dipped together by 30 mV,
because VBP fell by 4.5 mV, the section nodes rose by 2.6 mV and the pair gates
followed them through their couplings. The VBP spine ran 0.85 um from the hold_src
spine on one side and the SETTLE spine on the other, which coupled 5.6 fF and 2.8 fF of
the release edge onto the load-loop output. Removing only the couplings between the bias
outputs and the logic nets from the extracted netlist brought the error back to 1.03 %,
while 2 pF of ideal decoupling on VGN and VGP left it at 2.82 %, so VBP was the path.
The VBP spine moved to x = 46.85 um, between the pbias and VBF spines, which are quiet at
release. Its largest coupling to a logic net is now 1.2 fF (window_high), and the 10 us
ramp reads 0.85 % at tt (ngspice on the bench deck with the redrawn bias, 10 us ramp
only). The block keeps zero DRC errors and its LVS match.

16.5 Every block extracted
--------------------------

RREF keeps the schematic's drawn length. The load resistor of the transconductor and the
core's bias and sense resistors are extracted with the same res_high_po_0p35 model, so
the pairs' Gm, set by the reference current through RREF, still follows the load
resistor's conductance. How the 0.34 dB of gain lost at tt splits between the buffers'
wiring and the lower block current was not run. With every block extracted, signoff sim at tt gives 17.80 dB of gain (17.43 dB at
1.26 V and 17.96 dB at 1.44 V), 8.81 mW, a noise estimate of 14.94 dB, and a load-loop
phase margin of 58.9 deg, against 18.14 dB, 9.05 mW, 14.64 dB and 61.8 deg with the core
and transconductor alone extracted.
