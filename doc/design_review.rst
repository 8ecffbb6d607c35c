.. ---------------------------------------------------------------------------
.. design_review.rst   Findings of the plan review and their cover
.. ---------------------------------------------------------------------------

=====================
Pictrio design review
=====================

1. Method
=========

The plan was reviewed on paper before any design work by reviewers who had only the
requirements and the plan. Each finding below came with a failing case worked by hand
against the kit's model files. A second review of the same plan later added the cases
S1 to S4, its second revision the cases V1 to V4 for the load loop, and a review of the
SETTLE window, which departs from the plan's 5 mV, the cases W1 to W4. No limit was
eased in answer to any finding. The plan of the quadrature pair, the specification's
later work, went to one more reviewer with only the specification and the plan of the
single mixer, and its cases Q1 to Q11 were taken into that plan before anything of it
is built. Its figures are hand calculations and the operating point of one
nfet_01v8_lvt, and no block was simulated for it.

2. Findings
===========

The table gives each failing case, its severity, the fix taken into the design, and the
bench, figure or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The gain budget had no pole at the section node. Two coupled pair gates put 0.40 pF
       on each node, so the node pole at 1452 MHz cost 6 to 10 dB.
     - The pole is a line of the gain budget. Each pair is small (2/0.15 NMOS, 16/0.35
       PMOS) behind coupling capacitors ten times its gates.
     - ``conversion_gain.gain_db`` (row gain_typical)
   * - R2
     - high
     - Square switching of the PMOS load was assumed. A load near cut-off cannot carry the
       RF device current, so the node collapses and the RF device leaves saturation.
     - The load follows the LO nearly sinusoidally. VBP and the LO coupling keep the node
       above the RF device's saturation voltage over the cycle.
     - ``conversion_gain.node_min_v`` at every corner
   * - R3
     - high
     - The offset budget used one mismatch coefficient for every device, and the pairs and
       loads alone gave 22 to 24 mV at 3 sigma.
     - OUTP and OUTN are AC-coupled into the followers, so only the followers, sinks and
       their gate bias remain after the last coupling. Followers and sinks are 20 um2.
     - ``offset.offset_mv``, 30 samples at tt (row offset)
   * - R4
     - high
     - Frozen-LO noise decks that held the LO pins at an instant's value bypassed the LO
       coupling and railed the inverters.
     - A frozen instant is a state. Every node with LO-rate swing is sampled from the gain
       transient and held through 1 H, with the LO pins idle. The deck reports the worst
       hold miss and the instants with an RF device out of saturation.
     - ``noise.nf_ssb_db``, ``noise.hold_miss_mv`` (row noise_hold), pytest cases for the
       noise-figure arithmetic
   * - R5
     - high
     - AC-coupled gates settle over hundreds of microseconds, so the IF path stayed dead
       long after power-up and after EN, while the bias lines looked settled.
     - The SETTLE one-shot closes fast-settle switches across every coupling bias element
       after power-up and after EN rises. The start-up bench checks every bias point,
       pair and follower gates included.
     - ``bias_startup.error_pct``, ``enable.ready_us`` (row ready)
   * - R6
     - high
     - With EN low the IP drew about 0.25 mA through its followers, diode loads and a
       shunt-disabled inverter.
     - Standard-threshold drain switches in the followers, an enable foot under each
       diode load, a footer and a switched feedback resistor in the LO buffer.
     - ``enable.off_current_ua`` (row off_current at tt, printed at every corner)
   * - R7
     - high
     - A static model fitted from DC sweeps visits states that the running circuit never
       visits, and has no node pole.
     - Each model section stores charge at its node, with currents fitted with the node
       forced and the capacitance from an AC run.
     - ``model.gain_error_db`` at every corner (row model_gain_error, met, +0.94 dB at
       ff_hot in the clean-clone CI run at eabc99a)
   * - R8
     - high
     - LO ripple at a section node reaches the pair gates, and no pair bias kept both
       devices saturated at the ripple peak at ss -20 C and 1.26 V.
     - The pairs are equal-k complementary inverters biased at their own trip point, into
       complementary diode loads. Their current is odd about the bias, so the ripple
       leaves no DC at OUTP and OUTN, and the LO fundamental cancels between the two
       pairs on each output.
     - ``conversion_gain.ripple_mv`` and the gain row at 1.26 V
   * - R9
     - medium
     - The pair gate resistor was sized from a noise share about 100 times too tight, and as
       xhigh_po it would be 13.6 mm long.
     - Each gate is biased through an anti-series MOS pseudo-resistor with a fast-settle
       switch. xhigh_po is not used.
     - ``noise.nf_ssb_db``
   * - S1
     - high
     - LO ripple across a one-sided pseudo-resistor is rectified and moves the gate by
       about 150 mV over milliseconds, which no short bench sees.
     - The pseudo-resistors are two diode-connected PMOS in anti-series with their wells
       on their own sources, so the element is odd in voltage. A 0.2 Mohm poly resistor
       between each pair gate and its bias elements leaves them a small part of the
       ripple, which also stops the settle switch rectifying it while SETTLE is high.
     - still open: the pair gates still drift by up to 1 mV/us after SETTLE in the enable
       run, and no bench runs the milliseconds that the drift would take
   * - S2
     - high
     - RF gate bias resistors add their 2 MHz noise in the frozen-LO estimate as if it
       were at 1452 MHz.
     - One gate node per RF pin (so the resistor noise reaches OUTP and OUTN alike), 21 kohm
       poly resistors, and in the noise deck only the RF coupling scaled by 726. RF and
       PMOS gates are in the start-up check.
     - ``noise.nf_ssb_db``, ``bias_startup.error_pct``
   * - S3
     - high
     - A square-law PMOS diode load limits IIP3 to about -15 dBm at the planned gain.
     - The load is a complementary diode pair with equal k, whose current is linear in
       voltage while both devices conduct.
     - ``model.iip3_dbm`` at every corner (row iip3, missed, -14.29 dBm at ss_hot in the
       clean-clone CI run at eabc99a, pending); the design notes split it by stage
   * - S4
     - medium
     - The noise budget omitted signal losses and understated the pair noise, so the
       15 dB row has no margin.
     - The noise figure is measured, and the design notes keep the budget against it.
       Still open: with every block extracted the estimate is 14.94 dB at tt but misses
       15 dB at ss_cold, ss_hot and ff_hot (17.86 dB, clean-clone CI run at eabc99a), and
       the row is in the pending list.
     - ``noise.nf_ssb_db`` at every corner
   * - V1
     - high
     - A SETTLE started by the reference ends while VDD still rises or before the load
       loop has settled, so the pair gates carry the rest of the step.
     - SETTLE is to stay high while VDD rises, until the reference and SECM have settled,
       and for about 1 us after.
     - ``enable.ready_us`` (1.61 us at tt), ``bias_startup.error_1us_pct`` and
       ``error_100us_pct``, and ``make ramp_1ms`` (0.51 % at tt, design notes 6.3);
       the 1 us ramp at ss_cold is still listed (settle_ramp_1us_ss_cold)
   * - V2
     - high
     - Both pair devices saturated at the ripple peak needs a supply of four times the
       ripple plus the IF swing.
     - The rule is dropped. The back end is to be measured with the ripple present.
     - ``conversion_gain.core_gain_db``, ``back_end_db`` and ``ripple_mv`` at every corner
       and supply end, measured with the ripple present
   * - V3
     - medium
     - The two-pass start pins SECM through the section nodes, and the loop's gain turns
       a small error into a large VBP step inside the window.
     - The first pass runs 600 ns and the measured passes start SECM, VBP and the
       amplifier nodes with ``.ic`` beside the section nodes.
     - ``conversion_gain.gain_db`` at every corner (-8.3 dB at ss_cold before the fix,
       19.2 dB after), started from the searched state of bench/steady_state.sp, with
       ``gate_shift_mv`` and ``gate_error_mv`` printed
   * - V4
     - medium
     - Extraction, the load-loop bench, the search and the offset samples may exceed the
       CI budget.
     - CI time is budgeted in core-minutes.
     - every bench prints ``sim_time_ns`` and .ci/run prints its own run time
   * - W1
     - high
     - The SETTLE window compares SECM with SREF, but the loop settles at SREF plus its DC
       error plus the amplifier offset. At ff 85 C, 1.26 V with high resistors and
       capacitors the error is +30 mV, so with a window of about +-43 mV and 7.6 mV to
       9.2 mV sigma of offsets 3 % to 8 % of parts would hold SETTLE high for good.
     - The window was widened from +-27 mV (2 of 10 samples stuck at tt) to about
       +-43 mV, and the amplifier offset cut from 14.2 mV to 4.6 mV sigma. A timeout or a
       slope detector on VBP, which cannot stick, is not built.
     - still open: ``conversion_gain`` samples at tt (10 of 10 released); no mismatch run
       of the enable bench or at the crossings (pending settle_window_stuck)
   * - W2
     - medium
     - CI does not see W1: the crossing is not a sign-off corner and the enable bench has
       no mismatch samples.
     - none yet
     - still open (pending settle_window_stuck)
   * - W3
     - medium
     - SETTLE has no latch, so a window that opens later (a temperature step, a supply
       glitch at the slope detector) closes the fast-settle switches in operation.
     - none yet
     - still open (pending settle_relatch)
   * - W4
     - low
     - The window's flip point was stated as a 2:1 current ratio, which gives only
       n Ut ln 2.
     - The copies are 2:1 into half-tail sinks, so each output flips at a 3:1 ratio of the
       input pair, n Ut ln 3, about 40 mV at 27 C and 44 mV to 51 mV at 85 C.
     - the device comments in xschem/gen_bias.py; no DC sweep of the edges yet
   * - Q1
     - high
     - The pair draws about 2 x 9.0 - 0.19 = 17.8 mW at tt against the 13 mW power limit,
       and the plan read that limit as one path and its share of the bias.
     - The 13 mW limit stays judged on the single path. The pair's power is printed and
       stands open until a limit is set for the pair. The budget now uses the measured
       power by block.
     - quadrature plan section 4; pending quadrature (not built)
   * - Q2
     - high
     - A 4 x 3 grid of LO phase and gain errors with ten samples on the transistors takes
       370 to 616 core-minutes at tt alone, against the CI budget.
     - Delaying the Q LO rotates the wanted and image phasors of Q by +omega tau and
       -omega tau exactly, so the sweeps are applied to the phasors of one run, with one 5
       degree transistor run as a check. Samples are a make target.
     - quadrature plan section 5; not built
   * - Q3
     - medium
     - A 0.5 dB gain error at the LO pins reaches the IF as far less, because the
       inverters limit, and mostly moves the buffer delay, so the bench would print 0.5 dB
       beside a rejection near that of 0 dB.
     - Gain error is a scale factor on the Q phasors. An LO amplitude sweep is labelled as
       sensitivity and prints the measured gain ratio and phase difference.
     - quadrature plan section 5; not built
   * - Q4
     - medium
     - The sideband sign was not defined, so a swapped LO or IF pin pair, or a ratio taken
       larger over smaller, prints a good figure for the wrong sideband, and fitting Q's
       amplitude or phase calibrates the error away.
     - Q is rotated by exactly -90 degrees with nothing fitted, irr_db is signed, and the
       bench fails if the wanted combination is the smaller one. A pytest case on a
       synthetic pair (41.18 dB at 1 degree) checks the sign and the order of runs.
     - quadrature plan section 5; not built
   * - Q5
     - medium
     - At 40 dB the recombined image is about 5 mV, and a differential ramp of 5 mV over
       the window leaks 1.6 mV into the 2 MHz bin, so the figure reads anywhere from 37.6
       dB to 43.4 dB.
     - The phasor is fitted with an offset and a slope, the drift is printed a path and
       limited, and a floor case must read at least 60 dB.
     - quadrature plan section 5; not built
   * - Q6
     - medium
     - With 0.42 dB sigma between the paths the rejection at 3 sigma is 22.7 dB, and the
       worst of ten samples reads about 4 dB better than that.
     - e and p are measured a sample, thirty samples, and the rejection is reported at the
       3 sigma point. Trim or calibration outside the IP is named if that falls short.
     - quadrature plan section 4; not built
   * - Q7
     - medium
     - The plan had no phase budget, and 20 um of unequal metal1 LO route into 200 fF of
       gates gives 1.9 degrees, which a SPICE top level and capacitance-only extraction
       cannot see.
     - A phase budget table, a drawn top level for the pair with LO routes equal to within
       2 um, and extraction of the LO nets with resistance.
     - quadrature plan sections 3 and 4; not built
   * - Q8
     - low
     - The RF loading left out the Miller part of Cgd (about 66 fF a gate), so the pair
       costs 0.31 dB of source-referred gain and noise, not 0.17 dB.
     - The budget uses the Miller-loaded node, and an AC run of the pair at the RF pins
       measures the input admittance.
     - quadrature plan section 4; not built
   * - Q9
     - low
     - e read as a power fraction gives 36.8 dB instead of 39.6 dB, and LO and IF phase
       errors can cancel.
     - e is the amplitude ratio less one, and p is the LO phase error less the IF path
       phase error.
     - quadrature plan section 4
   * - Q10
     - low
     - The figure assumes an ideal rotation and sum and could be read as taken at OUTP and
       OUTN.
     - The figure is labelled as the IP's image rejection at the IF pins with ideal
       recombination.
     - quadrature plan section 5
   * - Q11
     - low
     - The risk named LO kickback onto the shared RF gates, which cancels within one core
       and would in any case mix to DC and twice the LO.
     - The risk now names the interaction between the paths at RF, which the 5 degree
       transistor run covers.
     - quadrature plan section 6; not built
   * - D1
     - low
     - The documents stated the EN-low current, the ready time and the gains beyond what
       the benches hold: after EN falls, before SETTLE falls, and after a supply change.
     - Documents narrowed; circuit unchanged.
     - no bench runs these cases
