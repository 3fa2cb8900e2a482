import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jacora import gatelevel, loadcell, spice

VDD = "{vdd}"
FREQUENCY = 10e6
SMALLEST = 1e-18            # F, smaller remainders are not written
SLACK = 0.01                # of the leaf's value, stub excess tolerated as rounding
GEOMETRY = ("ad", "as", "pd", "ps")     # dropped: source, drain and bulk are one net
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
RAILS = ("VDD", "VSS")


class LineLoadError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    load: str           # name of the load subcircuit
    cell: str           # the leaf
    pin: str            # its port on the line
    idle: dict          # level of every port of the leaf while the line is idle


# The idle levels: before a read, with SAE, RDEN and PRE_B low, the bitlines
# precharged, the row unselected and the outputs at their reset levels.
LINES = (
    Line("jacora_sae_load", "jacora_sense_amp", "SAE",
         {"SAE": "0", "RBL": VDD, "RBLB": VDD, "Q": "0", "VDD": VDD, "VSS": "0"}),
    Line("jacora_rden_load", "jacora_row_driver", "RDEN",
         {"SELA": "0", "SELB": "0", "WREN": "0", "RDEN": "0", "CDEN": "0", "WWL": "0", "RWL": "0",
          "CD": "0", "CDB": VDD, "VDD": VDD, "VSS": "0"}),
    Line("jacora_pre_b_load", "jacora_precharge", "PRE_B",
         {"PRE_B": "0", "RBL": VDD, "RBLB": VDD, "VDD": VDD}),
)
Q_LOAD = "jacora_q_load"
Q_PORT = "mem_q"
BIST = "jacora_bist"


# NETLIST PARSING
def number(text):
    """A SPICE number such as 1.2u or 0.5e-6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise LineLoadError(f"{text} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def ports(header, line):
    names = header[2:]
    expected = {port.lower() for port in line.idle}
    if {name.lower() for name in names} != expected or len(names) != len(expected):
        raise LineLoadError(f".subckt {line.cell} has ports {' '.join(names)}, "
                            f"not {' '.join(line.idle)}")
    return names


def gated(devices, pin):
    """The MOS devices whose gate is on the pin: (model, bulk rail, parameters)."""
    found = []
    for words in devices:
        if words[0][0].lower() != "x" or len(words) < 6 or "=" in words[5]:
            continue
        drain, gate, source, bulk, model = words[1:6]
        if gate.lower() != pin.lower():
            continue
        if "nmos" not in model.lower() and "pmos" not in model.lower():
            raise LineLoadError(f"{words[0]} on {pin} is a {model}, not a MOS device")
        rail = next((rail for rail in RAILS if bulk.lower() == rail.lower()), None)
        if rail is None:
            raise LineLoadError(f"{words[0]} on {pin} has its bulk on {bulk}, not on a rail")
        if pin.lower() in (drain.lower(), source.lower()):
            raise LineLoadError(f"{words[0]} has {pin} on its gate and its channel")
        found.append((model, rail, loadcell.parameters(words[6:])))
    if not found:
        raise LineLoadError(f"no device has its gate on {pin}")
    return found


def device_line(index, pin, model, rail, values):
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise LineLoadError(f"a {model} on {pin} has no {missing[0]}")
    width = number(values["w"])
    fingers = number(values.get("ng", "1"))
    copies = number(values.get("m", "1"))
    if width <= 0 or min(fingers, copies) < 1 or fingers != int(fingers) or copies != int(copies):
        raise LineLoadError(f"a {model} on {pin} has w={values['w']}, ng={values.get('ng', '1')} "
                            f"and m={values.get('m', '1')}")
    width, fingers = width * copies, int(fingers * copies)
    words = [f"xg{index}", rail, pin, rail, rail, model, f"w={{copies*{width:.6g}}}", f"l={values['l']}",
             f"ng={{copies*{int(fingers)}}}"]
    words += [f"{key}={value}" for key, value in values.items()
              if key not in ("w", "l", "ng", "m") and key not in GEOMETRY]
    return " ".join(words)


# A load stands for N leaves with copies=N: each gate is N times as wide with
# N times the fingers, and the rest of the leaf's capacitance on the line is
# one cparasitic, so the gates keep their dependence on level and corner.
def stub(line, devices):
    """The load subcircuit's devices, without its remainder capacitor and .ends."""
    lines = [f".subckt {line.load} {line.pin} VDD VSS copies=1"]
    lines += [device_line(index, line.pin, *device) for index, device in enumerate(devices)]
    return lines


# CAPACITANCE RUN
def instance(tag, subckt, ports, levels, driven, parameters=""):
    """One instance with every port on a source at its level, the driven one with an AC source too."""
    nodes = [f"{tag}_{port.lower()}" for port in ports]
    lines = [f"x{tag} {' '.join(nodes)} {subckt}{parameters}"]
    for port, node in zip(ports, nodes):
        ac = " ac 1" if port.lower() == driven.lower() else ""
        lines.append(f"v{node} {node} 0 dc {levels[port.lower()]}{ac}")
    return lines, f"v{tag}_{driven.lower()}"


def deck(header, lines, netlists, stubs):
    """Each line's leaf and load subcircuit, each driven on the line, at the idle levels."""
    text = ["* line capacitance of the leaves and their load subcircuits", f'.include "{header}"']
    text += [f'.include "{path}"' for path in netlists]
    text += stubs
    measured = []
    for index, (line, names) in enumerate(lines):
        levels = {port.lower(): level for port, level in line.idle.items()}
        leaf, leaf_source = instance(f"leaf{index}", line.cell, names, levels, line.pin)
        load_levels = {line.pin.lower(): levels[line.pin.lower()], "vdd": VDD, "vss": "0"}
        load, load_source = instance(f"load{index}", line.load, [line.pin, "VDD", "VSS"], load_levels,
                                     line.pin, " copies=1")
        text += leaf + load
        measured.append((index, leaf_source, load_source))
    text += [".control", "set num_threads=1", "op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, leaf_source, load_source in measured:
        text.append(f"let cap_leaf{index} = -imag(i({leaf_source})) / (2 * pi * {FREQUENCY:g})")
        text.append(f"let cap_load{index} = -imag(i({load_source})) / (2 * pi * {FREQUENCY:g})")
    text.append("print " + " ".join(f"cap_leaf{index} cap_load{index}" for index, _, _ in measured))
    text += [".endc", ".end", ""]
    return "\n".join(text)


def line_loads(folder, run_folder, lines=LINES):
    """Each line's load subcircuit text, and its leaf's and devices' capacitance."""
    folder, run_folder = Path(folder), Path(run_folder)
    parsed, netlists, stubs = [], [], []
    for line in lines:
        netlist = (folder / f"{line.cell}.spice").resolve()
        if not netlist.is_file():
            raise LineLoadError(f"{netlist} is missing")
        header, devices = loadcell.cell_body(netlist.read_text(), line.cell)
        names = ports(header, line)
        body = stub(line, gated(devices, line.pin))
        parsed.append((line, names))
        netlists.append(netlist)
        stubs.append((line, body))
    run_folder.mkdir(parents=True, exist_ok=True)
    stub_text = [text for _, body in stubs for text in body + [".ends"]]
    log = spice.run(deck(spice.header_path(run_folder), parsed, netlists, stub_text), run_folder, "lines")

    result = []
    for index, (line, body) in enumerate(stubs):
        leaf = loadcell.printed(log, f"cap_leaf{index}")
        devices = loadcell.printed(log, f"cap_load{index}")
        if leaf <= 0 or devices < -SMALLEST:
            raise LineLoadError(f"{line.pin} measured {leaf:.4g} F on {line.cell} and {devices:.4g} F on its devices")
        if devices > leaf * (1 + SLACK):
            raise LineLoadError(f"the devices on {line.pin} alone load it more than {line.cell} "
                                f"({devices:.4g} F > {leaf:.4g} F)")
        rest = max(leaf - devices, 0.0)
        text = list(body)
        if rest >= SMALLEST:
            text.append(f"xrest {line.pin} VSS cparasitic C={{copies*{rest:.4e}}}")
        text.append(".ends")
        result.append((line, "\n".join(text), leaf, devices))
    return result


# Q
def q_load(bist_json, kit_text):
    """The controller's gate inputs on its most loaded Q input, as kit cells with their other inputs low."""
    netlist = json.loads(Path(bist_json).read_text())
    module = netlist.get("modules", {}).get(BIST)
    if module is None:
        raise LineLoadError(f"{bist_json} has no module {BIST}")
    port = module.get("ports", {}).get(Q_PORT)
    if port is None or port.get("direction") != "input":
        raise LineLoadError(f"{BIST} has no input port {Q_PORT}")
    kit = gatelevel.kit_ports(kit_text)
    fanout = {bit: [] for bit in port["bits"]}
    for _, cell in sorted(module["cells"].items()):
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if len(bits) == 1 and bits[0] in fanout and directions.get(pin) == "input":
                fanout[bits[0]].append((cell["type"], pin, directions))
    # the most loaded bit, the highest of equals
    index, bit = max(enumerate(port["bits"]), key=lambda item: (len(fanout[item[1]]), item[0]))
    if not fanout[bit]:
        raise LineLoadError(f"no cell of the controller reads {Q_PORT}")
    lines = [f"* {Q_PORT}{index}'s gate inputs in the controller", f".subckt {Q_LOAD} Q VDD VSS"]
    for position, (kind, pin, directions) in enumerate(fanout[bit]):
        if kind not in kit:
            raise LineLoadError(f"{kind} is not a cell of the kit")
        nodes = []
        for name in kit[kind]:
            if name in RAILS:
                nodes.append(name)
            elif name == pin:
                nodes.append("Q")
            elif directions.get(name) == "output":
                nodes.append(f"out{position}_{name.lower()}")
            else:
                nodes.append("VSS")
        lines.append(f"xin{position} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    return index, "\n".join(lines), len(fanout[bit])


def main(arguments):
    if len(arguments) != 3:
        print("usage: python -m jacora.lineload EXTRACTED_FOLDER BIST_JSON OUTPUT", file=sys.stderr)
        return 2
    folder, bist_json, output = (Path(argument) for argument in arguments)
    try:
        loads = line_loads(folder, output.parent / "lineload")
        if not gatelevel.KIT_CELLS.is_file():
            raise LineLoadError(f"{gatelevel.KIT_CELLS} is missing")
        bit, q_text, inputs = q_load(bist_json, gatelevel.KIT_CELLS.read_text())
    except (LineLoadError, spice.SimulationError, loadcell.LoadCellError, OSError, ValueError) as error:
        print(f"lineload: {error}", file=sys.stderr)
        return 1
    text = [f"* generated by jacora/lineload.py from the extracted {', '.join(line.cell for line in LINES)}",
            f"* in {folder} and from {bist_json}; edit the script, not this file"]
    for line, body, leaf, devices in loads:
        text += ["", f"* {line.pin} of one {line.cell}: {leaf * 1e15:.3f} fF, "
                 f"{devices * 1e15:.3f} fF of it on its gates", body]
        print(f"{line.pin} = {leaf * 1e15:.3f} fF a {line.cell}, {devices * 1e15:.3f} fF of it on gates")
    text += ["", q_text]
    print(f"Q = {inputs} gate inputs of the controller on {Q_PORT}{bit}")
    output.write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
