import os

import pya as db

WIDTH = 6.4
HEIGHT = 4.5
CENTRE = WIDTH / 2
ROWS = 16
COLUMNS = 16
MIM_SIDE = 3.0
MIM_ORIGIN = (2.65, 0.75)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.DBox(x0, y0, x1, y1))


def label(cell, metal, text, x0, y0, x1, y1):
    number = PIN_LAYERS[metal]
    cell.shapes(layout.layer(number, 2)).insert(db.DBox(x0, y0, x1, y1))
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))))


def contact(cell, x, y):
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via(cell, name, x, y):
    box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# HALF CELL
# Each shape of the q side is drawn twice, once as is and once mirrored about
# the centre line, so both halves of the latch, the capacitor gates and the
# read stacks are the same devices with the same wiring.
def half(cell, mirrored):
    def put(name, x0, y0, x1, y1):
        if mirrored:
            x0, x1 = WIDTH - x1, WIDTH - x0
        box(cell, name, x0, y0, x1, y1)

    def put_contact(x, y):
        put("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def put_via(name, x, y):
        put(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # latch NMOS, AX and PD
    put("Activ", 1.885, 0.6, 2.70, 1.0)
    put("Activ", 2.70, 0.6, CENTRE, 0.9)
    put_contact(2.035, 0.80)
    put_contact(2.545, 0.80)
    put("GatPoly", 2.225, 0.23, 2.355, 1.18)
    put("GatPoly", 2.14, 0.23, 2.44, 0.53)
    put_contact(2.29, 0.38)

    # latch PMOS, TP and PU
    put("Activ", 1.885, 3.10, 2.70, 3.40)
    put("Activ", 2.70, 3.10, 3.05, 3.25)
    put("Activ", 3.05, 3.10, CENTRE, 3.40)
    put_contact(2.035, 3.25)
    put_contact(2.545, 3.25)
    put("GatPoly", 2.225, 2.92, 2.355, 3.86)
    put("GatPoly", 2.14, 3.56, 2.44, 3.86)
    put_contact(2.29, 3.71)
    put("pSD", 1.705, 2.80, CENTRE, 3.70)
    put("NWell", 1.575, 2.79, CENTRE, 4.90)

    # gate of PD and PU
    put("GatPoly", 2.835, 0.42, 2.965, 3.43)

    # capacitor gate TN
    put("Activ", 1.885, 2.05, 2.695, 2.35)
    put_contact(2.035, 2.20)
    put_contact(2.545, 2.20)
    put("GatPoly", 2.225, 1.87, 2.355, 2.63)
    put("GatPoly", 1.45, 2.50, 2.355, 2.63)
    put("GatPoly", 1.45, 2.50, 1.75, 2.80)
    put_contact(1.60, 2.65)

    # read stack along the column
    put("Activ", 0.60, -0.15, 1.10, 2.13)
    put_contact(0.85, 0.0)
    put_contact(0.85, 1.98)
    put("GatPoly", 0.23, 0.75, 1.28, 0.88)
    put("GatPoly", 0.23, 0.665, 0.53, 0.965)
    put_contact(0.38, 0.815)
    put("GatPoly", 0.23, 1.66, 1.28, 1.79)
    put("GatPoly", 0.23, 1.575, 0.53, 1.875)
    put_contact(0.38, 1.725)

    # METAL1
    put("Metal1", 1.905, 0.72, 2.165, 1.415)         # WBL
    put("Metal1", 1.90, 0.30, 2.435, 0.51)           # WWL gate
    put("Metal1", 2.40, 0.71, 2.69, 0.95)            # q at the NMOS drain
    put("Metal1", 2.465, 0.71, 2.625, 3.38)          # q
    put("Metal1", 1.905, 2.07, 2.165, 3.33)          # qc
    put("Metal1", 1.495, 2.52, 1.705, 3.10)          # CDB gate
    put("Metal1", 2.0, 3.565, 2.395, 3.855)          # CD gate
    put("Metal1", 0.25, 0.62, 0.485, 1.01)           # RD gate
    put("Metal1", 0.25, 1.53, 0.485, 1.92)           # RA gate
    put("Metal1", 0.745, 1.85, 0.955, 2.335)         # RBLB

    # VIA1
    put_via("Via1", 2.29, 0.405)
    put_via("Via1", 0.38, 0.815)
    put_via("Via1", 2.545, 0.815)
    put_via("Via1", 2.035, 1.27)
    put_via("Via1", 0.38, 1.725)
    put_via("Via1", 0.85, 2.19)
    put_via("Via1", 2.035, 2.545)
    put_via("Via1", 1.60, 2.955)
    put_via("Via1", 2.29, 3.71)

    # METAL2
    put("Metal2", 0.0, 0.305, CENTRE, 0.505)         # WWL
    put("Metal2", 0.235, 0.715, 2.69, 0.915)         # q to RD
    put("Metal2", 1.64, 1.125, 2.14, 1.415)          # WBL pad
    put("Metal2", 0.0, 1.625, CENTRE, 1.825)         # RWL
    put("Metal2", 0.455, 2.045, 0.955, 2.335)        # RBLB pad
    put("Metal2", 1.155, 2.445, 2.18, 2.645)         # qc
    put("Metal2", 0.0, 2.855, CENTRE, 3.055)         # CDB
    put("Metal2", 0.0, 3.61, CENTRE, 3.81)           # CD

    # bitlines and the stack to Metal5
    put_via("Via2", 1.75, 1.27)
    put_via("Via2", 0.85, 2.19)
    put_via("Via2", 1.30, 2.545)
    put("Metal3", 1.65, 0.0, 1.85, HEIGHT)           # WBL
    put("Metal3", 0.75, 0.0, 0.95, HEIGHT)           # RBLB
    put("Metal3", 1.16, 2.20, 1.44, 2.72)
    put_via("Via3", 1.30, 2.545)
    put("Metal4", 1.16, 2.20, 1.44, 2.72)
    put_via("Via4", 1.30, 2.45)


def bitcell():
    cell = layout.create_cell("jacora_bitcell")
    half(cell, False)
    half(cell, True)

    # rails and ties, shared with the mirrored neighbours
    box(cell, "Metal1", 0.0, -0.12, WIDTH, 0.12)
    box(cell, "Metal1", 0.0, HEIGHT - 0.12, WIDTH, HEIGHT + 0.12)
    box(cell, "Activ", CENTRE - 0.25, -0.15, CENTRE + 0.25, 0.15)
    box(cell, "pSD", CENTRE - 0.35, -0.18, CENTRE + 0.35, 0.18)
    contact(cell, CENTRE, 0.0)
    box(cell, "Activ", CENTRE - 0.25, HEIGHT - 0.15, CENTRE + 0.25, HEIGHT + 0.15)
    contact(cell, CENTRE, HEIGHT)

    # sources at the centre line
    contact(cell, CENTRE, 0.75)
    box(cell, "Metal1", CENTRE - 0.08, 0.0, CENTRE + 0.08, 0.88)
    contact(cell, CENTRE, 3.25)
    box(cell, "Metal1", CENTRE - 0.08, 3.12, CENTRE + 0.08, HEIGHT)

    # CROSS-COUPLING
    # nq reaches the q-side gate on one track and q the nq-side gate on the
    # next, because the two wires cannot share a track.
    box(cell, "GatPoly", 2.80, 1.985, 3.10, 2.285)
    contact(cell, 2.95, 2.135)
    box(cell, "Metal1", 2.845, 1.92, 3.055, 2.35)
    via(cell, "Via1", 2.95, 2.135)
    via(cell, "Via1", WIDTH - 2.545, 2.135)
    box(cell, "Metal1", WIDTH - 2.65, 1.99, WIDTH - 2.44, 2.28)
    box(cell, "Metal2", 2.805, 2.035, WIDTH - 2.40, 2.235)
    box(cell, "GatPoly", WIDTH - 3.10, 2.395, WIDTH - 2.80, 2.695)
    contact(cell, WIDTH - 2.95, 2.545)
    box(cell, "Metal1", WIDTH - 3.055, 2.33, WIDTH - 2.845, 2.76)
    via(cell, "Via1", WIDTH - 2.95, 2.545)
    via(cell, "Via1", 2.545, 2.545)
    box(cell, "Metal1", 2.44, 2.40, 2.65, 2.69)
    box(cell, "Metal2", 2.40, 2.445, WIDTH - 2.805, 2.645)

    # CAPACITOR
    # Metal5 is the nqc plate. The qc stack lands on an island beside it, and
    # TopMetal1 runs from the island to the top plate.
    mim = layout.create_cell("cmim", "SG13_dev", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"})
    cell.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(db.DVector(*MIM_ORIGIN))))
    box(cell, "Metal5", 1.16, 1.94, 1.81, 2.60)
    box(cell, "TopVia1", 1.29, 2.04, 1.71, 2.46)
    plate_left = MIM_ORIGIN[0] + 0.24
    box(cell, "TopMetal1", 0.87, 1.43, plate_left + 0.06, 3.07)

    # LABELS
    label(cell, "Metal1", "VSS", 0.0, -0.12, 0.2, 0.12)
    label(cell, "Metal1", "VDD", 0.0, HEIGHT - 0.12, 0.2, HEIGHT + 0.12)
    label(cell, "Metal2", "WWL", 0.0, 0.305, 0.2, 0.505)
    label(cell, "Metal2", "RWL", 0.0, 1.625, 0.2, 1.825)
    label(cell, "Metal2", "CDB", 0.0, 2.855, 0.2, 3.055)
    label(cell, "Metal2", "CD", 0.0, 3.61, 0.2, 3.81)
    label(cell, "Metal3", "WBL", 1.65, 0.0, 1.85, 0.2)
    label(cell, "Metal3", "RBLB", 0.75, 0.0, 0.95, 0.2)
    label(cell, "Metal3", "WBLB", WIDTH - 1.85, 0.0, WIDTH - 1.65, 0.2)
    label(cell, "Metal3", "RBL", WIDTH - 0.95, 0.0, WIDTH - 0.75, 0.2)
    label(cell, "Metal1", "q", 2.465, 1.45, 2.625, 1.6)
    label(cell, "Metal1", "nq", WIDTH - 2.625, 1.45, WIDTH - 2.465, 1.6)
    label(cell, "Metal2", "qc", 1.55, 2.445, 1.75, 2.645)
    label(cell, "Metal2", "nqc", WIDTH - 1.75, 2.445, WIDTH - 1.55, 2.645)
    return cell



# SENSE AMPLIFIER
# Rows of fingers from the VDD rail (y = 0) up to the VSS rail: the SR latch
# and buffer PMOS, the reset PMOS, the PMOS latch pair, the logic NMOS, the
# NMOS latch pair, then the input pair around the tail. Every net that leaves
# its row climbs on a Metal3 bus; Metal2 tracks join the pins of a row to it.
INPUT_FINGER = 1.25              # MIN1 and MIN2, 4 fingers each over two rows
INPUT_LENGTH = 0.5
TAIL_FINGER = 1.2
LATCH_N_FINGER = 2.25            # MNL1 and MNL2
LATCH_N_LENGTH = 0.4
LATCH_P_FINGER = 1.25            # MPL1 and MPL2
LATCH_P_LENGTH = 0.4
PITCH_GAP = 0.38                 # gate to gate across a contacted diffusion
END_GAP = 0.34                   # Activ edge to the first gate
TRACK = 0.41

# Mirrored pairs of nets sit on buses mirrored about the centre, so set_b
# and reset_b, and mid_set and mid_reset, see the same neighbours. The
# shield on VSS mirrors q_b.
BUS = {"latch": 0.85, "set_b": 1.35, "set": 1.8, "mid_set": 2.25, "shield": 2.7, "SAE": 3.2,
       "q_b": 3.65, "mid_reset": 4.15, "reset": 4.6, "reset_b": 5.05, "latch_b": 5.55,
       "RBLB": 0.85, "RBL": WIDTH - 0.85}
Q_LANDING = 4.6
Q_X = 3.2
VSS_STRAP = (0.0, 0.2)             # merged with its mirror, a wide line needing 0.22 space
STRAP_VIA = 0.205
VDD_STRAP = (WIDTH - 0.27, WIDTH)


def rounded(value):
    return round(value * 200) / 200


def rect(cell, name, x0, y0, x1, y1):
    box(cell, name, rounded(min(x0, x1)), rounded(min(y0, y1)), rounded(max(x0, x1)), rounded(max(y0, y1)))


class Fingers:
    """One Activ island: contacted diffusions between gate fingers, pads on one side."""

    def __init__(self, cell, x0, y0, width, length, diffusions, gates, pmos=False, pads="top"):
        self.y0, self.y1, self.length = y0, y0 + width, length
        count = len(gates)
        self.gates = [rounded(x0 + END_GAP + k * (length + PITCH_GAP) + length / 2) for k in range(count)]
        self.diffusions = [rounded(x0 + 0.15)] + [rounded(g + length / 2 + 0.19) for g in self.gates]
        self.nets = dict(diffusions=diffusions, gates=gates)
        x1 = x0 + 2 * END_GAP + count * length + (count - 1) * PITCH_GAP
        rect(cell, "Activ", x0, y0, x1, self.y1)
        if pmos:
            rect(cell, "pSD", x0 - 0.18, y0 - 0.3, x1 + 0.18, self.y1 + 0.3)

        contacts = max(1, int((width - 0.14 + 0.18) / 0.34 + 1e-6))
        span = contacts * 0.16 + (contacts - 1) * 0.18
        for x in self.diffusions:
            for k in range(contacts):
                y = y0 + (width - span) / 2 + 0.08 + k * 0.34
                rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            rect(cell, "Metal1", x - 0.105, y0, x + 0.105, self.y1)

        pad = max(0.3, length)
        self.pad_y = rounded(self.y1 + 0.41 if pads == "top" else y0 - 0.41)
        for x in self.gates:
            if pads == "top":
                rect(cell, "GatPoly", x - length / 2, y0 - 0.18, x + length / 2, self.pad_y + 0.15)
            else:
                rect(cell, "GatPoly", x - length / 2, self.pad_y - 0.15, x + length / 2, self.y1 + 0.18)
            rect(cell, "GatPoly", x - pad / 2, self.pad_y - 0.15, x + pad / 2, self.pad_y + 0.15)
            rect(cell, "Cont", x - 0.08, self.pad_y - 0.08, x + 0.08, self.pad_y + 0.08)
            rect(cell, "Metal1", x - 0.105, self.pad_y - 0.225, x + 0.105, self.pad_y + 0.225)

    def track(self, index):
        return rounded(self.y0 + 0.195 + index * TRACK)


def via_at(cell, name, x, y):
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def metal1_to(cell, x, y_from, y_to, via_y=None):
    """Column or pad carried on Metal1 to another height, ending past a via."""
    end = 0.145 if via_y is not None else 0.0
    rect(cell, "Metal1", x - 0.105, y_from, x + 0.105, y_to + end)


def track(cell, y, pins, bus=None, strap=None, reach=None):
    """Metal2 from each pin (a Via1) to a bus (a Via2) or a strap on Metal1 (a Via1)."""
    xs = list(pins) + ([reach] if reach is not None else [])
    for x in pins:
        via_at(cell, "Via1", x, y)
    if bus is not None:
        via_at(cell, "Via2", bus, y)
        xs.append(bus)
    left = strap is not None and strap[0] == 0.0
    if strap is not None:
        # The via sits 0.205 in from the slice edge, on a pad that widens the
        # strap, so that it keeps 0.22 from its mirror in the next column.
        centre = STRAP_VIA if left else WIDTH - STRAP_VIA
        via_at(cell, "Via1", centre, y)
        pad = STRAP_VIA + 0.15
        pad_x0, pad_x1 = (0.0, pad) if left else (WIDTH - pad, WIDTH)
        rect(cell, "Metal1", pad_x0, y - 0.145, pad_x1, y + 0.145)
        xs.append(centre)
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    if x1 - x0 < 0.75:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.375, middle + 0.375
    if strap is not None:
        x0, x1 = (0.0, x1) if left else (x0, WIDTH)
    rect(cell, "Metal2", max(x0, 0.0), y - 0.1, min(x1, WIDTH), y + 0.1)


def bus(cell, net, y0, y1):
    x = BUS[net]
    rect(cell, "Metal3", x - 0.1, y0 - 0.15, x + 0.1, y1 + 0.15)


def q_landing(cell, x, y):
    """Q from a Metal2 track up to the Q line on Metal4."""
    via_at(cell, "Via2", x, y)
    rect(cell, "Metal3", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    via_at(cell, "Via3", x, y)
    rect(cell, "Metal4", Q_X - 0.1, y - 0.1, x + 0.15, y + 0.1)


def output_bands(cell, band, latch_gate, out, inv):
    """latch, set_b and reset_b on the first three bands of an SR latch section, over one span."""
    metal1_to(cell, out.gates[0], out.pad_y, band[0], band[0])
    track(cell, band[0], [latch_gate, out.gates[0]], bus=BUS["latch"], reach=inv.gates[1])
    for index, (net, reach) in enumerate((("set_b", inv.gates[1]), ("reset_b", BUS["set_b"]))):
        metal1_to(cell, inv.gates[index], inv.pad_y, band[index + 1], band[index + 1])
        track(cell, band[index + 1], [inv.gates[index]], bus=BUS[net], reach=reach)


def dummy_tie(cell, row, gate_index, diffusion_index):
    """Joins an end dummy's pad to its outer diffusion, so the dummy is shorted."""
    x_gate, x_diff = row.gates[gate_index], row.diffusions[diffusion_index]
    y = row.pad_y
    low = row.y1 if y > row.y1 else y
    high = y if y > row.y1 else row.y0
    rect(cell, "Metal1", x_diff - 0.105, low, x_diff + 0.105, high)
    rect(cell, "Metal1", min(x_gate, x_diff) - 0.105, y - 0.225, max(x_gate, x_diff) + 0.105, y + 0.225)


def sense_amp():
    cell = layout.create_cell("jacora_sense_amp")

    # VDD RAIL, STRAP AND WELL TIE
    rect(cell, "Metal1", 0.0, -0.12, WIDTH, 0.12)
    rect(cell, "Activ", 2.8, -0.15, 3.6, 0.15)
    for x in (2.95, 3.45):
        contact(cell, x, 0.0)

    # SR LATCH AND BUFFER, PMOS
    nor_p = Fingers(cell, 0.7, 0.6, 2.0, 0.13, ["latch", "stack_set", "VDD", "stack_reset", "latch_b"],
                    ["latch_b", "reset", "set", "latch"], pmos=True)
    out_p = Fingers(cell, 3.4, 0.6, 1.6, 0.13, ["q_b", "VDD"], ["latch"], pmos=True)
    inv_p = Fingers(cell, 4.5, 0.6, 1.0, 0.13, ["set", "VDD", "reset"], ["set_b", "reset_b"], pmos=True)
    for x in (nor_p.diffusions[2], out_p.diffusions[1], inv_p.diffusions[1]):
        rect(cell, "Metal1", x - 0.105, 0.0, x + 0.105, 0.6)
    track(cell, nor_p.track(0), [nor_p.diffusions[0]], bus=BUS["latch"])
    track(cell, nor_p.track(4), [nor_p.diffusions[4]], bus=BUS["latch_b"])
    track(cell, nor_p.track(1), [out_p.diffusions[0]], bus=BUS["q_b"])
    track(cell, nor_p.track(0), [inv_p.diffusions[0]], bus=BUS["set"])
    track(cell, nor_p.track(1), [inv_p.diffusions[2]], bus=BUS["reset"])
    # set_b and reset_b run side by side between the static latch lines, all
    # four over the same span, and never beside set or reset, whose coupling
    # alone moved the offset by 10 mV.
    band = [nor_p.pad_y + k * TRACK for k in range(6)]
    output_bands(cell, band, nor_p.gates[3], out_p, inv_p)
    for gate, level in ((0, 3), (2, 4), (1, 5)):
        metal1_to(cell, nor_p.gates[gate], nor_p.pad_y, band[level], band[level])
    track(cell, band[3], [nor_p.gates[0]], bus=BUS["latch_b"])
    track(cell, band[4], [nor_p.gates[2]], bus=BUS["set"])
    track(cell, band[5], [nor_p.gates[1]], bus=BUS["reset"])
    p_band = band

    buffer_p = Fingers(cell, 3.4, 5.31, 1.0, 0.13, ["Q", "VDD", "Q"], ["q_b", "q_b"], pmos=True)
    # VDD straps here and at the reset devices reach back over set_b's bus, to
    # match their crossings of reset_b's
    track(cell, buffer_p.track(0), [buffer_p.diffusions[1]], strap=VDD_STRAP, reach=BUS["set_b"])
    track(cell, buffer_p.track(1), [buffer_p.diffusions[0], buffer_p.diffusions[2]])
    q_landing(cell, BUS["mid_reset"], buffer_p.track(1))
    track(cell, buffer_p.pad_y, buffer_p.gates, bus=BUS["q_b"])

    # RESET DEVICES
    reset = Fingers(cell, 3.2 - (2 * END_GAP + 5 * 0.13 + 4 * PITCH_GAP) / 2, 7.81, 0.5, 0.13,
                    ["mid_set", "VDD", "set_b", "reset_b", "VDD", "mid_reset"], ["SAE"] * 5,
                    pmos=True, pads="bottom")
    above = [reset.y1 + 0.3 + k * TRACK for k in range(3)]
    track(cell, reset.track(0), [reset.diffusions[1], reset.diffusions[4]], strap=VDD_STRAP,
          reach=BUS["set_b"])
    for index, y in ((0, above[0]), (5, above[0]), (2, above[1]), (3, above[2])):
        metal1_to(cell, reset.diffusions[index], reset.y1, y, y)
    track(cell, above[0], [reset.diffusions[0]], bus=BUS["mid_set"])
    track(cell, above[0], [reset.diffusions[5]], bus=BUS["mid_reset"])
    track(cell, above[1], [reset.diffusions[2]], bus=BUS["set_b"])
    track(cell, above[2], [reset.diffusions[3]], bus=BUS["reset_b"])
    track(cell, reset.pad_y, reset.gates, bus=BUS["SAE"])

    # PMOS LATCH PAIR
    # Two rows, MPL1 left and MPL2 right in the lower one and the other way
    # round in the upper one, so the pair shares one centroid.
    span = 2 * END_GAP + 6 * LATCH_P_LENGTH + 5 * PITCH_GAP
    x0 = CENTRE - span / 2
    lower = Fingers(cell, x0, 9.81, LATCH_P_FINGER, LATCH_P_LENGTH,
                    ["VDD", "VDD", "set_b", "VDD", "reset_b", "VDD", "VDD"],
                    ["VDD", "reset_b", "reset_b", "set_b", "set_b", "VDD"], pmos=True)
    upper_y = lower.pad_y + 0.41 + 0.56
    upper = Fingers(cell, x0, upper_y, LATCH_P_FINGER, LATCH_P_LENGTH,
                    ["VDD", "VDD", "reset_b", "VDD", "set_b", "VDD", "VDD"],
                    ["VDD", "set_b", "set_b", "reset_b", "reset_b", "VDD"], pmos=True)
    for index in (0, 1, 3, 5, 6):
        x = lower.diffusions[index]
        rect(cell, "Metal1", x - 0.08, lower.y1, x + 0.08, upper.y0)
    for row in (lower, upper):
        dummy_tie(cell, row, 0, 0)
        dummy_tie(cell, row, 5, 6)
    track(cell, lower.track(0), [lower.diffusions[k] for k in (0, 1, 3, 5, 6)], strap=VDD_STRAP)
    track(cell, lower.track(1), [lower.diffusions[2]], bus=BUS["set_b"])
    track(cell, lower.track(1), [lower.diffusions[4]], bus=BUS["reset_b"])
    track(cell, lower.pad_y, [lower.gates[3], lower.gates[4]], bus=BUS["set_b"])
    crossing = lower.pad_y + TRACK
    for index in (1, 2):
        metal1_to(cell, lower.gates[index], lower.pad_y, crossing, crossing)

    # set_b's pads carry stubs as tall as reset_b's climbs, for equal
    # coupling to the VDD links between the rows
    for index in (3, 4):
        metal1_to(cell, lower.gates[index], lower.pad_y, crossing, crossing)
    track(cell, crossing, [lower.gates[1], lower.gates[2]], bus=BUS["reset_b"])
    track(cell, upper.track(0), [upper.diffusions[2]], bus=BUS["reset_b"])
    track(cell, upper.track(1), [upper.diffusions[4]], bus=BUS["set_b"])
    track(cell, upper.pad_y, [upper.gates[1], upper.gates[2]], bus=BUS["set_b"])
    track(cell, upper.pad_y, [upper.gates[3], upper.gates[4]], bus=BUS["reset_b"])

    well_top = rounded(upper.y1 + 0.32)
    rect(cell, "NWell", 0.0, -0.45, WIDTH, well_top)
    rect(cell, "Metal1", VDD_STRAP[0], 0.0, VDD_STRAP[1], well_top)

    # SR LATCH AND BUFFER, NMOS
    # The VSS sources reach the strap on a Metal1 strip under the row.
    strip = max(upper.pad_y + 0.225 + 0.2, well_top + 0.1)
    y0 = max(well_top + 0.32, strip + 0.2 + 0.25)
    nor_n = Fingers(cell, 0.7, y0, 0.8, 0.13, ["latch", "VSS", "latch_b", "VSS", "latch"],
                    ["reset", "set", "latch", "latch_b"])
    out_n = Fingers(cell, 3.4, y0, 0.8, 0.13, ["q_b", "VSS"], ["latch"])
    inv_n = Fingers(cell, 4.5, y0, 1.5, 0.13, ["set", "VSS", "reset"], ["set_b", "reset_b"])
    rect(cell, "Metal1", VSS_STRAP[0], strip, inv_n.diffusions[1] + 0.105, strip + 0.2)
    for x in (nor_n.diffusions[1], nor_n.diffusions[3], out_n.diffusions[1], inv_n.diffusions[1]):
        rect(cell, "Metal1", x - 0.105, strip, x + 0.105, nor_n.y0)
    track(cell, nor_n.track(0), [nor_n.diffusions[0], nor_n.diffusions[4]], bus=BUS["latch"])
    track(cell, nor_n.track(0), [out_n.diffusions[0]], bus=BUS["q_b"], reach=4.0)
    track(cell, nor_n.track(0), [inv_n.diffusions[2]], bus=BUS["reset"])
    track(cell, nor_n.track(1), [nor_n.diffusions[2]], bus=BUS["latch_b"])
    track(cell, nor_n.track(2), [inv_n.diffusions[0]], bus=BUS["set"])

    # The pads climb past set's track over the narrow islands.
    band = [nor_n.track(2) + (k + 1) * TRACK for k in range(6)]
    for gate, level in ((2, 0), (3, 3), (1, 4), (0, 5)):
        metal1_to(cell, nor_n.gates[gate], nor_n.pad_y, band[level], band[level])
    output_bands(cell, band, nor_n.gates[2], out_n, inv_n)
    track(cell, band[3], [nor_n.gates[3]], bus=BUS["latch_b"], reach=BUS["set_b"])
    track(cell, band[4], [nor_n.gates[1]], bus=BUS["set"])
    track(cell, band[5], [nor_n.gates[0]], bus=BUS["reset"])

    buffer_n = Fingers(cell, 3.4, band[5] + 0.5, 1.0, 0.13, ["VSS", "Q"], ["q_b"])
    track(cell, buffer_n.track(0), [buffer_n.diffusions[0]], bus=BUS["shield"], strap=VSS_STRAP)
    track(cell, buffer_n.track(1), [buffer_n.diffusions[1]], reach=Q_LANDING)
    q_landing(cell, Q_LANDING, buffer_n.track(1))
    track(cell, buffer_n.pad_y, buffer_n.gates, bus=BUS["q_b"])
    rect(cell, "Metal4", Q_X - 0.1, 0.0, Q_X + 0.1, buffer_n.track(1) + 0.1)

    # NMOS LATCH PAIR
    # MNL1 left and MNL2 right in the lower row, swapped in the upper one. Each
    # half is its own island with a dummy at the outer end, shorted to the source.
    half = 2 * END_GAP + 3 * LATCH_N_LENGTH + 2 * PITCH_GAP
    left_x, right_x = 0.41, WIDTH - 0.41 - half
    y0 = buffer_n.pad_y + 0.62
    lower_left = Fingers(cell, left_x, y0, LATCH_N_FINGER, LATCH_N_LENGTH,
                         ["mid_set", "mid_set", "set_b", "mid_set"], ["mid_set", "reset_b", "reset_b"])
    lower_right = Fingers(cell, right_x, y0, LATCH_N_FINGER, LATCH_N_LENGTH,
                          ["mid_reset", "reset_b", "mid_reset", "mid_reset"], ["set_b", "set_b", "mid_reset"])
    dummy_tie(cell, lower_left, 0, 0)
    dummy_tie(cell, lower_right, 2, 3)
    track(cell, lower_left.track(0), [lower_left.diffusions[k] for k in (0, 1, 3)], bus=BUS["mid_set"])
    track(cell, lower_left.track(0), [lower_right.diffusions[k] for k in (0, 2, 3)], bus=BUS["mid_reset"])
    track(cell, lower_left.track(1), [lower_left.diffusions[2]], bus=BUS["set_b"])
    track(cell, lower_left.track(1), [lower_right.diffusions[1]], bus=BUS["reset_b"])
    track(cell, lower_left.pad_y, lower_right.gates[:2], bus=BUS["set_b"])
    crossing = lower_left.pad_y + TRACK
    for x in lower_left.gates[1:] + lower_right.gates[:2]:
        metal1_to(cell, x, lower_left.pad_y, crossing, crossing)
    track(cell, crossing, lower_left.gates[1:], bus=BUS["reset_b"])

    y0 = crossing + 0.56
    upper_left = Fingers(cell, left_x, y0, LATCH_N_FINGER, LATCH_N_LENGTH,
                         ["mid_reset", "mid_reset", "reset_b", "mid_reset"], ["mid_reset", "set_b", "set_b"])
    upper_right = Fingers(cell, right_x, y0, LATCH_N_FINGER, LATCH_N_LENGTH,
                          ["mid_set", "set_b", "mid_set", "mid_set"], ["reset_b", "reset_b", "mid_set"])
    dummy_tie(cell, upper_left, 0, 0)
    dummy_tie(cell, upper_right, 2, 3)
    track(cell, upper_left.track(0), [upper_left.diffusions[k] for k in (0, 1, 3)], bus=BUS["mid_reset"])
    track(cell, upper_left.track(1), [upper_right.diffusions[k] for k in (0, 2, 3)], bus=BUS["mid_set"])
    track(cell, upper_left.pad_y, upper_left.gates[1:], bus=BUS["set_b"])
    track(cell, upper_left.pad_y, upper_right.gates[:2], bus=BUS["reset_b"])
    reset_b_y, set_b_y = upper_left.pad_y + TRACK, upper_left.pad_y + 2 * TRACK
    metal1_to(cell, upper_left.diffusions[2], upper_left.y1, reset_b_y, reset_b_y)
    metal1_to(cell, upper_right.diffusions[1], upper_right.y1, set_b_y, set_b_y)
    track(cell, reset_b_y, [upper_left.diffusions[2]], bus=BUS["reset_b"])
    track(cell, set_b_y, [upper_right.diffusions[1]], bus=BUS["set_b"])

    # INPUT PAIR AND TAIL
    # MIN2 left and MIN1 right in the lower row, swapped in the upper one, with
    # the tail between them. RBL and RBLB come down on Metal3 at the bitline
    # offsets and reach the two rows with mirrored straps.
    span = 2 * END_GAP + 6 * INPUT_LENGTH + 5 * PITCH_GAP
    x0 = CENTRE - span / 2
    # a track's gap keeps set_b off the tail's strap
    input_low = Fingers(cell, x0, set_b_y + 0.45 + TRACK, INPUT_FINGER, INPUT_LENGTH,
                        ["tail", "tail", "mid_reset", "tail", "mid_set", "tail", "tail"],
                        ["tail", "RBLB", "RBLB", "RBL", "RBL", "tail"])
    span = 2 * END_GAP + 4 * INPUT_LENGTH + 3 * PITCH_GAP
    tail = Fingers(cell, CENTRE - span / 2, input_low.pad_y + 0.62, TAIL_FINGER, INPUT_LENGTH,
                   ["VSS", "VSS", "tail", "VSS", "VSS"], ["VSS", "SAE", "SAE", "VSS"])
    span = 2 * END_GAP + 6 * INPUT_LENGTH + 5 * PITCH_GAP
    input_high = Fingers(cell, x0, tail.pad_y + 0.57, INPUT_FINGER, INPUT_LENGTH,
                         ["tail", "tail", "mid_set", "tail", "mid_reset", "tail", "tail"],
                         ["tail", "RBL", "RBL", "RBLB", "RBLB", "tail"])
    for row in (input_low, input_high):
        dummy_tie(cell, row, 0, 0)
        dummy_tie(cell, row, 5, 6)
        track(cell, row.track(0), [row.diffusions[k] for k in (0, 1, 3, 5, 6)])
    dummy_tie(cell, tail, 0, 0)
    dummy_tie(cell, tail, 3, 4)
    rect(cell, "Metal1", CENTRE - 0.08, input_low.y0, CENTRE + 0.08, input_high.y1)
    track(cell, input_low.track(1), [input_low.diffusions[2]], bus=BUS["mid_reset"])
    track(cell, input_low.track(2), [input_low.diffusions[4]], bus=BUS["mid_set"])
    track(cell, input_high.track(1), [input_high.diffusions[2]], bus=BUS["mid_set"])
    track(cell, input_high.track(1), [input_high.diffusions[4]], bus=BUS["mid_reset"])
    track(cell, tail.track(0), [tail.diffusions[k] for k in (0, 1, 3, 4)], strap=VSS_STRAP)
    track(cell, input_low.pad_y, input_low.gates[1:3], bus=BUS["RBLB"])
    track(cell, input_low.pad_y, input_low.gates[3:5], bus=BUS["RBL"])
    track(cell, input_high.pad_y, input_high.gates[1:3], bus=BUS["RBL"])
    strap_y = input_high.pad_y + TRACK
    for x in input_high.gates[3:5]:
        metal1_to(cell, x, input_high.pad_y, strap_y, strap_y)
    track(cell, strap_y, input_high.gates[3:5], bus=BUS["RBLB"])

    # SAE across the column at the tail's pads
    rect(cell, "Metal2", 0.0, tail.pad_y - 0.1, WIDTH, tail.pad_y + 0.1)
    for x in tail.gates[1:3]:
        via_at(cell, "Via1", x, tail.pad_y)
    via_at(cell, "Via2", BUS["SAE"], tail.pad_y)

    # VSS RAIL, STRAP AND SUBSTRATE TIE
    top = rounded(strap_y + 0.145 + 0.18 + 0.12 + 0.05)
    rect(cell, "Metal1", 0.0, top - 0.12, WIDTH, top + 0.12)
    rect(cell, "Metal1", VSS_STRAP[0], strip, VSS_STRAP[1], top)
    # The contacts sit below the rail's centre, 0.24 clear of the write
    # driver's tie row in the column.
    rect(cell, "Activ", 1.85, top - 0.35, 2.65, top + 0.15)
    rect(cell, "pSD", 1.75, top - 0.38, 2.75, top + 0.18)
    rect(cell, "Metal1", 1.85, top - 0.33, 2.65, top)
    for x in (2.0, 2.5):
        contact(cell, x, top - 0.2)

    # BUSES
    # latch and reset_b run on past their last vias to match the lengths of
    # latch_b and set_b beside them
    bus(cell, "latch", nor_p.track(0), band[3])
    bus(cell, "latch_b", nor_p.track(4), band[3])
    bus(cell, "set", nor_p.track(0), band[4])
    bus(cell, "reset", nor_p.track(1), band[5])
    bus(cell, "q_b", nor_p.track(1), buffer_n.pad_y)
    bus(cell, "shield", above[0], buffer_n.pad_y)
    bus(cell, "set_b", p_band[1], set_b_y)
    bus(cell, "reset_b", p_band[1], set_b_y)
    bus(cell, "mid_set", above[0], input_high.track(1))
    bus(cell, "mid_reset", above[0], input_high.track(1))
    bus(cell, "SAE", reset.pad_y, tail.pad_y)
    for net in ("RBLB", "RBL"):
        rect(cell, "Metal3", BUS[net] - 0.1, input_low.pad_y - 0.15, BUS[net] + 0.1, top)

    # LABELS
    label(cell, "Metal1", "VDD", 0.0, -0.12, 0.2, 0.12)
    label(cell, "Metal1", "VSS", 0.0, top - 0.12, 0.2, top + 0.12)
    label(cell, "Metal2", "SAE", 0.0, tail.pad_y - 0.1, 0.2, tail.pad_y + 0.1)
    label(cell, "Metal3", "RBLB", BUS["RBLB"] - 0.1, top - 0.2, BUS["RBLB"] + 0.1, top)
    label(cell, "Metal3", "RBL", BUS["RBL"] - 0.1, top - 0.2, BUS["RBL"] + 0.1, top)
    label(cell, "Metal4", "Q", Q_X - 0.1, 0.0, Q_X + 0.1, 0.2)
    x = nor_p.diffusions[0]
    label(cell, "Metal1", "latch", x - 0.08, 1.0, x + 0.08, 1.2)
    x = nor_p.diffusions[4]
    label(cell, "Metal1", "latch_b", x - 0.08, 1.0, x + 0.08, 1.2)
    return cell


# ARRAY
# Odd columns are mirrored about x and odd rows about y, so neighbours share
# rails, ties and the read stacks' source contacts. VSS rails are joined by a
# strap on the left and VDD rails by one on the right.
def array(cell):
    top = layout.create_cell("jacora_array")
    for row in range(ROWS):
        for column in range(COLUMNS):
            flip_x, flip_y = column % 2 == 1, row % 2 == 1
            x = column * WIDTH + (WIDTH if flip_x else 0.0)
            y = row * HEIGHT + (HEIGHT if flip_y else 0.0)
            rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                        (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    right = COLUMNS * WIDTH
    rails = [row * HEIGHT for row in range(ROWS + 1)]
    vss = [y for index, y in enumerate(rails) if index % 2 == 0]
    vdd = [y for index, y in enumerate(rails) if index % 2 == 1]
    for y in vss:
        box(top, "Metal1", -0.8, y - 0.12, 0.0, y + 0.12)
    box(top, "Metal1", -0.8, -0.12, -0.5, vss[-1] + 0.12)
    for y in vdd:
        box(top, "Metal1", right, y - 0.12, right + 0.8, y + 0.12)
    box(top, "Metal1", right + 0.5, vdd[0] - 0.12, right + 0.8, vdd[-1] + 0.12)
    label(top, "Metal1", "VSS", -0.8, -0.12, -0.5, 0.12)
    label(top, "Metal1", "VDD", right + 0.5, vdd[0] - 0.12, right + 0.8, vdd[0] + 0.12)

    tracks = {"WWL": 0.405, "RWL": 1.725, "CDB": 2.955, "CD": 3.71}
    for row in range(ROWS):
        for name, offset in tracks.items():
            y = row * HEIGHT + (HEIGHT - offset if row % 2 else offset)
            label(top, "Metal2", f"{name}{row}", 0.0, y - 0.1, 0.2, y + 0.1)
    lines = {"RBLB": 0.85, "WBL": 1.75, "WBLB": WIDTH - 1.75, "RBL": WIDTH - 0.85}
    for column in range(COLUMNS):
        for name, offset in lines.items():
            x = column * WIDTH + (WIDTH - offset if column % 2 else offset)
            label(top, "Metal3", f"{name}{column}", x - 0.1, 0.0, x + 0.1, 0.2)
    return top


# PERIPHERY DEVICES
# The row driver and the replica chain are drawn as rows of vertical gates at
# the array's row height: NMOS above the VSS rail, PMOS below the VDD rail
# and every gate contacted in the gap between them. A contact column sits
# 0.35 um from its gate's edge, which leaves room for a via on the gate's
# Metal1 and one on the column beside it at the same height.
N_BOTTOM = 0.5
P_TOP = 3.9
WELL_BOTTOM = 2.55
PAD_Y = 2.15
GATE_SPACE = 0.35
STRAPS = {"VSS": 0.4, "VDD": 1.0}     # x of the row driver's Metal3 supply straps

# Metal2 tracks of the row driver. cd_n shares the CDB track left of the
# CDB driver, and cd_p the wwl_n track right of the WWL driver.
TRACKS = {"WWL": 0.405, "SELA": 0.815, "SELB": 1.315, "RWL": 1.725,
          "wwl_n": 2.135, "rwl_n": 2.545, "CDB": 2.955, "CD": 3.71,
          "cd_n": 2.955, "cd_p": 2.135}


# The Metal1 endcap runs along the column and the Metal2 endcap along the
# track, except next to the VSS rail, where the Metal1 endcap turns sideways.
def via_pad(cell, x, y):
    if y < 0.5:
        box(cell, "Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via(cell, "Via1", x, y)
    box(cell, "Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def contact_rows(bottom, width):
    count = max(1, int((width - 0.30) / 0.34 + 1e-9) + 1)
    first = bottom + width / 2 - 0.17 * (count - 1)
    return [first + 0.34 * index for index in range(count)]


def gate_group(cell, x, gates, contacts):
    """Draw one diffusion group. gates: (lp, wp, ln, wn, via_y) for each gate,
    with a zero width for a missing device and via_y the track of the gate's
    net or None. contacts: (p, n) for each contact column, each None, "rail",
    "join" or the y of a via on that column; a column with two equal entries
    joins the PMOS and NMOS drains. Returns the x of every contact column and gate."""
    columns, centres = [x], []
    for lp, wp, ln, wn, via_y in gates:
        length = max(lp if wp else 0, ln if wn else 0)
        centres.append(columns[-1] + GATE_SPACE + length / 2)
        columns.append(centres[-1] + length / 2 + GATE_SPACE)

    # DIFFUSION AND GATES
    for index, (lp, wp, ln, wn, via_y) in enumerate(gates):
        left, right, centre = columns[index] - 0.15, columns[index + 1] + 0.15, centres[index]
        pad = max(0.3, lp if wp else 0, ln if wn else 0)
        box(cell, "GatPoly", centre - pad / 2, PAD_Y - 0.15, centre + pad / 2, PAD_Y + 0.15)
        contact(cell, centre, PAD_Y)
        if wp:
            box(cell, "Activ", left, P_TOP - wp, right, P_TOP)
            box(cell, "GatPoly", centre - lp / 2, PAD_Y, centre + lp / 2, P_TOP + 0.18)
        if wn:
            box(cell, "Activ", left, N_BOTTOM, right, N_BOTTOM + wn)
            box(cell, "GatPoly", centre - ln / 2, N_BOTTOM - 0.18, centre + ln / 2, PAD_Y)
        low, high = PAD_Y - 0.225, PAD_Y + 0.225
        if via_y is not None:
            low, high = min(low, via_y - 0.145), max(high, via_y + 0.145)
            via_pad(cell, centre, via_y)
        box(cell, "Metal1", centre - 0.105, low, centre + 0.105, high)

    # CONTACT COLUMNS
    for index, (p_role, n_role) in enumerate(contacts):
        column = columns[index]
        near = [gates[i] for i in (index - 1, index) if 0 <= i < len(gates)]
        spans = []
        for role, widths, rail in ((p_role, [g[1] for g in near if g[1]], HEIGHT),
                                   (n_role, [g[3] for g in near if g[3]], 0.0)):
            if role is None or not widths:
                continue
            width = min(widths)
            bottom = P_TOP - width if rail else N_BOTTOM
            rows = contact_rows(bottom, width)
            for y in rows:
                contact(cell, column, y)
            low, high = rows[0] - 0.13, rows[-1] + 0.13
            if role == "rail":
                low, high = min(low, rail - 0.12), max(high, rail + 0.12)
            elif role != "join":
                low, high = min(low, role - 0.105), max(high, role + 0.105)
            spans.append((low, high, role))
        if len(spans) == 2 and spans[0][2] == spans[1][2] != "rail":
            spans = [(min(spans[0][0], spans[1][0]), max(spans[0][1], spans[1][1]), spans[0][2])]
        for low, high, role in spans:
            box(cell, "Metal1", column - 0.08, low, column + 0.08, high)
        for role in {span[2] for span in spans if span[2] not in ("rail", "join")}:
            via_pad(cell, column, role)
    return columns, centres


def run_metal2(cell, y, x0, x1):
    box(cell, "Metal2", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)


def supply(cell, width, vdd_end):
    """Rails, substrate and well ties, N-well and pSD of a row of gates."""
    box(cell, "Metal1", 0.0, -0.12, width, 0.12)
    box(cell, "Metal1", 0.0, HEIGHT - 0.12, vdd_end, HEIGHT + 0.12)
    box(cell, "Activ", 0.3, -0.15, width - 0.3, 0.15)
    box(cell, "pSD", 0.02, -0.18, width - 0.1, 0.18)
    box(cell, "Activ", 0.3, HEIGHT - 0.15, vdd_end - 0.3, HEIGHT + 0.15)
    box(cell, "NWell", 0.0, WELL_BOTTOM, width, HEIGHT + 0.39)
    x = 0.45
    while x < width - 0.5:
        contact(cell, x, 0.0)
        if x < vdd_end - 0.55:
            contact(cell, x, HEIGHT)
        x += 0.5


# ROW DRIVER
# Three NAND3 selects on the left, then the WWL, RWL, CD, CD inverter and
# CDB drivers. Each output leaves on its row line's Metal2 track, so no
# other net may use that track to the right of its driver. SELA and SELB
# enter at the left edge on Metal2, and WREN, RDEN and CDEN come down on
# Metal3 straight onto their gates.
def row_driver():
    cell = layout.create_cell("jacora_row_driver")
    select = 0.13, 0.3, 0.13, 0.6
    x = 1.5
    enables, outputs, selects = {}, {}, {}
    for enable, output in (("WREN", "wwl_n"), ("RDEN", "rwl_n"), ("CDEN", "cd_n")):
        out_y = TRACKS[output]
        gates = [select + (TRACKS["SELB"],), select + (TRACKS["SELA"],), select + (TRACKS["RWL"],)]
        contacts = [("rail", "rail"), (out_y, None), ("rail", None), (out_y, out_y)]
        columns, centres = gate_group(cell, x, gates, contacts)
        enables[enable] = centres[2]
        selects.update(SELB=centres[0], SELA=centres[1])
        outputs[output] = (columns[1], out_y)
        x = columns[-1] + 0.6

    # DRIVERS
    ends = {}
    columns, centres = gate_group(cell, x, [(0.2, 1.0, 0.13, 0.5, TRACKS["wwl_n"])] * 2,
                                  [(TRACKS["WWL"],) * 2, ("rail", "rail"), (TRACKS["WWL"],) * 2])
    run_metal2(cell, TRACKS["wwl_n"], outputs["wwl_n"][0], centres[-1])
    ends["WWL"] = columns[0]
    x = columns[-1] + 0.6

    columns, centres = gate_group(cell, x, [(0.13, 1.0, 0.13, 0.5, TRACKS["rwl_n"])] * 2,
                                  [(TRACKS["RWL"],) * 2, ("rail", "rail"), (TRACKS["RWL"],) * 2])
    run_metal2(cell, TRACKS["rwl_n"], outputs["rwl_n"][0], centres[-1])
    ends["RWL"] = columns[0]
    x = columns[-1] + 0.6

    # MCDN stays one finger of 0.3 by 0.6 um, since two narrow fingers would
    # not simulate as the schematic's device. The second PMOS finger has no
    # NMOS below it.
    columns, centres = gate_group(cell, x, [(0.2, 1.0, 0.6, 0.3, TRACKS["cd_n"]),
                                            (0.2, 1.0, 0.6, 0.0, TRACKS["cd_n"])],
                                  [(TRACKS["CD"],) * 2, ("rail", "rail"), (TRACKS["CD"], None)])
    ends["CD"] = columns[0]
    x = columns[-1] + 0.6

    columns, centres = gate_group(cell, x, [(0.2, 0.6, 0.13, 0.4, TRACKS["cd_n"])],
                                  [("rail", "rail"), (TRACKS["cd_p"],) * 2])
    run_metal2(cell, TRACKS["cd_n"], outputs["cd_n"][0], centres[0])
    cd_p = columns[1]
    x = columns[-1] + 0.6

    columns, centres = gate_group(cell, x, [(0.3, 0.3, 0.13, 1.0, TRACKS["cd_p"])],
                                  [("rail", "rail"), (TRACKS["CDB"],) * 2])
    run_metal2(cell, TRACKS["cd_p"], cd_p, centres[0])
    ends["CDB"] = columns[1]
    width = round(columns[-1] + 0.6, 2)

    # OUTPUTS, INPUTS AND STRAPS
    for name, start in ends.items():
        y = TRACKS[name]
        box(cell, "Metal2", start - 0.145, y - 0.1, width, y + 0.1)
        label(cell, "Metal2", name, width - 0.2, y - 0.1, width, y + 0.1)
    for name in ("SELA", "SELB"):
        y = TRACKS[name]
        box(cell, "Metal2", 0.0, y - 0.1, selects[name] + 0.145, y + 0.1)
        label(cell, "Metal2", name, 0.0, y - 0.1, 0.2, y + 0.1)
    for name, x in enables.items():
        y = TRACKS["RWL"]
        box(cell, "Metal2", x - 0.36, y - 0.1, x + 0.36, y + 0.1)
        via(cell, "Via2", x, y)
        box(cell, "Metal3", x - 0.1, 0.0, x + 0.1, HEIGHT)
        label(cell, "Metal3", name, x - 0.1, 0.0, x + 0.1, 0.2)

    # Each strap runs past its rail's via stack to give Metal3 its endcap.
    for name, y, low, high in (("VSS", 0.0, -0.145, HEIGHT), ("VDD", HEIGHT, 0.0, HEIGHT + 0.145)):
        x = STRAPS[name]
        via(cell, "Via1", x, y)
        box(cell, "Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        via(cell, "Via2", x, y)
        box(cell, "Metal3", x - 0.1, low, x + 0.1, high)
        label(cell, "Metal1", name, 0.0, y - 0.12, 0.2, y + 0.12)
    supply(cell, width, width - 0.3)
    box(cell, "pSD", 0.02, P_TOP - 1.0 - 0.3, width - 0.1, P_TOP + 0.3)
    return cell


# REPLICA CHAIN
# Six inverters in a row, each output carried to the next gate on Metal1
# across the gap, where no source strap reaches.
def replica_chain():
    cell = layout.create_cell("jacora_replica_chain")
    x = 0.5
    outputs = []
    for stage in range(6):
        length = 1.0 if stage >= 4 else 0.2
        columns, centres = gate_group(cell, x, [(length, 0.3, length, 0.3, None)],
                                      [("rail", "rail"), ("join", "join")])
        if outputs:
            box(cell, "Metal1", outputs[-1][0] - 0.08, PAD_Y - 0.105, centres[0], PAD_Y + 0.105)
        else:
            label(cell, "Metal1", "START", centres[0] - 0.08, PAD_Y - 0.08, centres[0] + 0.08, PAD_Y + 0.08)
        outputs.append((columns[1], centres[0]))
        x = columns[-1] + 0.6
    width = round(x, 2)
    for name, stage in (("SAE", 3), ("CD_END", 5)):
        column = outputs[stage][0]
        label(cell, "Metal1", name, column - 0.08, 2.9, column + 0.08, 3.1)
    supply(cell, width, width)
    box(cell, "pSD", 0.02, P_TOP - 0.3 - 0.3, width - 0.1, P_TOP + 0.3)
    label(cell, "Metal1", "VSS", 0.0, -0.12, 0.2, 0.12)
    label(cell, "Metal1", "VDD", 0.0, HEIGHT - 0.12, 0.2, HEIGHT + 0.12)
    return cell


# PRECHARGE
# Drawn as column 0 from y = 0 (its VDD rail) up to the array's edge at
# PRECHARGE_HEIGHT. Its top carries no rail of its own, because the array's VSS
# rail and the bottom row's ties and read stacks already reach 0.18 um below
# the array. The N-well stops 0.6 um short of that edge for the same reason.
PRECHARGE_HEIGHT = 2.2
LINES = {"RBLB": 0.85, "WBL": 1.75, "WBLB": WIDTH - 1.75, "RBL": WIDTH - 0.85}


def mirrored_box(cell, name, x0, y0, x1, y1):
    box(cell, name, x0, y0, x1, y1)
    box(cell, name, WIDTH - x1, y0, WIDTH - x0, y1)


def mirrored_contact(cell, x, y):
    mirrored_box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def mirrored_via(cell, name, x, y):
    mirrored_box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def precharge():
    cell = layout.create_cell("jacora_precharge")
    top = PRECHARGE_HEIGHT

    # chargers, gates across the column
    for x0, x1 in ((0.35, 1.35), (WIDTH - 1.35, WIDTH - 0.35)):
        box(cell, "Activ", x0, 0.45, x1, 1.26)
        for x in (x0 + 0.15, x0 + 0.5, x0 + 0.85):
            contact(cell, x, 0.60)
            contact(cell, x, 1.11)
        box(cell, "Metal1", x0 + 0.02, -0.12, x1 - 0.02, 0.73)
        box(cell, "Metal1", x0 + 0.02, 0.98, x1 - 0.02, 1.24)
    mirrored_box(cell, "pSD", 0.0, 0.27, 1.65, 1.44)
    mirrored_box(cell, "GatPoly", 0.17, 0.79, 2.215, 0.92)

    # equaliser, its gate along the column so that RBL and RBLB meet it alike
    box(cell, "Activ", CENTRE - 0.405, 0.60, CENTRE + 0.405, 1.10)
    box(cell, "pSD", CENTRE - 0.585, 0.30, CENTRE + 0.585, 1.40)
    box(cell, "GatPoly", CENTRE - 0.065, 0.42, CENTRE + 0.065, 1.75)
    mirrored_contact(cell, CENTRE - 0.255, 0.85)
    mirrored_box(cell, "Metal1", CENTRE - 0.36, 0.625, CENTRE - 0.15, 1.075)
    mirrored_via(cell, "Via1", CENTRE - 0.255, 0.85)

    # gate contacts on PRE_B
    for x in (2.15, CENTRE, WIDTH - 2.15):
        box(cell, "GatPoly", x - 0.065, 0.79, x + 0.065, 1.75)
        box(cell, "GatPoly", x - 0.15, 1.45, x + 0.15, 1.75)
        contact(cell, x, 1.60)
        box(cell, "Metal1", x - 0.15, 1.45, x + 0.15, 1.75)
        via(cell, "Via1", x, 1.60)
    box(cell, "Metal2", 0.0, 1.50, WIDTH, 1.70)                         # PRE_B

    # well and its ties beside the equaliser
    box(cell, "NWell", 0.0, 0.0, WIDTH, 1.60)
    for x in (2.15, WIDTH - 2.15):
        box(cell, "Activ", x - 0.25, 0.28, x + 0.25, 0.58)
        contact(cell, x, 0.43)
        box(cell, "Metal1", x - 0.1, -0.12, x + 0.1, 0.56)
    box(cell, "Metal1", 0.0, -0.12, WIDTH, 0.12)                        # VDD

    # bitlines through the column, the read lines tapped for the chargers and the equaliser
    for name, x in LINES.items():
        box(cell, "Metal3", x - 0.1, 0.0, x + 0.1, top)
    x = LINES["RBLB"]
    mirrored_via(cell, "Via1", x, 1.11)
    mirrored_via(cell, "Via2", x, 1.11)
    mirrored_box(cell, "Metal2", x - 0.15, 0.75, x + 0.15, 1.26)
    mirrored_box(cell, "Metal2", x - 0.15, 0.75, CENTRE - 0.11, 0.95)

    # LABELS
    label(cell, "Metal1", "VDD", 0.0, -0.12, 0.2, 0.12)
    label(cell, "Metal2", "PRE_B", 0.0, 1.50, 0.2, 1.70)
    for name in ("RBLB", "RBL"):
        x = LINES[name]
        label(cell, "Metal3", name, x - 0.1, top - 0.2, x + 0.1, top)
    return cell

# WRITE DRIVER
# Drawn as column 0 from its VSS rail at y = 0 up to its VDD rail at
# DRIVER_HEIGHT, which it shares with the precharge. The WBL half is drawn once
# and mirrored for WBLB. Each half is one row of gates shared by a PMOS row
# and an NMOS row: the NOR's two inputs, the two driver fingers and the input
# inverter. Contacts sit on a 0.51 um pitch from the outer edge, so the WBL
# drain lands at 1.925 and reaches its bitline through a Metal2 jog.
DRIVER_HEIGHT = 6.5
PITCH = 0.51
DRIVER_CONTACTS = [0.395 + PITCH * index for index in range(6)]
PMOS_TOP = 5.45
NMOS_BOTTOM = 0.7
DRIVER_TRACKS = {"pull": 2.05, "enable_b": 2.55, "data_b": 3.05, "D": 3.55, "WDEN": 4.05}


def contacts(cell, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.14 + 0.18) / 0.34 + 1e-6))
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    for index in range(count):
        mirrored_contact(cell, x, first + index * 0.34)



def gate_contact(cell, x, y):
    box(cell, "GatPoly", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    contact(cell, x, y)
    box(cell, "Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    via(cell, "Via1", x, y)


def write_driver():
    cell = layout.create_cell("jacora_write_driver")
    top = DRIVER_HEIGHT
    c = DRIVER_CONTACTS
    gates = [x + 0.255 for x in c[:-1]]

    # DEVICES
    # Where two widths meet, the wider diffusion stops 0.07 um short of the
    # narrower gate, so that the narrower device keeps its own width.
    for x0, x1, y0, y1 in ((c[0] - 0.15, c[2] + 0.12, PMOS_TOP - 1.2, PMOS_TOP),      # MPA2, MPA1
                           (c[2] - 0.15, c[4] + 0.12, PMOS_TOP - 1.0, PMOS_TOP),      # MPW
                           (c[4] - 0.15, c[5] + 0.15, PMOS_TOP - 0.6, PMOS_TOP),      # MPD
                           (c[0] - 0.15, c[2] + 0.15, NMOS_BOTTOM, NMOS_BOTTOM + 0.4),  # MNA2, MNA1
                           (c[2] - 0.12, c[4] + 0.12, NMOS_BOTTOM, NMOS_BOTTOM + 1.0),  # MNW
                           (c[4] - 0.15, c[5] + 0.15, NMOS_BOTTOM, NMOS_BOTTOM + 0.3)): # MND
        mirrored_box(cell, "Activ", x0, y0, x1, y1)
    for x in gates:
        mirrored_box(cell, "GatPoly", x - 0.065, NMOS_BOTTOM - 0.18, x + 0.065, PMOS_TOP + 0.18)

    # PMOS contacts: pull_bl, stack (none), VDD, WBL, VDD, data_b
    for x, width in ((c[0], 1.2), (c[2], 1.0), (c[3], 1.0), (c[4], 0.6), (c[5], 0.6)):
        contacts(cell, x, PMOS_TOP - width, PMOS_TOP)
    # NMOS contacts: VSS, pull_bl, VSS, WBL, VSS, data_b
    for x, width in ((c[0], 0.4), (c[1], 0.4), (c[2], 0.4), (c[3], 1.0), (c[4], 0.3), (c[5], 0.3)):
        contacts(cell, x, NMOS_BOTTOM, NMOS_BOTTOM + width)

    # supplies
    mirrored_box(cell, "Metal1", c[2] - 0.08, PMOS_TOP - 0.98, c[2] + 0.08, top)
    mirrored_box(cell, "Metal1", c[4] - 0.08, PMOS_TOP - 0.58, c[4] + 0.08, top)
    for x in (c[0], c[2]):
        mirrored_box(cell, "Metal1", x - 0.08, 0.0, x + 0.08, NMOS_BOTTOM + 0.33)
    mirrored_box(cell, "Metal1", c[4] - 0.08, 0.0, c[4] + 0.08, NMOS_BOTTOM + 0.28)

    # pull_bl down to its track and data_b down to the NMOS row, on Metal3
    pull = DRIVER_TRACKS["pull"]
    mirrored_box(cell, "Metal1", c[0] - 0.105, PMOS_TOP - 1.07, c[0] + 0.105, PMOS_TOP - 0.13)
    mirrored_box(cell, "Metal1", c[5] - 0.105, 4.90, c[5] + 0.105, 5.40)
    mirrored_box(cell, "Metal1", c[5] - 0.105, 0.62, c[5] + 0.105, 1.08)
    for x, y in ((c[0], 4.85), (c[5], 5.15), (c[5], 0.85)):
        mirrored_via(cell, "Via1", x, y)
        mirrored_via(cell, "Via2", x, y)
        mirrored_box(cell, "Metal2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
    mirrored_box(cell, "Metal3", c[0] - 0.1, pull - 0.15, c[0] + 0.1, 5.0)
    mirrored_box(cell, "Metal3", c[5] - 0.1, 0.7, c[5] + 0.1, 5.3)

    # driver drains to WBL through a Metal2 jog
    for y0, y1, y in ((PMOS_TOP - 0.97, PMOS_TOP - 0.03, 4.95), (NMOS_BOTTOM + 0.03, NMOS_BOTTOM + 0.97, 1.2)):
        mirrored_box(cell, "Metal1", c[3] - 0.105, y0, c[3] + 0.105, y1)
        mirrored_via(cell, "Via1", c[3], y)
        mirrored_box(cell, "Metal2", LINES["WBL"] - 0.15, y - 0.2, c[3] + 0.15, y + 0.2)
        mirrored_via(cell, "Via2", LINES["WBL"], y)

    # NMOS pull_bl up to its track, and the driver gates joined on it
    mirrored_box(cell, "Metal1", c[1] - 0.105, NMOS_BOTTOM + 0.07, c[1] + 0.105, pull + 0.15)
    mirrored_via(cell, "Via1", c[1], pull)
    mirrored_box(cell, "GatPoly", gates[2] - 0.065, pull - 0.15, gates[3] + 0.065, pull + 0.15)
    mirrored_contact(cell, c[3], pull)
    mirrored_box(cell, "Metal1", c[3] - 0.15, pull - 0.16, c[3] + 0.15, pull + 0.16)
    mirrored_via(cell, "Via1", c[3], pull)
    mirrored_via(cell, "Via2", c[0], pull)
    mirrored_box(cell, "Metal2", c[0] - 0.15, pull - 0.1, c[3] + 0.15, pull + 0.1)

    # GATE INPUTS
    # D and WDEN reach the inverters, D and data_b the NOR inputs, enable_b both NORs.
    gate_contact(cell, gates[0], DRIVER_TRACKS["D"])
    gate_contact(cell, gates[4], DRIVER_TRACKS["D"])
    gate_contact(cell, gates[1], DRIVER_TRACKS["enable_b"])
    gate_contact(cell, WIDTH - gates[1], DRIVER_TRACKS["enable_b"])
    gate_contact(cell, WIDTH - gates[0], DRIVER_TRACKS["data_b"])
    gate_contact(cell, WIDTH - gates[4], DRIVER_TRACKS["WDEN"])
    box(cell, "Metal2", gates[0] - 0.15, DRIVER_TRACKS["D"] - 0.1, gates[4] + 0.15, DRIVER_TRACKS["D"] + 0.1)
    box(cell, "Metal2", gates[1] - 0.15, DRIVER_TRACKS["enable_b"] - 0.1, WIDTH - gates[1] + 0.15, DRIVER_TRACKS["enable_b"] + 0.1)
    box(cell, "Metal2", c[5] - 0.15, DRIVER_TRACKS["data_b"] - 0.1, WIDTH - gates[0] + 0.15, DRIVER_TRACKS["data_b"] + 0.1)
    box(cell, "Metal2", 0.0, DRIVER_TRACKS["WDEN"] - 0.1, WIDTH, DRIVER_TRACKS["WDEN"] + 0.1)
    via(cell, "Via2", c[5], DRIVER_TRACKS["data_b"])
    via(cell, "Via2", WIDTH - c[5], DRIVER_TRACKS["enable_b"])

    # D comes up on Metal4 from the bottom edge
    x = 2.5
    via(cell, "Via2", x, DRIVER_TRACKS["D"])
    box(cell, "Metal3", x - 0.1, DRIVER_TRACKS["D"] - 0.36, x + 0.1, DRIVER_TRACKS["D"] + 0.36)
    via(cell, "Via3", x, DRIVER_TRACKS["D"])
    box(cell, "Metal4", x - 0.1, 0.0, x + 0.1, DRIVER_TRACKS["D"] + 0.15)

    # WELLS, TIES AND RAILS
    box(cell, "pSD", 0.0, PMOS_TOP - 1.5, WIDTH, PMOS_TOP + 0.3)
    box(cell, "NWell", -0.07, 3.6, WIDTH + 0.07, top)           # merges with the mirrored neighbours
    box(cell, "Activ", 0.2, 5.93, WIDTH - 0.2, 6.23)
    box(cell, "Metal1", 0.0, 5.93, WIDTH, top + 0.12)
    box(cell, "Activ", 0.2, 0.05, WIDTH - 0.2, 0.35)
    box(cell, "pSD", 0.0, 0.02, WIDTH, 0.38)
    box(cell, "Metal1", 0.0, -0.12, WIDTH, 0.33)
    for index in range(12):
        x = 0.45 + index * 0.5
        contact(cell, x, 6.08)
        contact(cell, x, 0.2)

    # bitlines, WBL and WBLB ending on their drains
    for name, x in LINES.items():
        bottom = 1.0 if name in ("WBL", "WBLB") else 0.0
        box(cell, "Metal3", x - 0.1, bottom, x + 0.1, top)

    # LABELS
    label(cell, "Metal1", "VDD", 0.0, top - 0.12, 0.2, top + 0.12)
    label(cell, "Metal1", "VSS", 0.0, -0.12, 0.2, 0.12)
    label(cell, "Metal2", "WDEN", 0.0, DRIVER_TRACKS["WDEN"] - 0.1, 0.2, DRIVER_TRACKS["WDEN"] + 0.1)
    label(cell, "Metal4", "D", 2.4, 0.0, 2.6, 0.2)
    for name in ("WBL", "WBLB"):
        x = LINES[name]
        label(cell, "Metal3", name, x - 0.1, top - 0.2, x + 0.1, top)
    return cell

# CORE
# The array at the origin, a row driver left of every row with its right
# edge on the array's VSS strap, and under every column the precharge, the
# write driver and the sense amplifier, each mirrored as the array's rows and
# columns are. The slices' rails run out on Metal1 to the row drivers' Metal3
# straps on the left, and the array's VDD strap runs down past them on the
# right, so that every rail of the core joins one VDD and one VSS.
ARRAY_EDGE = -0.8
RIGHT_STRAP = (COLUMNS * WIDTH + 0.5, COLUMNS * WIDTH + 0.8)


def pins(cell):
    """Pin boxes of a drawn cell by name, as (metal, box), from its labels."""
    found = {}
    for metal, number in PIN_LAYERS.items():
        boxes = [shape.dbox for shape in cell.shapes(layout.layer(number, 2)).each()]
        for shape in cell.shapes(layout.layer(number, 25)).each():
            if shape.is_text():
                centre = db.DPoint(shape.dtext.x, shape.dtext.y)
                found.setdefault(shape.dtext.string, []).extend(
                    (metal, pin) for pin in boxes if pin.contains(centre))
    return found


def copy_pin(cell, trans, pin, name):
    metal, pin_box = pin
    moved = trans * pin_box
    label(cell, metal, name, moved.left, moved.bottom, moved.right, moved.top)


def row_trans(row, x):
    if row % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(x, (row + 1) * HEIGHT))
    return db.DTrans(db.DVector(x, row * HEIGHT))


def column_trans(column, y):
    if column % 2:
        return db.DTrans(db.DTrans.M90, db.DVector((column + 1) * WIDTH, y))
    return db.DTrans(db.DVector(column * WIDTH, y))


def core(array_cell, driver, slices):
    """slices: (leaf, height) of the column leaves from the array down."""
    top = layout.create_cell("jacora_core")
    top.insert(db.DCellInstArray(array_cell.cell_index(), db.DTrans()))
    driver_pins = pins(driver)
    driver_x = ARRAY_EDGE - driver_pins["WWL"][0][1].right

    # ROW DRIVERS
    for row in range(ROWS):
        trans = row_trans(row, driver_x)
        top.insert(db.DCellInstArray(driver.cell_index(), trans))
        for name in ("WWL", "RWL", "CDB", "CD"):
            line = trans * driver_pins[name][0][1]
            box(top, "Metal2", line.right, line.bottom, 0.0, line.top)
        for name in ("SELA", "SELB"):
            copy_pin(top, trans, driver_pins[name][0], f"{name}{row}")
    for name in ("WREN", "RDEN", "CDEN"):
        copy_pin(top, row_trans(0, driver_x), driver_pins[name][0], name)

    # COLUMN SLICES
    rails = set()
    y = 0.0
    for leaf, height in slices:
        y -= height
        leaf_pins = pins(leaf)
        for column in range(COLUMNS):
            trans = column_trans(column, y)
            top.insert(db.DCellInstArray(leaf.cell_index(), trans))
            for name in ("D", "Q"):
                if name in leaf_pins:
                    copy_pin(top, trans, leaf_pins[name][0], f"{name}{column}")
        for name in ("PRE_B", "WDEN", "SAE"):
            if name in leaf_pins:
                copy_pin(top, column_trans(0, y), leaf_pins[name][0], name)
        for name in ("VDD", "VSS"):
            rails.update((name, round(y + pin.center().y, 3)) for _, pin in leaf_pins.get(name, []))
    bottom = min(rail for _, rail in rails) - 0.12

    # SUPPLY STRAPS
    # The row drivers' straps run on down beside the slices, and each slice
    # rail reaches its strap on Metal1 through a via stack.
    for name, x in STRAPS.items():
        x += driver_x
        box(top, "Metal3", x - 0.1, bottom - 0.145, x + 0.1, 0.0)
        for rail_name, rail in rails:
            if rail_name == name and rail < -0.5:
                box(top, "Metal1", x - 0.19, rail - 0.12, 0.0, rail + 0.12)
                via(top, "Via1", x, rail)
                box(top, "Metal2", x - 0.19, rail - 0.19, x + 0.19, rail + 0.19)
                via(top, "Via2", x, rail)
        label(top, "Metal3", name, x - 0.1, bottom - 0.145, x + 0.1, bottom + 0.055)
    box(top, "Metal1", RIGHT_STRAP[0], bottom, RIGHT_STRAP[1], HEIGHT)
    for rail_name, rail in rails:
        if rail_name == "VDD":
            box(top, "Metal1", COLUMNS * WIDTH, rail - 0.12, RIGHT_STRAP[0], rail + 0.12)
    return top


# OUTPUT
# Each drawn cell goes to a GDS of its own, holding it and its subcells.
folder = globals().get("output", "build/gds")
os.makedirs(folder, exist_ok=True)


def save(cell):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(folder, f"{cell.name}.gds"), options)


bitcell_cell = bitcell()
array_cell = array(bitcell_cell)
row_driver_cell = row_driver()
precharge_cell = precharge()
write_driver_cell = write_driver()
sense_amp_cell = sense_amp()
sense_height = pins(sense_amp_cell)["VSS"][0][1].center().y
for drawn in (bitcell_cell, array_cell, row_driver_cell, replica_chain(), precharge_cell, write_driver_cell,
              sense_amp_cell):
    save(drawn)
save(core(array_cell, row_driver_cell, [(precharge_cell, PRECHARGE_HEIGHT), (write_driver_cell, DRIVER_HEIGHT),
                                        (sense_amp_cell, sense_height)]))
