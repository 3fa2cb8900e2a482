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
TAIL_FINGER = 0.6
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
VSS_STRAP = (0.0, 0.27)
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
    if strap is not None:
        # the via sits 0.15 in from the slice edge, so the track ends on the edge
        centre = 0.15 if strap[0] == 0.0 else WIDTH - 0.15
        via_at(cell, "Via1", centre, y)
        xs.append(centre)
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    if x1 - x0 < 0.75:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.375, middle + 0.375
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
    metal1_to(cell, out_p.gates[0], out_p.pad_y, band[0], band[0])
    track(cell, band[0], [nor_p.gates[3], out_p.gates[0]], bus=BUS["latch"], reach=inv_p.gates[1])
    metal1_to(cell, inv_p.gates[0], inv_p.pad_y, band[1], band[1])
    track(cell, band[1], [inv_p.gates[0]], bus=BUS["set_b"], reach=inv_p.gates[1])
    metal1_to(cell, inv_p.gates[1], inv_p.pad_y, band[2], band[2])
    track(cell, band[2], [inv_p.gates[1]], bus=BUS["reset_b"], reach=BUS["set_b"])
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
    metal1_to(cell, out_n.gates[0], out_n.pad_y, band[0], band[0])
    track(cell, band[0], [nor_n.gates[2], out_n.gates[0]], bus=BUS["latch"], reach=inv_n.gates[1])
    metal1_to(cell, inv_n.gates[0], inv_n.pad_y, band[1], band[1])
    track(cell, band[1], [inv_n.gates[0]], bus=BUS["set_b"], reach=inv_n.gates[1])
    metal1_to(cell, inv_n.gates[1], inv_n.pad_y, band[2], band[2])
    track(cell, band[2], [inv_n.gates[1]], bus=BUS["reset_b"], reach=BUS["set_b"])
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
    rect(cell, "Activ", 2.8, top - 0.15, 3.6, top + 0.15)
    rect(cell, "pSD", 2.7, top - 0.18, 3.7, top + 0.18)
    for x in (2.95, 3.45):
        contact(cell, x, top)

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


# OUTPUT
# Each drawn cell goes to a GDS of its own, holding it and its subcells.
folder = globals().get("output", "build/gds")
os.makedirs(folder, exist_ok=True)


def save(cell):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(folder, f"{cell.name}.gds"), options)


bitcell_cell = bitcell()
save(bitcell_cell)
save(array(bitcell_cell))
save(sense_amp())
