#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_lo_buffer.py   Types out lo_buffer.sch and lo_buffer.sym
# ---------------------------------------------------------------------------
import sys
OUT = sys.argv[1] if len(sys.argv) > 1 else "/work/main/xschem"
RULE = "* " + "-" * 75
PORTS = ["VDD", "VSS", "EN", "LOP", "LON", "LOA", "LOB"]

AREA = {
    "ad": "'int((nf+1)/2) * W/nf * 0.29'",
    "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
    "as": "'int((nf+2)/2) * W/nf * 0.29'",
    "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
}

lines = []
labels = 0

def label(x, y, net, left=False):
    global labels
    labels += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{labels} lab={net}}}")

def text(x, y, words, size=0.2):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

def fet(model, name, x, y, W, L, nf, d, g, s, b, why):
    sym = f"sky130_fd_pr/{model}.sym"
    attrs = (f"name={name} L={L} W={W} nf={nf} mult=1 model={model} spiceprefix=X\n"
             f"ad=\"{AREA['ad']}\"\npd=\"{AREA['pd']}\"\n"
             f"as=\"{AREA['as']}\"\nps=\"{AREA['ps']}\"\n"
             f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0")
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
    top, bottom = (s, d) if model.startswith("pfet") else (d, s)
    label(x + 20, y - 30, top)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, b)
    label(x - 20, y, g, left=True)
    text(x - 60, y + 45, why)

def res(name, x, y, W, L, p, m, b, why):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                 f"{{name={name} W={W} L={L} model=res_high_po spiceprefix=X mult=1}}")
    label(x, y - 30, p)
    label(x, y + 30, m)
    label(x - 20, y, b, left=True)
    text(x - 60, y + 45, why)

def mim(name, x, y, W, L, top, bottom, why):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    text(x - 60, y + 45, why)

# ports
for k, port in enumerate(PORTS):
    lines.append(f"C {{iopin.sym}} -300 {-760 + 20 * k} 0 0 {{name=p{k + 1} lab={port}}}")

# enable inverter
text(2900, -560, "Enable inverter", 0.3)
fet("pfet_01v8", "MENP", 3000, -420, 2, 0.15, 1, "enb", "EN", "VDD", "VDD",
    "static level, minimum size")
fet("nfet_01v8", "MENN", 3000, -240, 1, 0.15, 1, "enb", "EN", "VSS", "VSS",
    "static level, minimum size")

# one inverter a phase
for phase, lo, out, x0 in (("a", "LOP", "LOA", 0), ("b", "LON", "LOB", 1500)):
    P = phase.upper()
    node_in, foot, fb1, fb2 = f"in_{phase}", f"foot_{phase}", f"fb1_{phase}", f"fb2_{phase}"
    text(x0, -560, f"Phase {P}, {lo} to {out}", 0.3)

    mim(f"CIN{P}", x0 + 60, -420, 22, 22, node_in, lo,
        "about 1 pF, 3x the inverter gate")

    fet("pfet_01v8", f"MC{P}", x0 + 360, -420, 16, 0.15, 4, node_in, "EN", "VDD", "VDD",
        "clamp, input under 1.8 V at EN low")
    fet("pfet_01v8_lvt", f"MP{P}", x0 + 720, -420, 88, 0.35, 16, out, node_in, "VDD", "VDD",
        "pull-up, 4.4x MN centres duty cycle")
    fet("nfet_01v8_lvt", f"MN{P}", x0 + 720, -240, 20, 0.15, 10, out, node_in, foot, "VSS",
        "pull-down, full swing into 0.35 pF")
    fet("nfet_01v8", f"MF{P}", x0 + 720, -60, 40, 0.15, 8, foot, "EN", "VSS", "VSS",
        "footer, 2x MN for a small drop")

    res(f"R1{P}", x0 + 60, 160, 0.35, 25, out, fb1, "VSS",
        "25 kohm, 50 kohm feedback in all")
    fet("nfet_01v8_lvt", f"MSN{P}", x0 + 360, 160, 2, 0.15, 1, fb1, "EN", fb2, "VSS",
        "switch, mid-rail so low threshold")
    fet("pfet_01v8_lvt", f"MSP{P}", x0 + 720, 160, 2, 0.35, 1, fb2, "enb", fb1, "VDD",
        "switch, mid-rail so low threshold")
    res(f"R2{P}", x0 + 1080, 160, 0.35, 25, fb2, node_in, "VSS",
        "25 kohm, splits ripple from switch")

text(-300, 320, "The feedback switch uses low-threshold devices because it sits at mid-rail,\n"
     "where standard-threshold devices barely conduct at ss -20 C. With EN low the clamp\n"
     "holds the input at VDD and the output floats to within 40 mV of VDD, so the switch\n"
     "has almost no voltage across it, and the footer is in series with every path\n"
     "from VDD to VSS.", 0.25)

head = ("v {xschem version=3.4.5 file_version=1.2\n" + RULE + "\n"
        "* lo_buffer.sch   Self-biased inverter LO buffer\n" + RULE + "\n* typed out by gen_lo_buffer.py, which is the source to edit\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
open(f"{OUT}/lo_buffer.sch", "w").write(head + "\n".join(lines) + "\n")

# symbol
sym = ["v {xschem version=3.4.5 file_version=1.2\n" + RULE + "\n"
       "* lo_buffer.sym   LO buffer symbol\n" + RULE + "\n}",
       "G {}",
       "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
       "V {}", "S {}", "E {}",
       "L 4 -60 -90 60 -90 {}", "L 4 60 -90 60 90 {}", "L 4 60 90 -60 90 {}", "L 4 -60 90 -60 -90 {}"]
left, right = PORTS[:5], PORTS[5:]
for k, port in enumerate(left):
    y = -60 + 30 * k
    sym.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}")
    sym.append(f"L 4 -80 {y} -60 {y} {{}}")
    sym.append(f"T {{{port}}} -55 {y - 5} 0 0 0.2 0.2 {{}}")
for k, port in enumerate(right):
    y = -15 + 30 * k
    sym.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={port} dir=inout}}")
    sym.append(f"L 4 60 {y} 80 {y} {{}}")
    sym.append(f"T {{{port}}} 55 {y - 5} 0 1 0.2 0.2 {{}}")
sym.append("T {@symname} -55 -115 0 0 0.25 0.25 {}")
sym.append("T {@name} -55 95 0 0 0.2 0.2 {}")
open(f"{OUT}/lo_buffer.sym", "w").write("\n".join(sym) + "\n")
