# ---------------------------------------------------------------------------
# search_devices.py   Bias-network devices of the coupled gates, by net
# ---------------------------------------------------------------------------
"""Names the devices that the steady-state search reads.

The search (bench/steady_state.ctl) reads the channel and junction currents
of each coupled gate's pseudo-resistor halves and settle switch. A schematic
netlist names them XM9 and so on, and an extracted one numbers them anew, so
the devices are found here by the nets that they join, in the very netlist
that the run simulates, and written as ngspice control variables.

Each leg must be exactly one MOSFET whose bulk is the expected net, and its
junction terminal is the other one; a drain/source swap by the extractor only
changes which junction current (ibd or ibs) is read.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tone import MeasureError

# instance paths of the blocks in spice/pictrio.spice
BLOCKS = {"transconductor": "xdut.xgm", "if_buffer": "xdut.xif"}


# ---------------------------------------------------------------------------
# Held networks
# ---------------------------------------------------------------------------

def held_legs():
    """Every held node in search order, with its two legs.

    A leg is (block, node, far net, bulk net). The outer node of a network
    sits between the gate filter resistor (or the follower gate) and the
    pseudo-resistor, the inner one between the pseudo-resistor's halves.
    """
    networks = [("transconductor", f"sn{k}", f"xn{k}", "vgn") for k in range(1, 5)]
    networks += [("transconductor", f"sp{k}", f"xp{k}", "vgp") for k in range(1, 5)]
    networks += [("if_buffer", "gfp", "xfp", "vbg"), ("if_buffer", "gfn", "xfn", "vbg")]
    legs = []
    for block, outer, inner, bias in networks:
        # outer: inner half of the pseudo-resistor, then the settle switch
        legs.append(((block, outer, inner, outer), (block, outer, bias, bias)))
        # inner: the same half seen from the other end, then the outer half
        legs.append(((block, inner, outer, outer), (block, inner, bias, bias)))
    return legs


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_subcircuits(path):
    """{name: [tokens of each card]} for every .subckt in a SPICE file, lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    cards = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}: continuation line before any card")
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)

    blocks = {}
    current = None
    for card in cards:
        tokens = card.lower().split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"{path}: .subckt {tokens[1]} inside .subckt {current}")
            current = tokens[1]
            blocks[current] = []
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            blocks[current].append(tokens)
    return blocks


def mosfets(cards):
    """(instance, drain, gate, source, bulk, model) of every kit MOSFET call."""
    found = []
    for tokens in cards:
        if tokens[0].startswith("x") and len(tokens) > 5 and "fet_" in tokens[5] \
                and tokens[5].startswith("sky130_fd_pr__"):
            found.append((tokens[0], *tokens[1:6]))
    return found


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def find_leg(devices, block, node, far, bulk):
    """The one MOSFET between node and far whose bulk is bulk, and its junction current."""
    matches = [d for d in devices if {d[1], d[3]} == {node, far}]
    if len(matches) != 1:
        names = ", ".join(d[0] for d in matches) or "none"
        raise MeasureError(f"{block}: {len(matches)} devices between {node} and {far} ({names}), expected 1")
    instance, drain, _gate, source, device_bulk, model = matches[0]
    if device_bulk != bulk:
        raise MeasureError(f"{block}: {instance} between {node} and {far} has bulk {device_bulk}, expected {bulk}")
    junction = "ibd" if source == bulk else "ibs"
    return f"{BLOCKS[block]}.{instance}", f"m{model}", junction


def leg_table(netlist):
    """Device, model and junction of both legs of every held node."""
    blocks = read_subcircuits(netlist)
    devices = {}
    for block in BLOCKS:
        if block not in blocks:
            raise MeasureError(f"{netlist}: no .subckt {block}")
        devices[block] = mosfets(blocks[block])
    table = []
    for leg_a, leg_b in held_legs():
        table.append((find_leg(devices[leg_a[0]], *leg_a), find_leg(devices[leg_b[0]], *leg_b)))
    return table


def control_text(table):
    """ngspice control variables for bench/steady_state.ctl."""
    columns = {
        "leg_a_dev": [a[0] for a, _ in table],
        "leg_a_model": [a[1] for a, _ in table],
        "leg_a_junction": [a[2] for a, _ in table],
        "leg_b_dev": [b[0] for _, b in table],
        "leg_b_model": [b[1] for _, b in table],
        "leg_b_junction": [b[2] for _, b in table],
    }
    lines = ["* search devices, written by measure/search_devices.py", ".control"]
    lines += [f"set {name} = ( {' '.join(values)} )" for name, values in columns.items()]
    lines += [".endc", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bias-network devices of the coupled gates, found by net.")
    parser.add_argument("netlist", help="the cells netlist of the run")
    parser.add_argument("output", help="ngspice file of control variables to write")
    options = parser.parse_args(arguments)
    output = Path(options.output)
    output.unlink(missing_ok=True)
    try:
        text = control_text(leg_table(options.netlist))
    except MeasureError as error:
        print(f"search_devices: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
