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
# A StrongARM with its NAND latch and Q driver in a band between its PMOS and
# NMOS latch pairs, where set_b and reset_b are made. The cell is drawn
# mirror-symmetric about the centre line, with set_b, mid_set, RBL and latch
# on one side opposite reset_b, mid_reset, RBLB and latch_b on the other.
# From the VDD rail up: the reset devices, the PMOS latch pair, the band, the
# NMOS latch pair, the input pair and the tail under the VSS rail.

# DEVICE SIZES
# Each matched pair has four fingers a device, two in each of two rows.
INPUT_WIDTH = 6.0                # MIN1, MIN2
INPUT_LENGTH = 0.6
LATCH_N_WIDTH = 6.0              # MNL1, MNL2
LATCH_N_LENGTH = 0.51
LATCH_P_WIDTH = 3.0              # MPL1, MPL2
LATCH_P_LENGTH = 0.52
TAIL_WIDTH = 2.4                 # MTAIL, six fingers
TAIL_LENGTH = 0.5
TAIL_FINGERS = 6
RESET_WIDTH = 0.5                # MRS1, MRS2, MRM1, MRM2, MEQ
NAND_P_WIDTH = 0.3               # MPS, MPSF, MPR, MPRF
NAND_N_WIDTH = 1.0               # MNSF, MNS, MNRF, MNR
DRIVER_P_WIDTH = 1.2             # MPO, two fingers
DRIVER_N_WIDTH = 0.6             # MNO, two fingers
LOGIC_LENGTH = 0.13

PITCH_GAP = 0.38                 # gate to gate across a contacted diffusion
TRACK = 0.41
ROW_SPACE = 0.54                 # Activ to Activ across two gate ends

# Left-half buses on Metal3. Each has a mirror image on the right that carries
# the partner net, so set_b runs at 2.825 on the left and at 6.4 - 2.08 on the
# right, and reset_b the other way round. Neighbouring buses of these nets are
# kept apart, because thick Metal3 couples about 0.23 fF/um at minimum space.
PARTNER = {"set_b": "reset_b", "reset_b": "set_b", "mid_set": "mid_reset", "mid_reset": "mid_set",
           "RBL": "RBLB", "RBLB": "RBL"}
MID = {"set_b": "mid_set", "reset_b": "mid_reset", "RBL": "mid_set", "RBLB": "mid_reset"}
SPREAD = 0.12                    # widens the centre diffusions, to part set_b's and reset_b's buses
SET_B_X = round((CENTRE - LOGIC_LENGTH / 2 - 0.19 - SPREAD) * 200) / 200
LEFT_BUS = {"set_b": SET_B_X, "reset_b": 2.08, "mid_set": 1.26, "mid_reset": 1.67}
SAE_BUS = 0.31                   # on the column's edge, merged with its mirror
RBLB_X = 0.85
BRANCH_X = 2.49                  # RBL on the left and RBLB on the right at the input rows
VSS_STRAP = 0.2                  # merged with its mirror, a wide line
STRAP_VIA = 0.205
VDD_STRAP = (WIDTH - 0.27, WIDTH)


def rounded(value):
    return round(value * 200) / 200


def mirror(x):
    return rounded(WIDTH - x)


def rect(cell, name, x0, y0, x1, y1):
    box(cell, name, rounded(min(x0, x1)), rounded(min(y0, y1)), rounded(max(x0, x1)), rounded(max(y0, y1)))


def pair_pitch(length):
    """Pitch of a matched pair's fingers, wide enough for Metal1 columns to pass between the pads."""
    return max(length, 0.4) + PITCH_GAP


def pad_gap(pitch):
    """Activ to gate contact. Pads may sit beside the contact columns where 0.18 um is left between them."""
    return 0.22 if pitch >= pair_pitch(0.0) - 1e-6 else 0.41


def pads_below(pitch):
    """Activ above a row's gate ends to a row whose pads point down at them."""
    return 0.36 + pad_gap(pitch) + 0.15


def bus_x(net, side):
    return LEFT_BUS[net] if side == "left" else mirror(LEFT_BUS[PARTNER[net]])


class Fingers:
    """One Activ island of gate fingers between contacted diffusions, its gate pads on one side or none."""

    def __init__(self, cell, x0, y0, width, length, diffusions, gates, pads="top", pitch=None,
                 tracks=1):
        assert len(diffusions) == len(gates) + 1
        assert width >= 0.3, "a finger narrower than 0.3 um takes no contact"
        pitch = pitch or length + PITCH_GAP
        pitches = pitch if isinstance(pitch, list) else [pitch] * len(gates)
        self.x0, self.y0, self.y1, self.length = x0, y0, y0 + width, length
        self.diffusions = [rounded(x0 + 0.15 + sum(pitches[:k])) for k in range(len(diffusions))]
        self.gates = [rounded((left + right) / 2) for left, right in zip(self.diffusions, self.diffusions[1:])]
        self.x1 = rounded(self.diffusions[-1] + 0.15)
        rect(cell, "Activ", x0, y0, self.x1, self.y1)

        contacts = max(1, int((width - 0.14 + 0.18) / 0.34 + 1e-6))
        span = contacts * 0.16 + (contacts - 1) * 0.18
        for x in self.diffusions:
            for k in range(contacts):
                y = rounded(y0 + (width - span) / 2 + 0.08 + k * 0.34)
                rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            rect(cell, "Metal1", x - 0.105, y0, x + 0.105, self.y1)

        self.pad_y = None
        if pads is not None:
            # pads on top clear the row's own Metal2 tracks
            gap = pad_gap(min(pitches))
            top = max(self.y1 + gap, self.track(tracks - 1) + TRACK)
            self.pad_y = rounded(top if pads == "top" else y0 - gap)
        pad = max(0.3, length)
        for x in self.gates:
            low, high = y0 - 0.18, self.y1 + 0.18
            if pads == "top":
                high = self.pad_y + 0.15
            elif pads == "bottom":
                low = self.pad_y - 0.15
            rect(cell, "GatPoly", x - length / 2, low, x + length / 2, high)
            if pads is not None:
                rect(cell, "GatPoly", x - pad / 2, self.pad_y - 0.15, x + pad / 2, self.pad_y + 0.15)
                rect(cell, "Cont", x - 0.08, self.pad_y - 0.08, x + 0.08, self.pad_y + 0.08)
                rect(cell, "Metal1", x - 0.105, self.pad_y - 0.225, x + 0.105, self.pad_y + 0.225)

    def track(self, index):
        return rounded(self.y0 + 0.195 + index * TRACK)

    def next_row(self):
        """Activ of the next row up, whose gates end below it."""
        if self.pad_y is not None and self.pad_y > self.y1:
            return rounded(self.pad_y + 0.51)
        return rounded(self.y1 + ROW_SPACE)


def via_at(cell, name, x, y):
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def column(cell, x, y0, y1):
    rect(cell, "Metal1", x - 0.105, y0, x + 0.105, y1)


def contact_column(cell, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.14 + 0.18) / 0.34 + 1e-6))
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    for index in range(count):
        y = rounded(first + index * 0.34)
        rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    column(cell, x, y0, y1)


def run(cell, y, via1=(), via2=(), reach=()):
    """Metal2 at y over its vias and out to reach, at least 0.75 um long."""
    for x in via1:
        via_at(cell, "Via1", x, y)
    for x in via2:
        via_at(cell, "Via2", x, y)
    xs = list(via1) + list(via2) + list(reach)
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    if x1 - x0 < 0.75:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.375, middle + 0.375
    rect(cell, "Metal2", x0, y - 0.1, x1, y + 0.1)


def stack(cell, x, y, up=True):
    """Via1 and Via2 on one spot, on a Metal2 landing that runs up or down from it."""
    via_at(cell, "Via1", x, y)
    via_at(cell, "Via2", x, y)
    low, high = (y - 0.145, y + 0.355) if up else (y - 0.355, y + 0.145)
    rect(cell, "Metal2", x - 0.145, low, x + 0.145, high)


def gate_pad(cell, x, y):
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def dummy_tie(cell, row, gate_index, diffusion_index, inner_index=None):
    """Joins an end dummy's pad to its outer diffusion, and to the inner one where no track does."""
    x_gate, y = row.gates[gate_index], row.pad_y
    ends = [row.diffusions[diffusion_index]]
    if inner_index is not None:
        ends.append(row.diffusions[inner_index])
    low, high = (row.y1, y) if y > row.y1 else (y, row.y0)
    for x in ends:
        column(cell, x, low, high)
    xs = ends + [x_gate]
    rect(cell, "Metal1", min(xs) - 0.105, y - 0.225, max(xs) + 0.105, y + 0.225)


def sense_amp():
    cell = layout.create_cell("jacora_sense_amp")
    spans = {}

    def need(net, side, y):
        low, high = spans.get((net, side), (y, y))
        spans[(net, side)] = (min(low, y), max(high, y))

    def tap(y, via1, net, side):
        x = bus_x(net, side)
        run(cell, y, via1, [x])
        need(net, side, y)

    # VDD RAIL AND WELL TIES
    rect(cell, "Metal1", 0.0, -0.12, WIDTH, 0.12)
    for x0 in (0.4, mirror(1.2)):
        rect(cell, "Activ", x0, -0.15, x0 + 0.8, 0.15)
        for x in (x0 + 0.15, x0 + 0.65):
            contact(cell, x, 0.0)

    # RESET DEVICES
    # MRM1, MRS1, MEQ, MRS2 and MRM2 share one row. Their gates meet in a poly
    # bar under the row, contacted beside it onto SAE's line across the column.
    pitches = [LOGIC_LENGTH + PITCH_GAP] * 5
    pitches[2] += 2 * SPREAD
    reset = Fingers(cell, CENTRE - 0.15 - sum(pitches) / 2, 0.75, RESET_WIDTH, LOGIC_LENGTH,
                    ["mid_set", "VDD", "set_b", "reset_b", "VDD", "mid_reset"], ["SAE"] * 5, pads=None, pitch=pitches)
    sae_y = rounded(reset.y0 - 0.3)
    contact_x = rounded(reset.x0 - 0.3)
    rect(cell, "GatPoly", contact_x - 0.15, sae_y - 0.15, mirror(contact_x) + 0.15, sae_y + 0.15)
    for x in (contact_x, mirror(contact_x)):
        gate_pad(cell, x, sae_y)
        rect(cell, "Metal1", x - 0.15, sae_y - 0.15, x + 0.15, sae_y + 0.15)
        via_at(cell, "Via1", x, sae_y)
    rect(cell, "Metal2", 0.0, sae_y - 0.1, WIDTH, sae_y + 0.1)
    for x in (STRAP_VIA, mirror(STRAP_VIA)):
        via_at(cell, "Via2", x, sae_y)
    for index in (1, 4):
        column(cell, reset.diffusions[index], 0.0, reset.y0)
    y = reset.track(0)
    tap(y, [reset.diffusions[0]], "mid_set", "left")
    tap(y, [reset.diffusions[5]], "mid_reset", "right")
    stack(cell, reset.diffusions[2], y)
    stack(cell, reset.diffusions[3], y)
    need("set_b", "left", y)
    need("reset_b", "right", y)

    # PMOS LATCH PAIR
    # MPL1 left in the lower row and right in the upper one. The pads point
    # down, so the sources climb straight through both rows to a VDD strip.
    pitch = pair_pitch(LATCH_P_LENGTH)
    span = 0.3 + 6 * pitch
    y0 = rounded(reset.y1 + pads_below(pitch))
    latch_p = []
    for near, far in (("set_b", "reset_b"), ("reset_b", "set_b")):
        row = Fingers(cell, CENTRE - span / 2, y0, LATCH_P_WIDTH / 4, LATCH_P_LENGTH,
                      ["VDD", "VDD", near, "VDD", far, "VDD", "VDD"], ["VDD", far, far, near, near, "VDD"],
                      pads="bottom", pitch=pitch)
        dummy_tie(cell, row, 0, 0)
        dummy_tie(cell, row, 5, 6)
        tap(row.track(0), [row.diffusions[2]], near, "left")
        tap(row.track(0), [row.diffusions[4]], far, "right")
        tap(row.pad_y, row.gates[1:3], far, "left")
        tap(row.pad_y, row.gates[3:5], near, "right")
        latch_p.append(row)
        y0 = rounded(row.y1 + pads_below(pitch))
    lower, upper = latch_p
    sources = (0, 1, 3, 5, 6)
    for index in sources:
        column(cell, lower.diffusions[index], lower.y1, upper.y0)

    # BAND
    # The NAND latch and the Q driver, PMOS below and NMOS above with shared
    # gates, contacted in the gap between them. Beside the centre VDD and VSS
    # are MPS over MNS on set_b, then latch, then MPSF over MNSF on latch_b,
    # and the driver's finger at the edge. The wider diffusion of the PMOS row
    # stops 0.07 um short of the narrower gate.
    band_y0 = rounded(upper.y1 + ROW_SPACE)
    strip = (rounded(upper.y1 + 0.18), rounded(upper.y1 + 0.36))
    rect(cell, "Metal1", 0.0, strip[0], WIDTH, strip[1])
    for index in sources:
        column(cell, upper.diffusions[index], upper.y1, strip[1])
    edge = upper.diffusions[-1] + 0.105
    if VDD_STRAP[0] - edge < 0.22:                                  # long gates crowd the strap, so join it
        rect(cell, "Metal1", edge, lower.pad_y - 0.225, VDD_STRAP[0], strip[1])

    side = LOGIC_LENGTH / 2 + 0.19                                   # contact column to gate centre
    split = 0.39                                                     # latch column to gate, so it clears both pads
    set_gate = SET_B_X
    latch_p_x = rounded(set_gate - split)
    feedback = rounded(latch_p_x - split)
    latch_n_x = rounded(feedback - side)
    vss_x = rounded(latch_n_x - 0.3 - 0.21)                         # across the gap between NMOS islands
    driver = rounded(vss_x - side)
    q_x = rounded(driver - side)
    wide = DRIVER_P_WIDTH / 2
    p_top = rounded(band_y0 + max(wide, NAND_P_WIDTH))
    narrow_x = rounded(feedback - LOGIC_LENGTH / 2 - 0.07)
    rect(cell, "Activ", q_x - 0.15, p_top - wide, narrow_x, p_top)
    rect(cell, "Activ", mirror(narrow_x), p_top - wide, mirror(q_x - 0.15), p_top)
    rect(cell, "Activ", narrow_x, p_top - NAND_P_WIDTH, mirror(narrow_x), p_top)
    for x in (q_x, vss_x, mirror(q_x), mirror(vss_x)):
        contact_column(cell, x, p_top - wide, p_top)
    for x in (latch_p_x, CENTRE, mirror(latch_p_x)):
        contact_column(cell, x, p_top - NAND_P_WIDTH, p_top)
    for x in (vss_x, CENTRE, mirror(vss_x)):
        column(cell, x, strip[0], p_top)

    gap_y = rounded(p_top + 0.405)
    n_y0 = rounded(p_top + 0.81)
    n_driver = DRIVER_N_WIDTH / 2
    n_top = rounded(n_y0 + max(NAND_N_WIDTH, n_driver))
    rect(cell, "Activ", latch_n_x - 0.15, n_y0, mirror(latch_n_x - 0.15), n_y0 + NAND_N_WIDTH)
    for x0 in (q_x - 0.15, mirror(vss_x + 0.15)):
        rect(cell, "Activ", x0, n_y0, x0 + vss_x - q_x + 0.3, n_y0 + n_driver)
    for x in (q_x, vss_x, mirror(q_x), mirror(vss_x)):
        contact_column(cell, x, n_y0, n_y0 + n_driver)
        column(cell, x, n_y0, n_y0 + 0.45)
    for x in (latch_n_x, CENTRE, mirror(latch_n_x)):
        contact_column(cell, x, n_y0, n_y0 + NAND_N_WIDTH)
    vss_strip = (rounded(n_top + 0.18), rounded(n_top + 0.36))
    rect(cell, "Metal1", 0.0, vss_strip[0], WIDTH, vss_strip[1])
    for x in (vss_x, CENTRE, mirror(vss_x)):
        column(cell, x, n_y0, vss_strip[1])

    for x, low, high in ((driver, p_top - wide, n_y0 + n_driver), (feedback, p_top - NAND_P_WIDTH, n_top),
                         (set_gate, p_top - NAND_P_WIDTH, n_top)):
        for gate in (x, mirror(x)):
            rect(cell, "GatPoly", gate - LOGIC_LENGTH / 2, low - 0.18, gate + LOGIC_LENGTH / 2, high + 0.18)
            gate_pad(cell, gate, gap_y)
            rect(cell, "Metal1", gate - 0.105, gap_y - 0.225, gate + 0.105, gap_y + 0.225)
    rect(cell, "NWell", 0.0, -0.45, WIDTH, p_top + 0.31)
    rect(cell, "pSD", 0.0, reset.y0 - 0.3, WIDTH, p_top + 0.3)

    # set_b and reset_b land straight on their buses
    stack(cell, set_gate, gap_y, up=False)
    stack(cell, mirror(set_gate), gap_y, up=False)
    need("set_b", "left", gap_y)
    need("reset_b", "right", gap_y)

    # latch reaches up over stack_set to MNSF's drain, and latch_b likewise
    hop_y = rounded(n_y0 + 0.4)
    for x_p, x_n in ((latch_p_x, latch_n_x), (mirror(latch_p_x), mirror(latch_n_x))):
        column(cell, x_p, p_top - NAND_P_WIDTH, hop_y + 0.105)
        rect(cell, "Metal1", min(x_p, x_n) - 0.105, hop_y - 0.105, max(x_p, x_n) + 0.105, hop_y + 0.105)

    # latch crosses to MPRF and MNRF on the lower track. latch_b crosses to
    # MPSF, MNSF and the driver on the upper one and on the gap's track.
    low_track, high_track = rounded(n_y0 + 0.195), rounded(n_y0 + 0.605)
    via_at(cell, "Via1", latch_n_x, low_track)
    via_at(cell, "Via1", mirror(feedback), gap_y)
    rect(cell, "Metal2", latch_n_x - 0.15, low_track - 0.1, mirror(feedback) + 0.1, low_track + 0.1)
    rect(cell, "Metal2", mirror(feedback) - 0.1, gap_y - 0.145, mirror(feedback) + 0.1, low_track + 0.1)
    drop = rounded(vss_x)
    rise = rounded(mirror(vss_x) - 0.25)
    via_at(cell, "Via1", mirror(latch_n_x), high_track)
    rect(cell, "Metal2", drop - 0.1, high_track - 0.1, rise + 0.1, high_track + 0.1)
    rect(cell, "Metal2", drop - 0.1, gap_y - 0.1, drop + 0.1, high_track + 0.1)
    rect(cell, "Metal2", rise - 0.1, gap_y - 0.1, rise + 0.1, high_track + 0.1)
    run(cell, gap_y, [driver, feedback], [], [drop])
    run(cell, gap_y, [mirror(driver)], [], [rise])

    # Q from both driver fingers up to Metal4, across and down the centre
    q_low, q_high = rounded(p_top - wide / 2), rounded(n_y0 + n_driver / 2)
    for x in (q_x, mirror(q_x)):
        stack(cell, x, q_low, up=False)
        stack(cell, x, q_high)
        rect(cell, "Metal3", x - 0.1, q_low - 0.145, x + 0.1, q_high + 0.145)
        via_at(cell, "Via3", x, q_low)
    rect(cell, "Metal4", q_x - 0.145, q_low - 0.1, mirror(q_x) + 0.145, q_low + 0.1)
    rect(cell, "Metal4", CENTRE - 0.1, 0.0, CENTRE + 0.1, q_low + 0.1)

    # VSS STRAP
    # Metal2 from the band's VSS strip to the tail, so that the latch rows may
    # come within 0.35 um of the column's edge.
    strap_low = rounded(n_top + 0.2)
    via_at(cell, "Via1", STRAP_VIA, strap_low)
    rect(cell, "Metal1", 0.0, strap_low - 0.145, STRAP_VIA + 0.145, strap_low + 0.145)
    rect(cell, "Metal2", 0.0, strap_low - 0.145, STRAP_VIA + 0.145, strap_low + 0.145)

    # NMOS LATCH PAIR
    # MNL1 left in the lower row and right in the upper one. Each half is its
    # own island with a dummy at the outer end, tied to the half's source.
    pitch = pair_pitch(LATCH_N_LENGTH)
    island = 0.3 + 3 * pitch
    left_x, right_x = rounded(CENTRE - 0.105 - island), rounded(CENTRE + 0.105)
    assert left_x >= 0.105, "the NMOS latch pair's gates are too long for the column"
    y0 = rounded(n_top + ROW_SPACE)
    for near, far in (("set_b", "reset_b"), ("reset_b", "set_b")):
        source, other = MID[near], MID[far]
        left = Fingers(cell, left_x, y0, LATCH_N_WIDTH / 4, LATCH_N_LENGTH,
                       [source, source, near, source], [source, far, far], pitch=pitch, tracks=3)
        right = Fingers(cell, right_x, y0, LATCH_N_WIDTH / 4, LATCH_N_LENGTH,
                        [other, far, other, other], [near, near, other], pitch=pitch, tracks=3)
        dummy_tie(cell, left, 0, 0, 1)
        dummy_tie(cell, right, 2, 3, 2)
        tap(left.track(0), [left.diffusions[-3], left.diffusions[-1]], source, "left")
        tap(left.track(0), right.diffusions[0:3:2], other, "right")
        tap(left.track(1), [left.diffusions[-2]], near, "left")
        tap(left.track(1), [right.diffusions[1]], far, "right")
        tap(left.pad_y, left.gates[-2:], far, "left")
        tap(left.pad_y, right.gates[:2], near, "right")

        # set_b crosses in the lower row and reset_b in the upper one, each
        # over the span of both
        y = left.track(2)
        ends = [bus_x(net, hand) for net in ("set_b", "reset_b") for hand in ("left", "right")]
        run(cell, y, [], [bus_x(near, "left"), bus_x(near, "right")], ends)
        need(near, "left", y)
        need(near, "right", y)
        y0 = left.next_row()

    # INPUT PAIR
    # MIN1 left in the lower row and right in the upper one, dummies tied to
    # the tail. The tail's columns run straight up through both rows to the
    # tail, which shares their pitch. RBL and RBLB cross once in each row.
    pitch = pair_pitch(max(INPUT_LENGTH, TAIL_LENGTH))
    span = 0.3 + 6 * pitch
    x0 = rounded(CENTRE - span / 2)
    assert x0 >= 0.105, "the input pair's or the tail's gates are too long for the column"
    inputs = []
    for near, far in (("RBL", "RBLB"), ("RBLB", "RBL")):
        row = Fingers(cell, x0, y0, INPUT_WIDTH / 4, INPUT_LENGTH,
                      ["tail", "tail", MID[near], "tail", MID[far], "tail", "tail"],
                      ["tail", near, near, far, far, "tail"], pitch=pitch, tracks=3)
        dummy_tie(cell, row, 0, 0, 1)
        dummy_tie(cell, row, 5, 6, 5)
        tap(row.track(0), [row.diffusions[2]], MID[near], "left")
        tap(row.track(0), [row.diffusions[4]], MID[far], "right")

        # The mid nodes cross like set_b and reset_b, between the drains'
        # taps and the inputs' crossing, so that each crossing has the same
        # neighbours.
        y = row.track(1)
        ends = [bus_x(net, hand) for net in ("mid_set", "mid_reset") for hand in ("left", "right")]
        run(cell, y, [], [bus_x(MID[near], "left"), bus_x(MID[near], "right")], ends)
        need(MID[near], "left", y)
        need(MID[near], "right", y)
        inputs.append(row)
        y0 = row.next_row()
    low, high = inputs
    run(cell, low.pad_y, low.gates[1:3], [BRANCH_X])
    run(cell, low.pad_y, low.gates[3:5], [mirror(BRANCH_X)])
    run(cell, high.pad_y, high.gates[1:3], [RBLB_X])
    run(cell, high.pad_y, high.gates[3:5], [mirror(RBLB_X)])
    run(cell, low.track(2), [], [RBLB_X, mirror(BRANCH_X)])
    run(cell, high.track(2), [], [BRANCH_X, mirror(RBLB_X)])
    for x in (BRANCH_X, mirror(BRANCH_X)):
        rect(cell, "Metal3", x - 0.1, low.track(2) - 0.15, x + 0.1, high.track(2) + 0.15)

    # TAIL
    # Six fingers under the VSS rail, their gates joined by a poly bar above
    # the row and contacted between the columns onto SAE.
    tail = Fingers(cell, x0, y0, TAIL_WIDTH / TAIL_FINGERS, TAIL_LENGTH,
                   ["VSS", "tail", "VSS", "tail", "VSS", "tail", "VSS"], ["SAE"] * TAIL_FINGERS,
                   pads=None, pitch=pitch)
    assert tail.diffusions[1::2] == low.diffusions[1:7:2], "the tail shares the input rows' columns"
    for x in tail.diffusions[1::2]:
        column(cell, x, low.y1, high.y0)
        column(cell, x, high.y1, max(tail.y1, tail.track(0) + 0.145))
    run(cell, tail.track(0), tail.diffusions[1::2])
    bar_y = rounded(max(tail.y1 + 0.22, tail.track(0) + TRACK))
    rect(cell, "GatPoly", tail.gates[0] - TAIL_LENGTH / 2, bar_y - 0.15, tail.gates[-1] + TAIL_LENGTH / 2,
         bar_y + 0.15)
    pad = (0.3, 0.3) if pitch / 2 - 0.255 >= 0.18 else (0.21, 0.43)   # narrower between close columns
    for x in (tail.gates[1], tail.gates[-2]):
        rect(cell, "Cont", x - 0.08, bar_y - 0.08, x + 0.08, bar_y + 0.08)
        rect(cell, "Metal1", x - pad[0] / 2, bar_y - pad[1] / 2, x + pad[0] / 2, bar_y + pad[1] / 2)
        via_at(cell, "Via1", x, bar_y)
    for x in (STRAP_VIA, mirror(STRAP_VIA)):
        via_at(cell, "Via2", x, bar_y)
    rect(cell, "Metal2", 0.0, bar_y - 0.1, WIDTH, bar_y + 0.1)

    # VSS RAIL, STRAP AND SUBSTRATE TIES
    # The tie contacts sit 0.17 um below the rail's centre, clear of the
    # write driver's tie row in the column. They go beside the gate bar, or
    # over it where long tail gates leave no room, raising the rail.
    top = rounded(bar_y + pad[1] / 2 + 0.18 + 0.12)
    # A tie keeps half the Activ space from the slice edge, and its pSD runs to
    # the edge to merge with the mirror's.
    tie = (max(0.11, rounded(tail.gates[0] - TAIL_LENGTH / 2 - 0.47)), rounded(tail.gates[0] - TAIL_LENGTH / 2 - 0.07))
    if tie[1] - tie[0] < 0.3:
        tie = (0.11, 0.51)
        top = rounded(bar_y + 0.15 + 0.07 + 0.32)
    rect(cell, "Metal1", 0.0, top - 0.12, WIDTH, top + 0.12)
    for x in tail.diffusions[0::2]:
        column(cell, x, tail.y1, top)
    strap_high = rounded(tail.y0 + 0.1)
    via_at(cell, "Via1", STRAP_VIA, strap_high)
    rect(cell, "Metal2", 0.0, strap_high - 0.145, STRAP_VIA + 0.145, strap_high + 0.145)
    rect(cell, "Metal1", 0.0, strap_high - 0.145, max(tail.diffusions[0], STRAP_VIA + 0.145), strap_high + 0.145)
    rect(cell, "Metal1", 0.0, strap_high - 0.145, VSS_STRAP, top)
    rect(cell, "Metal2", 0.0, strap_low - 0.145, VSS_STRAP, strap_high + 0.145)
    for x0, x1 in (tie, (mirror(tie[1]), mirror(tie[0]))):
        rect(cell, "Activ", x0, top - 0.32, x1, top + 0.15)
        rect(cell, "pSD", 0.0 if x0 < 0.26 else x0 - 0.1, top - 0.35, WIDTH if x1 > WIDTH - 0.26 else x1 + 0.1, top + 0.18)
        contact(cell, rounded((x0 + x1) / 2), top - 0.17)
    rect(cell, "Metal1", 0.0, top - 0.32, tie[1], top)
    rect(cell, "Metal1", mirror(tie[1]), top - 0.32, WIDTH, top)
    rect(cell, "Metal1", VDD_STRAP[0], 0.0, VDD_STRAP[1], strip[1])

    # BUSES
    # Each bus and its mirror image run over the union of both spans.
    for (net, hand), (y_low, y_high) in list(spans.items()):
        other = spans.get((PARTNER[net], "right" if hand == "left" else "left"), (y_low, y_high))
        x = bus_x(net, hand)
        rect(cell, "Metal3", x - 0.1, min(y_low, other[0]) - 0.15, x + 0.1, max(y_high, other[1]) + 0.15)
    rect(cell, "Metal3", 0.0, sae_y - 0.15, SAE_BUS, bar_y + 0.15)
    rect(cell, "Metal3", mirror(SAE_BUS), sae_y - 0.15, WIDTH, bar_y + 0.15)
    for x in (RBLB_X, mirror(RBLB_X)):
        rect(cell, "Metal3", x - 0.1, low.track(2) - 0.15, x + 0.1, top)

    # LABELS
    label(cell, "Metal1", "VDD", 0.0, -0.12, 0.2, 0.12)
    label(cell, "Metal1", "VSS", 0.0, top - 0.12, 0.2, top + 0.12)
    label(cell, "Metal2", "SAE", 0.0, sae_y - 0.1, 0.2, sae_y + 0.1)
    label(cell, "Metal3", "RBLB", RBLB_X - 0.1, top - 0.2, RBLB_X + 0.1, top)
    label(cell, "Metal3", "RBL", mirror(RBLB_X) - 0.1, top - 0.2, mirror(RBLB_X) + 0.1, top)
    label(cell, "Metal4", "Q", CENTRE - 0.1, 0.0, CENTRE + 0.1, 0.2)
    for name, x in (("latch", latch_n_x), ("latch_b", mirror(latch_n_x))):
        label(cell, "Metal1", name, x - 0.08, n_top - 0.25, x + 0.08, n_top - 0.05)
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
