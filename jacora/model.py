import math
import os
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline

from jacora import flip, qcrit, ser, spice

NODES = ("q", "nq", "qc", "nqc")
BELOW = 0.6                 # V under ground and above VDD covered by the current surfaces,
ABOVE = 1.2                 # where the junctions of a struck node clamp it at the bench's largest charge
STEP = 0.025                # V, grid of the current surfaces
FREQUENCY = 1e6             # Hz, low enough that every capacitance is quasi-static
HARDENED = qcrit.HARDENED   # fC, the transistor bench's brackets
OPEN = qcrit.OPEN
SNM_SUPPLY = 1.08           # V
SNM_CORNERS = ("ss", "ff")
SNM_SHIFT = 0.01            # V, threshold step of each sensitivity run
ARRAY_BITS = 256

LINES = """\
* SUPPLY AND STANDBY LEVELS
vdd vdd 0 {supply}
vlow low 0 0
vcd cdsource 0 {cd}
vcdb cdbsource 0 {cdb}
vhigh high 0 {supply}

""" + qcrit.LINE_DRIVERS

BLOCK = """\
* model block simulations, {title}
.include "{header}"
.include "{netlist}"
xdut wwl rwl cd cdb wbl wblb rbl rblb vdd 0 jacora_bitcell

{lines}
* FORCED STORAGE NODES
vq xdut.q 0 dc 0 ac 0
vnq xdut.nq 0 dc {vdd} ac 0
{plates}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""

PLATES = """\
vqc xdut.qc 0 dc 0 ac 0
vnqc xdut.nqc 0 dc {vdd} ac 0
"""

BUTTERFLY = """\
* hold SNM sensitivities, {title}
.include "{header}"
.include "{netlist}"
xdut wwl rwl cd cdb wbl wblb rbl rblb vdd 0 jacora_bitcell
xmirror wwl rwl cd cdb wbl wblb rbl rblb vdd 0 jacora_bitcell

{lines}
* FORCED NODES
vforce xdut.q 0 0
vforceb xmirror.nq 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""


class ModelError(RuntimeError):
    pass


# CURRENT SURFACES
class Surface:
    """A current over a grid of two node voltages, with its partial derivatives."""

    def __init__(self, first, second, current, degree=3):
        first, second, current = (np.asarray(values, dtype=float) for values in (first, second, current))
        if current.shape != (first.size, second.size) or first.size < 4 or second.size < 4:
            raise ModelError(f"a current surface of shape {current.shape} does not fit its {first.size} by {second.size} grid")
        if np.any(np.diff(first) <= 0) or np.any(np.diff(second) <= 0) or not np.all(np.isfinite(current)):
            raise ModelError("a current surface is not a finite table on rising axes")
        self.low = (first[0], second[0])
        self.high = (first[-1], second[-1])
        self.spline = RectBivariateSpline(first, second, current, kx=degree, ky=degree)

    def clip(self, x, y):
        return min(max(x, self.low[0]), self.high[0]), min(max(y, self.low[1]), self.high[1])

    def __call__(self, x, y):
        # Straight on past the grid's edge with the edge's slopes, so that a node driven
        # beyond the sweep still meets a current that grows with it.
        inside = self.clip(x, y)
        value = float(self.spline.ev(*inside))
        if inside != (x, y):
            slopes = self.slopes(x, y)
            value += slopes[0] * (x - inside[0]) + slopes[1] * (y - inside[1])
        return value

    def slopes(self, x, y):
        x, y = self.clip(x, y)
        return float(self.spline.ev(x, y, dx=1)), float(self.spline.ev(x, y, dy=1))

    @classmethod
    def from_table(cls, x, y, current, name):
        """A surface from the rows of a nested DC sweep (x inner, y outer)."""
        first, second = np.unique(np.round(x, 9)), np.unique(np.round(y, 9))
        if first.size * second.size != len(current):
            raise ModelError(f"{name}: {len(current)} points do not fill a {first.size} by {second.size} grid")
        table = np.full((first.size, second.size), np.nan)
        table[np.searchsorted(first, np.round(x, 9)), np.searchsorted(second, np.round(y, 9))] = current
        return cls(first, second, table)


# NODE EQUATIONS
@dataclass
class Cell:
    """Four storage nodes with the measured currents of the latch and of the two gates.

    capacitance is the Maxwell matrix over (q, nq, qc, nqc) in F. latch_q is the current
    that PU1 and PD1 deliver into q over (V_q, V_nq), latch_nq the same for nq over
    (V_nq, V_q). gate_q is the current that TN1 and TP1 deliver into qc over (V_q, V_qc),
    gate_nq the same for nqc over (V_nq, V_nqc).
    """
    vdd: float
    capacitance: np.ndarray
    latch_q: Surface
    latch_nq: Surface
    gate_q: Surface
    gate_nq: Surface

    def __post_init__(self):
        self.capacitance = np.asarray(self.capacitance, dtype=float)
        if self.capacitance.shape != (4, 4) or not np.all(np.isfinite(self.capacitance)):
            raise ModelError("the capacitance matrix is not a finite 4 by 4 table")
        if np.any(np.diag(self.capacitance) <= 0):
            raise ModelError("a storage node has no positive capacitance")
        self.inverse = np.linalg.inv(self.capacitance)

    def currents(self, v):
        q, nq, qc, nqc = v
        gate_q, gate_nq = self.gate_q(q, qc), self.gate_nq(nq, nqc)
        return np.array([self.latch_q(q, nq) - gate_q, self.latch_nq(nq, q) - gate_nq, gate_q, gate_nq])

    def jacobian(self, v):
        q, nq, qc, nqc = v
        lq = self.latch_q.slopes(q, nq)
        lnq = self.latch_nq.slopes(nq, q)
        gq = self.gate_q.slopes(q, qc)
        gnq = self.gate_nq.slopes(nq, nqc)
        partial = np.array([
            [lq[0] - gq[0], lq[1], -gq[1], 0.0],
            [lnq[1], lnq[0] - gnq[0], 0.0, -gnq[1]],
            [gq[0], 0.0, gq[1], 0.0],
            [0.0, gnq[0], 0.0, gnq[1]],
        ])
        return self.inverse @ partial


def strike_current(t, charge):
    """The bench's 0.1 ns trapezoid of charge fC, in A."""
    top = charge * 1e-15 / (qcrit.PULSE_TOP + qcrit.PULSE_EDGE)
    rise, fall = qcrit.PULSE_START + qcrit.PULSE_EDGE, qcrit.PULSE_END - qcrit.PULSE_EDGE
    return float(np.interp(t, [qcrit.PULSE_START, rise, fall, qcrit.PULSE_END], [0.0, top, top, 0.0], left=0.0, right=0.0))


def stored_state(cell, struck):
    """Node voltages of the cell holding its low node at struck."""
    low = np.array([0.0, cell.vdd, 0.0, cell.vdd])
    return low if struck == "q" else low[[1, 0, 3, 2]]


def waveform(cell, charge, struck="q"):
    """Integrate the node equations through the strike to the flip decision."""
    index = NODES.index(struck)
    inject = np.zeros(4)
    inject[index] = 1.0

    def slope(t, v):
        return cell.inverse @ (cell.currents(v) + inject * strike_current(t, charge))

    def jacobian(t, v):
        return cell.jacobian(v)

    rise, fall = qcrit.PULSE_START + qcrit.PULSE_EDGE, qcrit.PULSE_END - qcrit.PULSE_EDGE
    stops = [0.0, qcrit.PULSE_START, rise, fall, qcrit.PULSE_END, qcrit.PULSE_END + flip.SETTLE + 0.1e-9]
    times, states = [np.array([0.0])], [stored_state(cell, struck)[:, None]]
    for start, end in zip(stops, stops[1:]):
        piece = solve_ivp(slope, (start, end), states[-1][:, -1], method="BDF", jac=jacobian,
                          rtol=1e-6, atol=1e-7, max_step=(end - start) / 4)
        if not piece.success:
            raise ModelError(f"the node equations failed at {charge:.4g} fC: {piece.message}")
        times.append(piece.t[1:])
        states.append(piece.y[:, 1:])
    return np.concatenate(times), np.concatenate(states, axis=1)


def flips(cell, charge, struck="q"):
    time, v = waveform(cell, charge, struck)
    far = NODES.index(qcrit.FAR_NODE[struck])
    return flip.flipped_after(time, v[NODES.index(struck)], v[far], qcrit.PULSE_END, cell.vdd)


def critical_charge(cell, struck, bracket):
    """Final bracket of the model's own bisection, in fC."""
    return qcrit.bisect(lambda charge: flips(cell, charge, struck), *bracket)


# EXTRACTED PARAMETERS
def trip_voltage(cell, side="q"):
    """Input at which the inverter driving the far node balances, V_M."""
    latch = cell.latch_nq if side == "q" else cell.latch_q
    grid = np.linspace(0.0, cell.vdd, 1201)
    current = np.array([latch(v, v) for v in grid])
    crossing = np.nonzero(np.diff(np.sign(current)))[0]
    if crossing.size != 1:
        raise ModelError(f"the inverter from {side} has {crossing.size} balance points, not one")
    k = crossing[0]
    return float(grid[k] - current[k] * (grid[k + 1] - grid[k]) / (current[k + 1] - current[k]))


def gate_conductance(cell, voltage, side="q"):
    """dI_G/dV across the gate with both its terminals at voltage, G_TG."""
    gate = cell.gate_q if side == "q" else cell.gate_nq
    return gate.slopes(voltage, voltage)[0]


def drive_current(cell, voltage, side="q"):
    """Restoring current of the latch with the struck node at voltage and the far node high, I_D."""
    latch = cell.latch_q if side == "q" else cell.latch_nq
    return -latch(voltage, cell.vdd)


# BLOCK SIMULATIONS
def sweep_span(vdd):
    return -BELOW, vdd + ABOVE


def levels(vdd):
    return {"conducting": (0.0, vdd), "open": (vdd, 0.0)}


def latch_steps(vdd):
    # The plates float, so the gates carry no current at DC and each source reads the
    # latch alone, whatever the gates' levels.
    low, high = sweep_span(vdd)
    span = f"{low:.4f} {high:.4f} {STEP}"
    return [f"dc vq {span} vnq {span}", "wrdata latch.dat v(xdut.q) v(xdut.nq) i(vq) i(vnq)"]


def gate_steps(vdd):
    low, high = sweep_span(vdd)
    span = f"{low:.4f} {high:.4f} {STEP}"
    steps = []
    for state, (cd, cdb) in levels(vdd).items():
        steps += [f"alter vcd dc = {cd}", f"alter vcdb dc = {cdb}"]
        steps += [f"dc vq {span} vqc {span}", f"wrdata gate_q_{state}.dat v(xdut.q) v(xdut.qc) i(vqc)"]
        steps += [f"dc vnq {span} vnqc {span}", f"wrdata gate_nq_{state}.dat v(xdut.nq) v(xdut.nqc) i(vnqc)"]
    return steps


def ac_steps(vdd):
    """A small-signal run for every gate level, stored value and excited node.

    Every storage node is held by its source, so the imaginary part of each source's
    current over omega is one column of the Maxwell capacitance matrix.
    """
    steps = []
    for state, (cd, cdb) in levels(vdd).items():
        steps += [f"alter vcd dc = {cd}", f"alter vcdb dc = {cdb}"]
        for stored in ("q", "nq"):
            bias = dict(zip(NODES, (0.0, vdd, 0.0, vdd) if stored == "q" else (vdd, 0.0, vdd, 0.0)))
            steps += [f"alter v{node} dc = {level}" for node, level in bias.items()]
            for excited in NODES:
                steps += [f"alter v{node} ac = {int(node == excited)}" for node in NODES]
                steps += [f"ac lin 3 {FREQUENCY:g} {3 * FREQUENCY:g}"]
                steps += [f"let c{node} = -imag(i(v{node})) / (2 * pi * real(frequency))" for node in NODES]
                steps += [f"let hz = real(frequency)"]
                steps += [f"wrdata cap_{state}_{stored}_{excited}.dat hz " + " ".join(f"c{node}" for node in NODES)]
    return steps


def block_deck(title, header, netlist, steps, plates=True):
    lines = LINES.format(supply="{vdd}", cd="0", cdb="{vdd}")
    return BLOCK.format(title=title, header=header, netlist=netlist, lines=lines, vdd="{vdd}",
                        plates=PLATES if plates else "", steps="\n".join(steps))


def read_surface(folder, file, columns):
    x, y, current = spice.read_table(Path(folder) / file, columns)
    return Surface.from_table(x, y, current, file)


def read_capacitance(folder, state, stored):
    """The Maxwell matrix from the four small-signal runs, in F."""
    matrix = np.zeros((4, 4))
    for column, excited in enumerate(NODES):
        values = spice.read_table(Path(folder) / f"cap_{state}_{stored}_{excited}.dat", [f"c{node}" for node in NODES])
        matrix[:, column] = [float(np.mean(value)) for value in values]
    return matrix


def measure(folder, header, netlist, vdd):
    """Run the block simulations and return the cells of both gate levels for each stored value."""
    spice.run(block_deck("latch", header, netlist, latch_steps(vdd), plates=False), folder, "model_latch")
    spice.run(block_deck("gates and capacitance", header, netlist, gate_steps(vdd) + ac_steps(vdd)), folder,
              "model_gates")
    return build(folder, vdd)


def build(folder, vdd):
    latch = spice.read_table(Path(folder) / "latch.dat", ["v(xdut.q)", "v(xdut.nq)", "i(vq)", "i(vnq)"])
    latch_q = Surface.from_table(latch[0], latch[1], latch[2], "latch.dat")
    latch_nq = Surface.from_table(latch[1], latch[0], latch[3], "latch.dat")
    cells = {}
    for state in ("conducting", "open"):
        gate_q = read_surface(folder, f"gate_q_{state}.dat", ["v(xdut.q)", "v(xdut.qc)", "i(vqc)"])
        gate_nq = read_surface(folder, f"gate_nq_{state}.dat", ["v(xdut.nq)", "v(xdut.nqc)", "i(vnqc)"])
        for stored in ("q", "nq"):
            cells[state, stored] = Cell(vdd, read_capacitance(folder, state, stored), latch_q, latch_nq, gate_q, gate_nq)
    return cells


# HOLD SNM SENSITIVITIES
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", word.strip())
    if not match:
        raise ModelError(f"{word!r} is not a number")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


@dataclass
class Device:
    role: str
    instance: str           # ngspice path of the kit's inner PSP instance in xdut
    kind: str               # nmos or pmos
    width: float            # m
    length: float           # m


ROLES = {("nmos", "q", "vss"): "PD1", ("pmos", "q", "vdd"): "PU1", ("nmos", "q", "wbl"): "AX1",
         ("nmos", "q", "qc"): "TN1", ("pmos", "q", "qc"): "TP1",
         ("nmos", "nq", "vss"): "PD2", ("pmos", "nq", "vdd"): "PU2", ("nmos", "nq", "wblb"): "AX2",
         ("nmos", "nq", "nqc"): "TN2", ("pmos", "nq", "nqc"): "TP2"}


def devices(netlist):
    """Devices whose channel touches q or nq, named by what their channel joins."""
    lines = spice.logical_lines(Path(netlist).read_text())
    inside, found = False, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "jacora_bitcell"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        kind = model[-4:]
        drain, source = words[1].lower(), words[3].lower()
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        for storage in ("q", "nq"):
            other = source if drain == storage else drain if source == storage else None
            role = ROLES.get((kind, storage, other))
            if role:
                if role in found:
                    raise ModelError(f"{netlist} has two devices in the place of {role}")
                found[role] = Device(role, f"n.xdut.{words[0].lower()}.nsg13_lv_{kind}", kind,
                                     number(parameters["w"]), number(parameters["l"]))
    missing = sorted(set(ROLES.values()) - set(found))
    if missing:
        raise ModelError(f"{netlist} has no device in the place of {', '.join(missing)}")
    return [found[role] for role in sorted(found)]


def mismatch_coefficients():
    """The kit's threshold mismatch coefficients in V m, sigma = A / sqrt(W L)."""
    path = spice.kit_models() / "models" / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise ModelError(f"{path} gives no sg13g2_lv_{kind}_delvto_mm")
        found[kind] = float(match.group(1)) * 1e-6     # V um to V m
    return found


def butterfly_steps(found, supply):
    span = f"0 {supply} 2m"
    runs = [("nominal", None, 0.0)]
    runs += [(f"{device.role}_{name}", device, shift) for device in found
             for name, shift in (("up", SNM_SHIFT), ("down", -SNM_SHIFT))]
    steps = []
    for name, device, shift in runs:
        paths = [] if device is None else [device.instance, device.instance.replace("xdut", "xmirror", 1)]
        steps += [f"alter @{path}[delvto] = {shift}" for path in paths]
        steps += [f"dc vforce {span}", f"wrdata {name}_forward.dat v(xdut.q) v(xdut.nq)"]
        steps += [f"dc vforceb {span}", f"wrdata {name}_backward.dat v(xmirror.nq) v(xmirror.q)"]
        steps += [f"alter @{path}[delvto] = 0" for path in paths]
    return steps


def snm_lobes(folder, name):
    forward = spice.read_table(Path(folder) / f"{name}_forward.dat", ["v(xdut.q)", "v(xdut.nq)"])
    backward = spice.read_table(Path(folder) / f"{name}_backward.dat", ["v(xmirror.nq)", "v(xmirror.q)"])
    return ser.lobes(forward, backward)


def snm_spread(folder, header, netlist):
    """Nominal lobes at SNM_SUPPLY and the sensitivity of each lobe to each device's threshold."""
    found = devices(netlist)
    lines = LINES.format(supply=SNM_SUPPLY, cd="0", cdb=SNM_SUPPLY)
    deck = BUTTERFLY.format(title=f"{SNM_SUPPLY} V", header=header, netlist=netlist, lines=lines,
                            steps="\n".join(butterfly_steps(found, SNM_SUPPLY)))
    spice.run(deck, folder, "model_snm")
    coefficients = mismatch_coefficients()
    nominal = snm_lobes(folder, "nominal")
    sensitivity, sigma_vt = [], []
    for device in found:
        up, down = snm_lobes(folder, f"{device.role}_up"), snm_lobes(folder, f"{device.role}_down")
        sensitivity.append((np.array(up) - np.array(down)) / (2 * SNM_SHIFT))
        sigma_vt.append(coefficients[device.kind] / math.sqrt(device.width * device.length))
    return found, np.array(nominal), np.array(sensitivity), np.array(sigma_vt)


# BENCH
def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def run_bench(folder, header, netlist, vdd):
    started = clock.time()
    cells = measure(folder, header, netlist, vdd)
    hardened_q, open_q = cells["conducting", "q"], cells["open", "q"]
    hardened_nq, open_nq = cells["conducting", "nq"], cells["open", "nq"]
    measured = clock.time()

    # model bisections
    model = {
        ("q", False): critical_charge(hardened_q, "q", HARDENED),
        ("q", True): critical_charge(open_q, "q", OPEN),
        ("nq", False): critical_charge(hardened_nq, "nq", HARDENED),
        ("nq", True): critical_charge(open_nq, "nq", OPEN),
    }
    modelled = clock.time()

    # transistor bisections
    transistors = {}
    for struck in ("q", "nq"):
        bench = qcrit.Bench(folder, header, netlist, struck)
        transistors[struck, False] = qcrit.bisect(lambda charge: bench.flips(charge, False), *qcrit.HARDENED)
        transistors[struck, True] = qcrit.bisect(lambda charge: bench.flips(charge, True), *qcrit.OPEN)
    simulated = clock.time()

    def middle(bracket):
        return 0.5 * sum(bracket)

    errors = {key: 100 * abs(middle(model[key]) - middle(transistors[key])) / middle(transistors[key]) for key in model}

    # parameters
    c = hardened_q.capacitance
    trip_q, trip_nq = trip_voltage(hardened_q, "q"), trip_voltage(hardened_nq, "nq")
    report("node_cap_q_ff", c[0, 0] * 1e15)
    report("node_cap_nq_ff", cells["conducting", "nq"].capacitance[1, 1] * 1e15)
    report("plate_cap_qc_ff", c[2, 2] * 1e15)
    report("plate_cap_nqc_ff", c[3, 3] * 1e15)
    report("cm_ff", -c[2, 3] * 1e15)
    report("trip_mv", trip_q * 1e3, 2)
    report("trip_nq_mv", trip_nq * 1e3, 2)
    report("gate_conductance_us", gate_conductance(hardened_q, trip_q, "q") * 1e6)
    report("gate_conductance_nq_us", gate_conductance(hardened_nq, trip_nq, "nq") * 1e6)
    report("gate_conductance_rail_us", gate_conductance(hardened_q, 0.0, "q") * 1e6)
    report("drive_current_ua", drive_current(hardened_q, trip_q, "q") * 1e6)
    report("drive_current_nq_ua", drive_current(hardened_nq, trip_nq, "nq") * 1e6)

    # critical charges
    for struck in ("q", "nq"):
        report(f"qcrit_model_{struck}_fc", middle(model[struck, False]))
        report(f"qcrit_open_model_{struck}_fc", middle(model[struck, True]))
        report(f"qcrit_transistor_{struck}_fc", middle(transistors[struck, False]))
        report(f"qcrit_open_transistor_{struck}_fc", middle(transistors[struck, True]))
        report(f"qcrit_ratio_{struck}", spice.floor_to(qcrit.ratio(model[struck, False], model[struck, True]), 4))
        report(f"qcrit_error_{struck}_pct", errors[struck, False], 2)
        report(f"qcrit_open_error_{struck}_pct", errors[struck, True], 2)
    report("qcrit_error_pct", max(errors["q", False], errors["nq", False]), 2)

    # upset rate
    pair = ser.worst_pair({f"qcrit{kind}_model_{struck}_fc": middle(model[struck, gates_open])
                           for struck in ("q", "nq") for kind, gates_open in (("", False), ("_open", True))})
    for charge_scale in ser.QS_POINTS:
        report(f"ser_relative_qs{charge_scale:g}", ser.relative_rate(*pair, charge_scale), 6)

    # hold SNM spread
    if corner() in SNM_CORNERS:
        found, nominal, sensitivity, sigma_vt = snm_spread(folder, header, netlist)
        spread = ser.lobe_sigma(sensitivity, sigma_vt)
        for device, slopes, sigma in zip(found, sensitivity, sigma_vt):
            print(f"* {device.role}: sigma_vt {sigma * 1e3:.2f} mV, dSNM/dVt {slopes[0]:+.4f} {slopes[1]:+.4f}")
        mean, sigma = ser.cell_snm(nominal, sensitivity, sigma_vt)
        log_cell = ser.log10_fail(nominal, spread)
        report("snm_nominal_mv", min(nominal) * 1e3, 2)
        report("snm_lobe_sigma_mv", max(spread) * 1e3, 3)
        report("snm_mean_mv", mean * 1e3, 2)
        report("snm_sigma_mv", sigma * 1e3, 3)
        report("log10_bit_fail", log_cell, 1)
        report("log10_array_fail", ser.log10_array(log_cell, ARRAY_BITS), 1)
    print(f"* times: block simulations {measured - started:.1f} s, model {modelled - measured:.1f} s, "
          f"transistors {simulated - modelled:.1f} s, in all {clock.time() - started:.1f} s")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", "build/extracted/jacora_bitcell.spice")).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        header = spice.header_path(folder)
        run_bench(folder, header, netlist, vdd)
    except (ModelError, qcrit.BracketError, flip.Unsettled, spice.SimulationError, ser.RateError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
