# Pictrio

Pictrio is a double-balanced downconversion mixer IP for a 1452 MHz DAB receiver on
SKY130. It runs from 1.26 V to 1.44 V with no transistor stacked above another in the
signal path. Each of four sections passes the current of an RF-driven saturated
nfet_01v8_lvt through a triode pfet_01v8_lvt whose channel resistance the LO modulates,
so the section node carries the product of RF and LO. The sections are cross-connected
so that RF and LO feedthrough cancel, and each section node is AC-coupled into a
complementary transconductance pair. Two matched diode loads sum the pair currents into
the IF voltage, which two source followers drive onto the IF pins. A self-biased
inverter buffers the LO, and a beta multiplier with start-up, enable and SETTLE logic
biases every block. A load loop holds the mean of the four section nodes at a set drop
below VDD by moving the load gate bias VBP.

```
 LOP,LON ─► lo_buffer ─► LOA,LOB ─┐
                                  ▼
 RFP,RFN ──────────────────► mixer_core ─► C1..C4 ─► transconductor ─► OUTP,OUTN ─► if_buffer ─► IFP,IFN
                                  ▲                        ▲                              ▲
 EN ─► bias ─► VBN,VBP ───────────┘   VGN,VGP,SETTLE ──────┘          VBF,VBG,SETTLE ─────┘
```

## Results

The table gives the figures of a clean-clone `.ci/run` at commit 2ba7f55 (the circuits of this landing; later commits change
documents and the pending list only), from
`signoff run signoff/pictrio.toml`, at the typical corner (tt, 1.35 V, 27 C) unless a row names a corner. The
mixer core is its extracted layout (capacitance only); the transconductor, LO buffer, IF buffer and bias are
schematics. The corners and the open rows are in doc/datasheet.rst, doc/design_notes.rst and signoff/pending.

| Figure | Limit | Figure (extracted core, other blocks schematic) |
|---|---|---|
| Conversion gain | at least 13 dB | 19.02 dB |
| Conversion gain, worst corner and supply end | at least 10 dB (extracted) | 14.00 dB at ff_hot and 1.26 V (up to 21.71 dB at ss_cold and 1.44 V) |
| Conversion gain over 10 mismatch samples (stretch, `make gain_mismatch`) | at least 13 dB | 18.53 dB lowest (CI run at e34c46e) |
| SSB noise figure (estimate from 16 frozen LO phases) | at most 15 dB (extracted) | 12.02 dB at tt, 15.25 dB at ss_hot, not met (pending) |
| Power | at most 13 mW | 9.07 mW |
| IF offset, 3 sigma of 30 mismatch samples | at most 20 mV | 5.20 mV |
| Bias error 2 us after a 10 us supply ramp, worst corner | at most 2 % | 1.08 % at ss_cold |
| LO buffer loop phase margin, worst corner | at least 45 deg | 84.0 deg |
| Load loop phase margin with the LO running, worst corner | at least 45 deg | 61.0 deg |
| Supply current with EN low | at most 1 uA | 0.0009 uA |
| Ready time after EN rises with the LO running | at most 3 us | 1.61 us (4.41 us at ss_hot, printed only) |
| IIP3 | at least -8 dBm (model) | not built yet |

The drawn blocks each have their own configuration: mixer_core (10630 um2, 108.0 x 98.4 um) ends in SIGNOFF
PASS, with its largest section node at 105 fF against 200 fF, and the transconductor (20073 um2,
121.1 x 165.7 um) in SIGNOFF OPEN, because its pairs load each section node with 56.0 fF to 78.6 fF against 50 fF.

## Set-up

The project needs ngspice, xschem, OpenVAF, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and the sign-off command `signoff`, which judges every figure against
the locked limits. Only a last line of SIGNOFF PASS from `signoff` is signed off. While
rows stay open it ends in SIGNOFF OPEN, and each open row is listed with its reason in
signoff/pending.

```
make sim        # netlists from xschem, then every bench at the typical corner
make layout     # the drawn blocks from their Magic Tcl scripts, into build/layout
make check      # pytest, then signoff run on every configuration in signoff/
make crossings  # each block's shortest bench at the corner crossings (outside CI)
make ramp_1ms   # the 1 ms supply ramp (outside CI), CORNER=tt by default
make gain_mismatch  # conversion_gain over ten mismatch samples at tt (outside CI)
make ready_corners  # EN rising with the LO at every corner (outside CI)
```

`.ci/run` installs the Python packages, calls `make check` and prints signoff/pending.
The plots in doc/ are drawn by doc/plot_waveforms.py, which also needs matplotlib.

## Contents

| Folder | Contents |
|---|---|
| xschem | the five leaf schematics and symbols, two of them typed out by the gen_*.py scripts beside them |
| spice | pictrio.spice, the hand-written top level |
| layout | one Magic Tcl script a drawn block, draw.tcl with the drawing procedures they share, and plot.py for the layout pictures |
| bench | one ngspice deck a bench, the load-loop start and the coupled-gate search that the gain, noise and offset decks include, and crossings.toml |
| measure | tone amplitude, conversion gain and noise figure code called by the benches |
| signoff | the sign-off configurations (the whole IP, and one a drawn block), the locked limits copy and the pending list |
| tests | pytest tests, cases written here and the planted fault patches |
| doc | datasheet, design review, design notes and plots |
