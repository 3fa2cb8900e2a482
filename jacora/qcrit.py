import os
import sys
from pathlib import Path

from jacora import flip, spice

STEPS = 10                  # halvings of each bracket
FAR_NODE = {"q": "nq", "nq": "q"}
HARDENED = (4.0, 160.0)     # fC
OPEN = (2.0, 80.0)          # fC
PULSE_START = 1e-9
PULSE_EDGE = 10e-12
PULSE_TOP = 90e-12          # with the edges, a 0.1 ns pulse of charge I x 100 ps
PULSE_END = PULSE_START + 2 * PULSE_EDGE + PULSE_TOP
STOP = PULSE_END + flip.SETTLE + 0.1e-9
GRID = 5e-12
GRID_END = PULSE_START + 4e-9

LINE_DRIVERS = """\
* LINE DRIVERS
xrwwl wwl low 0 rppd w=0.5u l=2u
xrrwl rwl low 0 rppd w=0.5u l=2u
xrcd cd cdsource 0 rppd w=0.5u l=2u
xrcdb cdb cdbsource 0 rppd w=0.5u l=2u
xrwbl wbl high 0 rppd w=0.5u l=2u
xrwblb wblb high 0 rppd w=0.5u l=2u
xrrbl rbl high 0 rppd w=0.5u l=2u
xrrblb rblb high 0 rppd w=0.5u l=2u
"""

DECK = """\
* critical charge, {name}
.include "{header}"
.include "{netlist}"
.param charge={charge:.6g} cdlevel={cdlevel}
xdut wwl rwl cd cdb wbl wblb rbl rblb vdd 0 jacora_bitcell

* SUPPLY AND STANDBY LEVELS
vdd vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
vcd cdsource 0 {{cdlevel * vdd}}
vcdb cdbsource 0 {{(1 - cdlevel) * vdd}}

""" + LINE_DRIVERS + """\

* STRIKE
istrike 0 xdut.{struck} pwl(
{strike})

.ic v(xdut.{struck})=0 v(xdut.{far})={{vdd}} v(xdut.{struck}c)=0 v(xdut.{far}c)={{vdd}}
.save v(xdut.q) v(xdut.nq) v(vdd)
.tran 5p {stop} 0 0.2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(xdut.q) v(xdut.nq) v(vdd)
.endc
.end
"""


def strike(charge):
    """Corners of the pulse, and more every GRID through the pulse and the next few ns.

    The extra corners are breakpoints that hold the time step down while the cell decides.
    With the step left to ngspice (0.2 ns at most), the threshold moved by 5% against a
    2 ps step; with the corners it is within 0.2%.
    """
    current = charge * 1e-15 / (PULSE_TOP + PULSE_EDGE)
    rise, fall = PULSE_START + PULSE_EDGE, PULSE_END - PULSE_EDGE
    count = round(PULSE_TOP / GRID)
    corners = [(0.0, 0.0), (PULSE_START, 0.0), *((rise + k * PULSE_TOP / count, current) for k in range(count + 1))]
    corners += [(PULSE_END + k * GRID, 0.0) for k in range(round((GRID_END - PULSE_END) / GRID) + 1)]
    words = [f"{time:.6e} {value:.6e}" for time, value in corners]
    return "\n".join("+ " + " ".join(words[k:k + 6]) for k in range(0, len(words), 6)) + " )"


class BracketError(RuntimeError):
    pass


def bisect(flips, low, high, steps=STEPS):
    """The final bracket (largest charge that held, smallest that flipped) after a fixed count of halvings."""
    if not low < high:
        raise BracketError(f"the bracket {low:g} to {high:g} is not rising")
    if flips(low):
        raise BracketError(f"the low end {low:g} already flips")
    if not flips(high):
        raise BracketError(f"the high end {high:g} does not flip")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return low, high


def ratio(hardened, reference):
    """Largest hardened charge that held over the smallest open-gate charge that flipped, never above the truth."""
    return hardened[0] / reference[1]


class Bench:
    """Strikes on the low node, q of a stored zero or nq of a stored one."""

    def __init__(self, folder, header, netlist, struck="q"):
        self.folder, self.header, self.netlist = Path(folder), Path(header).resolve(), Path(netlist).resolve()
        self.struck, self.far = struck, FAR_NODE[struck]
        self.runs = 0

    def flips(self, charge, gates_open):
        self.runs += 1
        name = f"{'open' if gates_open else 'hardened'}_{self.struck}_{self.runs:02d}"
        deck = DECK.format(name=name, header=self.header, netlist=self.netlist, charge=charge, cdlevel=int(gates_open),
                           strike=strike(charge), stop=STOP, struck=self.struck, far=self.far)
        spice.run(deck, self.folder, name)
        time, q, nq, vdd = spice.read_table(self.folder / f"{name}.dat", ["time", "v(xdut.q)", "v(xdut.nq)", "v(vdd)"])
        struck, far = (q, nq) if self.struck == "q" else (nq, q)
        result = flip.flipped_after(time, struck, far, PULSE_END, float(vdd[-1]))
        print(f"* {name}: {charge:.4f} fC {'flips' if result else 'holds'}")
        return result


def main(argv):
    struck = argv[1] if len(argv) > 1 else "q"
    if len(argv) > 2 or struck not in FAR_NODE:
        print("usage: python -m jacora.qcrit [q|nq]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/qcrit_{struck}"))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST", "build/netlist/jacora_bitcell.spice")
    bench = Bench(folder, spice.header_path(folder), netlist, struck)
    try:
        hardened = bisect(lambda charge: bench.flips(charge, False), *HARDENED)
        reference = bisect(lambda charge: bench.flips(charge, True), *OPEN)
    except (BracketError, flip.Unsettled, spice.SimulationError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    print(f"qcrit_fc = {0.5 * sum(hardened):.4f}")
    print(f"qcrit_open_fc = {0.5 * sum(reference):.4f}")
    print(f"qcrit_held_fc = {hardened[0]:.4f}")
    print(f"qcrit_open_flipped_fc = {reference[1]:.4f}")
    print(f"qcrit_ratio = {spice.floor_to(ratio(hardened, reference), 4):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
