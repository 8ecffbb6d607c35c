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

The table gives the figures of clean-clone `.ci/run`s at commits eabc99a and c3d4d7e,
which printed the same figures, from `signoff run signoff/pictrio.toml`, at the typical
corner (tt, 1.35 V, 27 C) unless a row names a corner. Between the two commits only
documents, the pending list, the `make sim` target and the structure of the layout
scripts changed, with the drawn geometry unchanged. The run at c3d4d7e took 4010 s and
ended in SIGNOFF OPEN for pictrio and the transconductor and SIGNOFF PASS for the other
four blocks. Every block is its extracted layout (capacitance only); IIP3 and the gain
error are figures of the Verilog-A model fitted at each corner. The figures at every
corner are in doc/datasheet.rst, and each open row with its reason in signoff/pending.

| Figure | Limit | Figure (every block extracted) |
|---|---|---|
| Conversion gain | at least 13 dB | 17.80 dB |
| Conversion gain, worst corner and supply end (part enabled at that supply) | at least 10 dB | 12.96 dB at ff_hot and 1.26 V (up to 19.92 dB at ss_cold and 1.26 V) |
| Conversion gain over 10 mismatch samples (stretch, `make gain_mismatch`) | at least 13 dB | 18.53 dB lowest (core alone extracted, CI run at e34c46e) |
| SSB noise figure (estimate from 16 frozen LO phases) | at most 15 dB | 14.94 dB at tt, 17.86 dB at ff_hot, not met (pending) |
| IIP3 (model) | at least -8 dBm | -12.94 dBm at tt, -14.29 dBm at ss_hot, not met (pending) |
| Model gain less transistor gain, worst corner | within 1 dB | +0.94 dB at ff_hot |
| Power | at most 13 mW | 8.81 mW |
| IF offset, mean and 3 sigma of 30 mismatch samples | within 20 mV | -4.04 mV to +2.95 mV |
| Bias error 2 us after a 10 us supply ramp, worst corner | at most 2 % | 1.31 % at ss_cold |
| LO buffer bias error after the same ramp, worst corner | at most 2 % | 0.0013 % at ss_cold |
| LO buffer loop phase margin, worst corner | at least 45 deg | 86.5 deg at ss_cold |
| Load loop phase margin with the LO running, worst corner | at least 45 deg | 58.9 deg at tt |
| Supply current with EN low, never enabled since power-up | at most 1 uA | 0.0011 uA (0.080 uA at ff_hot, printed only) |
| Bias points within 2 % after EN rises, LO running | at most 3 us | 1.71 us |

Each block also has a configuration of its own, which checks DRC, LVS and one figure of
the extracted block. All five have zero DRC errors and an LVS match.

| Block | Width x height | Area | Verdict of its own configuration |
|---|---|---|---|
| mixer_core | 108.0 x 98.4 um | 10630 um2 | SIGNOFF PASS (largest section node 105 fF against 200 fF) |
| transconductor | 121.1 x 165.7 um | 20073 um2 | SIGNOFF OPEN (pairs load each section node with 56.0 fF to 78.6 fF against 50 fF) |
| lo_buffer | 75.6 x 56.7 um | 4286 um2 | SIGNOFF PASS (loop margin 86.5 deg at ss_cold) |
| if_buffer | 54.1 x 93.6 um | 5066 um2 | SIGNOFF PASS |
| bias | 117.6 x 126.9 um | 14931 um2 | SIGNOFF PASS |

The top level is hand-written SPICE and not drawn, so the blocks sum to 54986 um2
before the wiring between them.

## Set-up

The project needs ngspice, xschem, OpenVAF, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and the sign-off command `signoff`, which judges every figure against
the locked limits. Only a last line of SIGNOFF PASS from `signoff` is signed off. While
rows stay open it ends in SIGNOFF OPEN, and each open row is listed with its reason in
signoff/pending.

```
make sim               # netlists, model and every bench at the typical corner
make layout            # the five blocks from their Magic Tcl scripts, into build/layout
make model             # the Verilog-A model, compiled by OpenVAF
make check             # pytest, then signoff run on every configuration in signoff/
make crossings         # each block's shortest bench at the corner crossings (outside CI)
make ramp_1ms          # the 1 ms supply ramp (outside CI), CORNER=tt by default
make gain_mismatch     # conversion_gain over ten mismatch samples at tt (outside CI)
make ready_corners     # EN rising with the LO at every corner (outside CI)
make power_blocks      # supply power of each block at every corner (outside CI)
make model_sweeps      # model gain against LO power and IIP3 at every corner (outside CI)
make iip3_transistors  # two-tone run on the transistors at tt (outside CI)
```

`.ci/run` installs the Python packages, calls `make check` and prints signoff/pending.
The plots in doc/ are drawn by doc/plot_datasheet.py and doc/plot_waveforms.py from the
files of a signoff run, which need matplotlib, and by layout/plot.py from the GDS, which
needs the klayout module ($PYTHON_EXE).

## Contents

| Folder | Contents |
|---|---|
| xschem | the five leaf schematics and symbols, two of them typed out by the gen_*.py scripts beside them |
| spice | pictrio.spice, the hand-written top level |
| layout | one Magic Tcl script a block, draw.tcl and rows.tcl with the drawing procedures they share, and plot.py for the layout pictures |
| bench | one ngspice deck a bench, the load-loop start and the coupled-gate search that the gain, noise and offset decks include, and crossings.toml |
| measure | tone amplitude, conversion gain, intercept and noise figure code called by the benches |
| model | the Verilog-A model, its fit from block sweeps and the model bench |
| signoff | the sign-off configurations (the whole IP, and one a drawn block), the locked limits copy and the pending list |
| tests | pytest tests, cases written here and the planted fault patches |
| doc | datasheet, design review, design notes, the quadrature plan and plots |
