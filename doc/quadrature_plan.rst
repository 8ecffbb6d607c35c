.. ---------------------------------------------------------------------------
.. quadrature_plan.rst   Plan of the I/Q pair of Pictrio cores
.. ---------------------------------------------------------------------------

=====================================
Pictrio quadrature pair, plan
=====================================

1. Design
=========

A low-IF receiver needs the IF in two phases, I and Q, so that the image at 1448 MHz can
be rejected after the mixer. The quadrature pair is two Pictrio signal paths, I and Q,
that share the RF pins and the bias, each driven by its own LO phase. The LO phases are
supplied at the pins in quadrature, so the pair itself holds no phase generator, and the
image is rejected after the IF pins by a 90 degree shift of one path and a sum, outside
the IP. Nothing here is built yet.

2. Pins
=======

The pair keeps the pins of Pictrio and doubles the LO and IF pins.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Direction
     - Description
   * - VDD, VSS, EN
     - supply, input
     - as for Pictrio
   * - RFP, RFN
     - input
     - 1452 MHz from a 100 ohm differential source, shared by both paths
   * - LOIP, LOIN, LOQP, LOQN
     - input
     - 1450 MHz, 0 dBm available a phase from 100 ohm differential, Q lagging I by
       90 degrees
   * - IFIP, IFIN, IFQP, IFQN
     - output
     - 2 MHz, each pin loaded by 1 pF in parallel with 10 kohm to VSS

3. Blocks
=========

Each path is a lo_buffer, a mixer_core, a transconductor and an if_buffer, instantiated
once for I and once for Q in a hand-written top level. One bias block serves both paths,
with a second load-loop amplifier and a second SECM input so that each core holds its own
section-node mean. The two mixer cores are placed mirrored about the RF pin axis, so that
the RF wiring to each is equal.

4. Budgets
==========

RF input. Each RF pin drives one gate node in each core behind the 2 pF coupling. The
node holds two RF gates, the 128 fF of wiring and plate of the extracted core, and the
Miller part of each gate-drain capacitance. One nfet_01v8_lvt of the core (gm 14.8 mS,
Cgd about 17 fF with overlap) sees a section-node gain of about 3.9 at 1452 MHz, so each
gate adds about 66 fF and the node grows from 0.29 pF to about 0.42 pF. Against the
50 ohm source of each side the pair then loses about 0.42 dB of source-referred gain
against 0.11 dB for one core, 0.31 dB more, and the noise figure rises by about the
same. The pin-referred gain does not move. An AC run of the pair at the RF pins
measures the input admittance, which replaces this estimate.

Power. One path draws 9.03 mW at tt with its share of the bias (power by block in the
datasheet), and the bias 0.19 mW, so the pair draws about 2 x 9.03 - 0.19 = 17.9 mW
plus the second load-loop amplifier. The specification's power limit of 13 mW at tt
belongs to Pictrio and stays judged on the single path. The specification sets no
limit for the pair, so its power is printed and stands as an open row until a limit is
set for it.

Image rejection. The gain error e is the amplitude ratio of the Q path to the I path
less one, and the phase error p is the LO phase error less the IF path phase error
(Q against I, positive where Q lags by more than 90 degrees). An LO phase error and an
IF path phase error of the same sign cancel. The image rejection ratio is

    IRR = (1 + 2 (1 + e) cos p + (1 + e)^2) / (1 - 2 (1 + e) cos p + (1 + e)^2)

so e = 0.0116 (0.1 dB) and p = 1 degree give 39.6 dB, and e alone at 1.27 dB (3 sigma
of the path difference below) gives 22.7 dB. The path gain mismatch comes from the RF
devices, loads and pairs. The lowest of ten conversion_gain samples at tt sits 0.49 dB
below the nominal gain, which suggests about 0.3 dB sigma a path and 0.42 dB sigma for
the difference of two independent paths. The worst of ten samples sits near 1.9 sigma
and so reads about 4 dB better than the 3 sigma point. The figure at the 3 sigma point
is therefore the one reported, and if it falls short of the receiver's need, the
receiver must trim or calibrate the paths outside the IP.

The phase error has the following estimated parts at 1450 MHz, where 1 degree is
1.92 ps.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Part
     - Cause
     - Estimate
   * - LO pins
     - quadrature of the source
     - 0 in the bench, the receiver's own
   * - LO buffer
     - delay mismatch of the two inverters
     - measured per mismatch sample
   * - LO routes
     - 20 um of unequal minimum-width metal1 into 200 fF of load gates
     - 1.9 degrees, so routes are equal to within 2 um
   * - Section node pole
     - omega R0 Cn = 0.547 (28.7 degrees), 1 % of R0 Cn moves 0.24 degree
     - about 0.41 degree sigma from RF device mismatch
   * - IF couplings
     - high-pass corners far below 2 MHz
     - under 0.1 degree

5. Verification
===============

Image rejection is taken at the IF pins, as IFIP - IFIN and IFQP - IFQN, with an ideal
-90 degree rotation of Q and an ideal sum, and the pins loaded by 1 pF and 10 kohm. It
is the IP's own figure, and a receiver's recombiner lowers it by its own error.

A new bench, image_rejection, drives the RF pins with the wanted tone at 1452 MHz and,
in a second run, with the image at 1448 MHz, both at -30 dBm, sharing the first pass
(the steady-state search and the load-loop start). The 500 ns window holds whole
cycles of every tone (724 of the image, 725 of the LO, 726 of the wanted tone, one of
the IF), so DC and LO leakage fall outside the 2 MHz bin. Each path's 2 MHz phasor is
fitted by least squares together with an offset and a slope over the window, and the
slope times the window is printed a path and must stay under a set drift, because a
ramp of 5 mV leaks 1.6 mV into the bin against an image output of about 5 mV at 40 dB.

With Q lagging I at the LO and the RF above the LO, the wanted IF of Q leads I by 90
degrees and the image IF lags it by 90 degrees, so the wanted combination is I - jQ.
The bench rotates Q by exactly -90 degrees with no fitted amplitude or phase, uses the
same combination in both runs, and prints irr_db signed. It fails if the wanted
combination is the smaller one, which catches a swapped LO or IF pin pair. A pytest
case checks the measurement on a synthetic I/Q pair of known answer (41.18 dB at
1 degree), and with Q's sign flipped and the runs in the wrong order.

Delaying the Q LO by tau rotates the wanted phasor of Q by +omega_LO tau and its image
phasor by -omega_LO tau exactly, and a gain error scales both Q phasors. The sweeps of
LO phase error (0, 1, 2 and 5 degrees) and gain error (0, 0.1 and 0.5 dB) are therefore
applied to the phasors of the run at p = 0 and e = 0, not run on the transistors. One
transistor run at 5 degrees confirms that coupling between the paths at RF does not
break this. A floor case (no mismatch, p = 0, e = 0) must read at least 60 dB, or at
least 10 dB above every reported case. A gain error at the LO pins is not a gain error
of the path, because the self-biased inverters limit, and mostly injects phase through
the buffer delay, so any LO amplitude sweep is labelled as LO amplitude sensitivity and
prints the measured gain ratio and phase difference beside irr_db.

CI runs the nominal case and the 5 degree check at tt. Thirty fixed-seed mismatch
samples at tt are a make target whose results are recorded: e and p a sample, their
3 sigma, and the image rejection at the 3 sigma point. The same steady-state search and
frozen-LO noise method as for Pictrio apply to each path.

6. Risks
========

1. Coupling between the paths at RF. Within one core, LO kickback onto an RF gate node
   cancels, because sections 1 and 3 sit on RFP with opposite LO phases, and a residue
   at 1450 MHz is mixed by the other core to DC and twice the LO, not to 2 MHz. The
   interaction between the paths at RF is what could break the phasor sweeps above, and
   the 5 degree transistor run covers it.
2. The shared bias with two load loops, and SETTLE waiting for both.
3. CI time. One IP over 1 us takes up to 3 core-minutes on the schematic and 5 extracted,
   so one pair run of two 0.7 us passes takes 8 to 14 core-minutes. A grid of phase and
   gain errors with ten samples on the transistors would take 370 to 616 core-minutes at
   tt alone, which is why the sweeps are applied to the phasors and the samples are a
   make target.
