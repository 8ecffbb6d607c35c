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

RF input. Each RF pin drives one gate node in each core, about 0.29 pF (two RF gates
and the 128 fF of wiring and plate of the extracted core) behind the 2 pF coupling, so
0.26 pF a core and 0.51 pF for the pair, 215 ohm at 1452 MHz. Against the 50 ohm source
of each side the pin then keeps 0.974 of its open voltage (-0.23 dB) against 0.993
(-0.06 dB) for one core, so each path loses about 0.17 dB of source-referred gain, and
the noise figure rises by about the same.

Power. Two paths draw about twice the 9.0 mW of one Pictrio at tt, 18 mW, less the
shared bias (0.19 mW). The power row of Pictrio (13 mW at tt) holds for one path and
its share of the bias; the pair has its own power figure, printed.

Image rejection. With a gain mismatch e between the paths (as a fraction) and a phase
error p (radians) between the LO phases and the paths, the image rejection ratio is

    IRR = (1 + 2 (1 + e) cos p + (1 + e)^2) / (1 - 2 (1 + e) cos p + (1 + e)^2)

so 0.1 dB and 1 degree give 39.6 dB. The path-to-path gain mismatch comes from the
mismatch of the RF devices, loads and pairs. The lowest of the ten conversion_gain
samples at tt sits 0.49 dB below the nominal gain (18.53 dB against 19.02 dB), which
suggests about 0.3 dB sigma a path; the image_rejection samples measure it.

5. Verification
===============

A new bench, image_rejection, drives the RF pins with the wanted tone at 1452 MHz and,
in a second run, with the image at 1448 MHz, both at -30 dBm, and takes the 2 MHz
phasors of the I and Q outputs over the same coherent 500 ns window as conversion_gain.
The measurement shifts Q by 90 degrees numerically, sums, and prints the ratio of the
wanted to the image output as irr_db. It repeats at LO phase errors of 0, 1, 2 and
5 degrees (a delay of the Q sources) and at source gain mismatches of 0, 0.1 and 0.5 dB
between the LO phases, and with 10 fixed-seed mismatch samples at tt. The same
steady-state search and frozen-LO noise method as for Pictrio apply to each path.

6. Risks
========

1. Coupling between the paths through the shared RF gate nodes. The LO of each path
   reaches its RF gates through the RF device's gate-drain capacitance, and so reaches
   the other path's gates in quadrature.
2. The shared bias with two load loops, and SETTLE waiting for both.
3. CI time: the pair doubles the size of every transient.
