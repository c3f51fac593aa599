"""Transistor-level SPICE of the routed encoder, from the flow's CDL netlist and SPEF on the kit's cells.

python3 -m kradroop.gates CDL SPEF CDL_MASTERS KIT_SPICE OUT
"""

import re
import sys
from pathlib import Path

SUBCKT = "kd_encoder_cells"

# Converter's names for the encoder's ports, in the order of kd_encoder_cosim
PORTS = {"clk": "CLKD", "rst_n": "RSTN"}
PORTS.update({f"therm[{k}]": f"THERM{k + 1}" for k in range(7)})
PORTS.update({f"code[{k}]": f"CODE{k}" for k in range(3)})
PORTS.update({"VDD": "VDD", "VSS": "VSS"})

# One-finger junction estimate of the kit's xschem symbols, with 0.29 um of diffusion beside the gate
DIFFUSION_UM = 0.29

MOS = re.compile(r"sky130_fd_pr__\w*fet\w*$", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def joined_lines(text):
    """Lines with their `+` continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt by name: its pins and its body lines."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            if current in found:
                raise NetlistError(f".subckt {current} is defined twice")
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def plain(name):
    """Net name with the CDL's and SPEF's escapes removed: therm_q\\[4\\] is therm_q[4]."""
    return name.replace("\\", "")


def node(name):
    """SPICE node for a net. Brackets and other punctuation become underscores."""
    name = plain(name)
    return PORTS.get(name) or "n_" + re.sub(r"\W", "_", name)


def wire_caps(spef):
    """Total capacitance of each routed net, in farads, from a SPEF file."""
    c_unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", spef, re.M)
    if not c_unit or c_unit.group(2).upper() not in ("PF", "FF"):
        raise NetlistError("the SPEF gives no capacitance unit")
    scale = spice_number(c_unit.group(1)) * (1e-12 if c_unit.group(2).upper() == "PF" else 1e-15)
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", spef, re.M))
    caps = {}
    for reference, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef, re.M):
        name = names.get(reference[1:]) if reference.startswith("*") else reference
        if name is None:
            raise NetlistError(f"SPEF net {reference} is not in its name map")
        caps[plain(name)] = spice_number(total) * scale
    if not caps:
        raise NetlistError("the SPEF has no nets")
    return caps


def with_junctions(line):
    """A kit MOS line with the one-finger junction estimate added, where it has none."""
    words = line.split()
    params = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
    model = [word for word in words if "=" not in word][-1]
    if not MOS.match(model) or "ad" in params:
        return line
    if "w" not in params:
        raise NetlistError(f"no width in: {line}")
    # The kit writes 1 um as w=1e+06u, which is 1 in the models' micron units
    width = spice_number(params["w"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def encoder_netlist(cdl, spef, masters, kit):
    """The encoder as one subcircuit on the converter's port names, followed by the kit cells it uses."""
    designs = subcircuits(cdl)
    if len(designs) != 1:
        raise NetlistError(f"the CDL netlist holds {len(designs)} subcircuits, not one")
    (design, (pins, body)), = designs.items()
    if sorted(map(plain, pins)) != sorted(PORTS):
        raise NetlistError(f"{design} has pins {pins}, not the encoder's")
    master_pins = {name: found[0] for name, found in subcircuits(masters).items()}
    kit_cells = subcircuits(kit)

    lines, used, nets = [], {}, set()
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise NetlistError(f"not a cell instance: {line}")
        cell, connections = words[-1], words[1:-1]
        if cell not in kit_cells:
            raise NetlistError(f"{cell} is not a cell of the kit")
        if kit_cells[cell][0] != master_pins.get(cell):
            raise NetlistError(f"{cell} has pins {master_pins.get(cell)} in the CDL, {kit_cells[cell][0]} in the kit")
        if len(connections) != len(kit_cells[cell][0]):
            raise NetlistError(f"{words[0]} connects {len(connections)} of the {len(kit_cells[cell][0])} pins of {cell}")
        used[cell] = kit_cells[cell]
        nets.update(plain(name) for name in connections)
        instance = "X" + re.sub(r"\W", "_", plain(words[0][1:]))
        lines.append(" ".join([instance] + [node(name) for name in connections] + [cell]))

    spice_nodes = {}
    for net in nets | set(PORTS):
        other = spice_nodes.setdefault(node(net).lower(), net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} share the SPICE node {node(net)}")

    caps = wire_caps(spef)
    missing = sorted(set(caps) - nets)
    if missing:
        raise NetlistError(f"SPEF nets not in the CDL netlist: {missing}")
    for net in sorted(caps):
        if caps[net] > 0:
            lines.append(f"Cw_{node(net)} {node(net)} VSS {caps[net]:.4g}")

    text = [f".subckt {SUBCKT} " + " ".join(PORTS.values())] + lines + [f".ends {SUBCKT}", ""]
    for cell, (pins, cell_body) in sorted(used.items()):
        text += [f".subckt {cell} " + " ".join(pins)] + [with_junctions(line) for line in cell_body] + [".ends", ""]
    return "\n".join(text)


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    cdl, spef, masters, kit, out = (Path(arg) for arg in argv[1:])
    try:
        body = encoder_netlist(cdl.read_text(), spef.read_text(), masters.read_text(), kit.read_text())
    except (NetlistError, OSError) as error:
        print(f"encoder netlist: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* kd_encoder as routed by the stock flow, on the kit's sky130_fd_sc_hd cells\n"
                   f"* Written by kradroop.gates from {cdl.name} and {spef.name}. Rebuild it rather than edit it.\n"
                   f"* Wire capacitance is each net's SPEF total, grounded.\n\n{body}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
