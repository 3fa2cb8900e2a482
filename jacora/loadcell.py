import math
import re
import sys
from pathlib import Path

from jacora import spice

CELL = "jacora_bitcell"
LOAD = "jacora_bitcell_load"
STACK = "jacora_bitcell_stack"
PORTS = ("WWL", "RWL", "CD", "CDB", "WBL", "WBLB", "RBL", "RBLB", "VDD", "VSS")
STANDBY = {"WWL": "0", "RWL": "0", "CD": "0", "CDB": "{vdd}", "WBL": "{vdd}", "WBLB": "{vdd}",
           "RBL": "{vdd}", "RBLB": "{vdd}", "VDD": "{vdd}", "VSS": "0"}
MEASURED = PORTS[:-1]       # every port against VSS
FREQUENCY = 10e6
HELD_ZERO = 0.1             # of VDD, highest q that counts as a stored zero
STORED_ZERO = (("q", "0"), ("qc", "0"), ("nq", "{vdd}"), ("nqc", "{vdd}"))
SMALLEST = 1e-18            # F, smaller differences are not written
SLACK = 0.01                # of the cell's value, stack excess tolerated as rounding


class LoadCellError(ValueError):
    pass


# NETLIST PARSING
def cell_body(text, name=CELL):
    """The header words and device lines of one .subckt."""
    body, header = None, None
    for line in spice.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            header, body = words, []
        elif body is not None and words[0].lower() == ".ends":
            return header, body
        elif body is not None:
            body.append(words)
    if header is None:
        raise LoadCellError(f"no .subckt {name} in the netlist")
    raise LoadCellError(f".subckt {name} has no .ends")


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def read_stack(devices):
    """Access and data devices of the stack that pulls RBLB, gated by RWL and by q."""
    transistors = []
    for words in devices:
        if len(words) < 6 or words[0][0].lower() != "x" or "=" in words[5]:
            continue
        nets = [net.lower() for net in words[1:5]]
        transistors.append((nets, words[5], parameters(words[6:])))
    access = [item for item in transistors if item[0][0] == "rblb" and item[0][1] == "rwl"]
    if len(access) != 1:
        raise LoadCellError(f"expected one device from RBLB gated by RWL, found {len(access)}")
    middle = access[0][0][2]
    data = [item for item in transistors if item[0][0] == middle and item[0][1] == "q"]
    if len(data) != 1:
        raise LoadCellError(f"expected one device from {middle} gated by q, found {len(data)}")
    return access[0], data[0]


def sizes(device):
    nets, model, values = device
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise LoadCellError(f"the {model} device on {' '.join(nets)} has no {missing[0]}")
    return model, " ".join(f"{key}={values[key]}" for key in ("w", "l", "ng") if key in values)


def stack_subckt(name, access, data):
    """One read stack with its data gate tied to VDD, so that a read pulls RBLB like a stored one."""
    access_model, access_sizes = sizes(access)
    data_model, data_sizes = sizes(data)
    return "\n".join([
        f".subckt {name} {' '.join(PORTS)}",
        f"xaccess RBLB RWL stack VSS {access_model} {access_sizes}",
        f"xdata stack VDD VSS VSS {data_model} {data_sizes}",
        ".ends",
    ])


# CAPACITANCE RUN
def instance(kind, subckt, driven):
    tag = f"{kind}_{driven.lower()}"
    nodes = [f"{tag}_{port.lower()}" for port in PORTS]
    lines = [f"x{tag} {' '.join(nodes)} {subckt}"]
    for port, node in zip(PORTS, nodes):
        if port == "VSS":
            lines.append(f"v{node} {node} 0 0")
        else:
            ac = " ac 1" if port == driven else ""
            lines.append(f"v{node} {node} 0 dc {STANDBY[port]}{ac}")
    return tag, lines


def deck(header, netlist, stack_file, nets):
    lines = ["* port capacitance of the bitcell", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{stack_file}"']
    cells, sources, nodesets = [], [], []
    for kind, subckt in (("cell", CELL), ("stack", STACK)):
        for port in MEASURED:
            tag, block = instance(kind, subckt, port)
            lines += block
            sources.append((kind, port, f"v{tag}_{port.lower()}"))
            if kind == "cell":
                cells.append(tag)
                nodesets += [f"v(x{tag}.{net})={level}" for net, level in STORED_ZERO if net in nets]
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let held_{tag} = v(x{tag}.q) / v({tag}_vdd)" for tag in cells]
    lines += ["print " + " ".join(f"held_{tag}" for tag in cells)]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for kind, port, source in sources:
        lines.append(f"let cap_{kind}_{port.lower()} = -imag(i({source})) / (2 * pi * {FREQUENCY:g})")
    lines += ["print " + " ".join(f"cap_{kind}_{port.lower()}" for kind, port, _ in sources), ".endc", ".end", ""]
    return "\n".join(lines), cells


def printed(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.I | re.M)
    if len(found) != 1:
        raise LoadCellError(f"the run printed {name} {len(found)} times")
    value = float(found[0].rstrip(","))
    if not math.isfinite(value):
        raise LoadCellError(f"{name} is {value}")
    return value


def port_capacitance(netlist, folder):
    """Each port's capacitance to VSS in standby, less what the load cell's own read stack adds."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise LoadCellError(f"{netlist} is missing")
    header, devices = cell_body(netlist.read_text())
    if [word.lower() for word in header[2:]] != [port.lower() for port in PORTS]:
        raise LoadCellError(f".subckt {CELL} has ports {' '.join(header[2:])}, not {' '.join(PORTS)}")
    access, data = read_stack(devices)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stack_file = folder / "stack.spice"
    stack_file.write_text(stack_subckt(STACK, access, data) + "\n")
    nets = {net.lower() for words in devices for net in words[1:]}
    text, cells = deck(spice.header_path(folder), netlist, stack_file.resolve(), nets)
    log = spice.run(text, folder, "ports")

    for tag in cells:
        level = printed(log, f"held_{tag}")
        if level > HELD_ZERO:
            raise LoadCellError(f"the cell driven on {tag} does not hold zero (q at {level:.3f} VDD)")
    result = {}
    for port in MEASURED:
        cell = printed(log, f"cap_cell_{port.lower()}")
        stack = printed(log, f"cap_stack_{port.lower()}")
        if cell < -SMALLEST or stack < -SMALLEST:
            raise LoadCellError(f"{port} measured {cell:.4g} F on the cell and {stack:.4g} F on the stack")
        if stack > cell * (1 + SLACK):
            raise LoadCellError(f"the read stack alone loads {port} more than the cell ({stack:.4g} F > {cell:.4g} F)")
        result[port] = max(cell - stack, 0.0)
    return result, stack_subckt(LOAD, access, data)


def write(capacitance, stack, path):
    lines = stack.split("\n")[:-1]
    for port in MEASURED:
        if capacitance[port] >= SMALLEST:
            lines.append(f"xc{port.lower()} {port} VSS cparasitic C={capacitance[port]:.4e}")
    lines.append(".ends")
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m jacora.loadcell NETLIST OUTPUT", file=sys.stderr)
        return 2
    netlist, output = (Path(argument) for argument in arguments)
    try:
        capacitance, stack = port_capacitance(netlist, output.parent / "loadcell")
    except (LoadCellError, spice.SimulationError, ValueError) as error:
        print(f"loadcell: {error}", file=sys.stderr)
        return 1
    write(capacitance, stack, output)
    for port in MEASURED:
        print(f"{port} = {capacitance[port] * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
