# ============================================================================
# sense_amp.py  Latch sense amplifier layout with matched rows
# ============================================================================

import sys

from kit import Drawing

# ---- Frame (um) ----------------------------------------------------------------
WIDTH         = 7.85                 # ten Metal3 trunks 0.60 um apart, and margin
CENTRE        = WIDTH / 2
TRACK_PITCH   = 0.42                 # Metal2 tracks along x
DEVICE_GAP    = 0.25                 # active to active between devices
STRIP_TO_SD   = 0.35                 # active bottom to its first source-drain track
GATE_CONTACT  = 0.30                 # active top to the gate contacts
TRACK_MINIMUM = 0.80                 # Metal2 length for the minimum area

# ---- Latch core (um) -------------------------------------------------------------
LATCH_LENGTH  = 0.50
LATCH_PITCH   = LATCH_LENGTH + 0.38  # strip to strip
N_FINGER      = 1.50
P_FINGER      = 0.75
CORE_GAP      = 1.00                 # NMOS top to PMOS bottom, gate contacts between
LOW_PAD       = 0.30                 # above the NMOS top, gates of side A
HIGH_PAD      = 0.70                 # above the NMOS top, gates of side B
ISO_FINGER    = 0.50
ISO_PITCH     = 0.51

# ---- Metal3 trunks (um) -----------------------------------------------------------
# The latch trunks sit on their drain columns between the bitline and supply
# trunks, and sae keeps clear of sae_b.
TRUNK_X = {
    "tail": CENTRE - 0.30, "sae_b":  CENTRE + 0.30,
    "dout": CENTRE - 0.90, "dout_b": CENTRE + 0.90,
    "bl":   CENTRE - 1.50, "blb":    CENTRE + 1.50,
    "vss":  CENTRE - 2.60, "vdd":    CENTRE + 2.60,
    "sae":  CENTRE - 3.20, "head":   CENTRE + 3.20,
}
MATCHED = [("latch", "latch_b"), ("dout", "dout_b"), ("bl", "blb")]
PORTS   = ["bl", "blb", "sae", "dout", "dout_b", "vdd", "vss"]
THROUGH = ["bl", "blb", "vdd", "vss"]

drawing = Drawing("sense_amp")
spans   = {}                         # (band, net) -> [y, x1, x2] of a Metal2 track
stacks  = []                         # (net, x, y) of Metal1 to Metal3 stacks


def via1(x, y):
    drawing.device("via_stack", x, y, b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)


def gate_contact(x, y):
    drawing.device("via_stack", x, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def wire(layer, x1, y1, x2, y2, half=0.08):
    """Wire of width 2 * half between two points on one axis."""
    drawing.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def reach(band, y, net, x):
    """Stretch the Metal2 track of net in band over x."""
    span = spans.setdefault((band, net), [y, x, x])
    span[1] = min(span[1], x)
    span[2] = max(span[2], x)


def width_of(devices):
    """Row width from (length, fingers) of each device."""
    return sum(0.30 + (length + 0.38) * fingers for length, fingers in devices) + DEVICE_GAP * (len(devices) - 1)


class Row:
    """Devices in one line, gates along y, with a track band under and over.

    Every strip runs down to the bottom track and every gate up to the top
    one, whichever track it joins, so that the two sides of a matched pair
    see the same Metal1.
    """

    def __init__(self, bottom, source_drain_nets, gate_nets, height, devices):
        self.source_drain = {net: bottom + TRACK_PITCH * k for k, net in enumerate(source_drain_nets)}
        self.active = bottom + TRACK_PITCH * (len(source_drain_nets) - 1) + STRIP_TO_SD
        self.height = height
        self.top = self.active + height
        self.gate = {net: self.top + GATE_CONTACT + TRACK_PITCH * k for k, net in enumerate(gate_nets)}
        self.ceiling = self.top + GATE_CONTACT + TRACK_PITCH * max(len(gate_nets) - 1, 0)
        self.floor = bottom
        self.next_x = (WIDTH - width_of(devices)) / 2

    def device(self, pcell, length, strips, gates, width=None):
        """Place one PCell with a net for each strip and each finger; None leaves a strip alone."""
        x = self.next_x
        fingers = len(gates)
        pitch = length + 0.38
        finger_width = self.height if width is None else width
        drawing.device(pcell, x, self.active, w=finger_width * fingers * 1e-6, l=length * 1e-6, ng=fingers)
        strip_x = [x + 0.15 + pitch * k for k in range(fingers + 1)]
        gate_x = [x + 0.34 + length / 2 + pitch * k for k in range(fingers)]

        for sx, net in zip(strip_x, strips):
            if net is None:
                continue
            y = self.source_drain[net]
            drawing.box("Metal1", sx - 0.08, self.floor, sx + 0.08, self.active + 0.05)
            via1(sx, y)
            reach((self, "source_drain"), y, net, sx)

        for gx, net in zip(gate_x, gates):
            contact = self.top + GATE_CONTACT
            y = self.gate[net]
            if finger_width < self.height:
                drawing.box("GatPoly", gx - length / 2, self.active + finger_width, gx + length / 2, contact)
            gate_contact(gx, contact)
            drawing.box("Metal1", gx - 0.08, contact, gx + 0.08, self.ceiling)
            via1(gx, y)
            reach((self, "gate"), y, net, gx)

        self.next_x = x + 0.30 + pitch * fingers + DEVICE_GAP
        return strip_x, gate_x


# ---- Substrate tie -----------------------------------------------------------------
drawing.device("ptap1", TRUNK_X["vss"] - 0.39, 0.20, w=0.78e-6, l=0.78e-6)
stacks.append(("vss", TRUNK_X["vss"], 0.59))

# ---- Gate pull-downs, tail and inverter ------------------------------------------------
logic_n = Row(1.40, ["sae_b", "tail", "dout", "vss", "dout_b"], ["latch_b", "sae", "sae_b", "latch"], 1.00,
              [(0.13, 1)] * 6)
logic_n.device("nmos", 0.13, ["dout", "vss"], ["latch_b"])
logic_n.device("nmos", 0.13, ["dout", "vss"], ["sae_b"], width=0.30)
logic_n.device("nmos", 0.13, ["tail", "vss"], ["sae"])
logic_n.device("nmos", 0.13, ["sae_b", "vss"], ["sae"], width=0.30)
logic_n.device("nmos", 0.13, ["vss", "dout_b"], ["sae_b"], width=0.30)
logic_n.device("nmos", 0.13, ["vss", "dout_b"], ["latch"])

# ---- Gate pull-ups, header and inverter ------------------------------------------------
# The series pair of each gate shares its middle node through a Metal1 bridge.
logic_p = Row(logic_n.ceiling + TRACK_PITCH + 0.40, ["sae_b", "head", "dout", "vdd", "dout_b"],
              ["latch_b", "sae_b", "sae", "latch"], 1.00,
              [(0.13, 1), (0.13, 1), (0.20, 1), (0.13, 1), (0.13, 1), (0.13, 1)])
outer, _ = logic_p.device("pmos", 0.13, ["vdd", None], ["sae_b"])
inner, _ = logic_p.device("pmos", 0.13, [None, "dout"], ["latch_b"])
drawing.box("Metal1", outer[1], logic_p.active + 0.42, inner[0], logic_p.active + 0.58)
logic_p.device("pmos", 0.20, ["head", "vdd"], ["sae_b"])
logic_p.device("pmos", 0.13, ["sae_b", "vdd"], ["sae"], width=0.50)
inner, _ = logic_p.device("pmos", 0.13, ["dout_b", None], ["latch"])
outer, _ = logic_p.device("pmos", 0.13, [None, "vdd"], ["sae_b"])
drawing.box("Metal1", inner[1], logic_p.active + 0.42, outer[0], logic_p.active + 0.58)

# ---- Well tie under the core ---------------------------------------------------------
LOW_TAP_Y = logic_p.ceiling + 0.30
drawing.device("ntap1", TRUNK_X["vdd"] - 0.70, LOW_TAP_Y, w=1.0e-6, l=0.78e-6)
stacks.append(("vdd", TRUNK_X["vdd"], LOW_TAP_Y + 0.39))
drawing.box("NWell", 0.0, logic_n.ceiling + 0.50, WIDTH, LOW_TAP_Y + 1.02)

# ---- Latch core, dummy A B A B dummy over dummy A B A B dummy ---------------------------
# Each NMOS finger shares its gate with the PMOS finger above it, as in an
# inverter, and the drain strips of both run through as one Metal1 column.
# The row is its own mirror image with latch and latch_b exchanged, so both
# latch nodes carry the same strips, neighbours and wire.
VSS_Y    = LOW_TAP_Y + 1.00
TAIL_Y   = VSS_Y + TRACK_PITCH
N_BOTTOM = TAIL_Y + STRIP_TO_SD
N_TOP    = N_BOTTOM + N_FINGER
P_BOTTOM = N_TOP + CORE_GAP
P_TOP    = P_BOTTOM + P_FINGER
VDD_Y    = P_TOP + 0.40
HEAD_Y   = VDD_Y + TRACK_PITCH
BL_Y     = HEAD_Y + TRACK_PITCH
BLB_Y    = BL_Y + TRACK_PITCH

core_left = CENTRE - width_of([(LATCH_LENGTH, 1), (LATCH_LENGTH, 2), (LATCH_LENGTH, 2), (LATCH_LENGTH, 1)]) / 2
pair_left = [core_left + 1.18 + DEVICE_GAP, core_left + 1.18 + 2.06 + 2 * DEVICE_GAP]
dummy_left = [core_left, pair_left[1] + 2.06 + DEVICE_GAP]

for left in pair_left:
    drawing.device("nmos", left, N_BOTTOM, w=2 * N_FINGER * 1e-6, l=LATCH_LENGTH * 1e-6, ng=2)
    drawing.device("pmos", left, P_BOTTOM, w=2 * P_FINGER * 1e-6, l=LATCH_LENGTH * 1e-6, ng=2)
strips = [left + 0.15 + LATCH_PITCH * k for left in pair_left for k in range(3)]
gates  = [left + 0.34 + LATCH_LENGTH / 2 + LATCH_PITCH * k for left in pair_left for k in range(2)]
LATCH_X, LATCH_B_X = strips[0], strips[5]

# shared gates and drain columns
for gx in gates:
    drawing.box("GatPoly", gx - LATCH_LENGTH / 2, N_TOP, gx + LATCH_LENGTH / 2, P_BOTTOM)
for sx in (strips[0], strips[2], strips[3], strips[5]):
    drawing.box("Metal1", sx - 0.08, N_TOP - 0.05, sx + 0.08, P_BOTTOM + 0.05)

# side A gates are latch_b, joined low to the drain column on their right
for gx, column in ((gates[0], strips[2]), (gates[2], strips[5])):
    gate_contact(gx, N_TOP + LOW_PAD)
    wire("Metal1", gx, N_TOP + LOW_PAD, column, N_TOP + LOW_PAD)

# side B gates are latch, joined high to the drain column on their left
for gx, column in ((gates[1], strips[0]), (gates[3], strips[3])):
    gate_contact(gx, N_TOP + HIGH_PAD)
    wire("Metal1", gx, N_TOP + HIGH_PAD, column, N_TOP + HIGH_PAD)

# tail under the NMOS, head over the PMOS
for sx in (strips[1], strips[4]):
    wire("Metal1", sx, TAIL_Y, sx, N_BOTTOM)
    via1(sx, TAIL_Y)
    reach("core_tail", TAIL_Y, "tail", sx)
    wire("Metal1", sx, P_TOP, sx, HEAD_Y)
    via1(sx, HEAD_Y)
    reach("core_head", HEAD_Y, "head", sx)

# the two halves of each side joined over the NMOS, then to the trunks
for net, y, (left, right) in (("latch", N_BOTTOM + 0.45, (strips[0], strips[3])),
                              ("latch_b", N_BOTTOM + 1.05, (strips[2], strips[5]))):
    via1(left, y)
    via1(right, y)
    drawing.box("Metal2", left - 0.145, y - 0.10, right + 0.145, y + 0.10)
    stacks.append((net, LATCH_X if net == "latch" else LATCH_B_X, y))

# ---- Core dummies ------------------------------------------------------------------------
# Every terminal of a dummy sits on its rail, so LVS drops it. The gate
# contacts face away from the core gap to keep the NMOS and PMOS dummy
# gates apart.
for left in dummy_left:
    first, second = left + 0.15, left + 0.15 + LATCH_PITCH
    gx = left + 0.34 + LATCH_LENGTH / 2
    drawing.device("nmos", left, N_BOTTOM, w=N_FINGER * 1e-6, l=LATCH_LENGTH * 1e-6, ng=1)
    drawing.device("pmos", left, P_BOTTOM, w=P_FINGER * 1e-6, l=LATCH_LENGTH * 1e-6, ng=1)

    drawing.box("GatPoly", gx - LATCH_LENGTH / 2, VSS_Y, gx + LATCH_LENGTH / 2, N_BOTTOM)
    gate_contact(gx, VSS_Y)
    for sx in (first, second):
        wire("Metal1", sx, VSS_Y, sx, N_BOTTOM)
    wire("Metal1", first, VSS_Y, second, VSS_Y)
    via1(first, VSS_Y)
    reach("core_vss", VSS_Y, "vss", first)

    gate_contact(gx, P_TOP + GATE_CONTACT)
    for sx in (first, second):
        wire("Metal1", sx, P_TOP, sx, P_TOP + GATE_CONTACT)
    wire("Metal1", first, P_TOP + GATE_CONTACT, second, P_TOP + GATE_CONTACT)
    wire("Metal1", first, VDD_Y, second, VDD_Y, half=0.105)
    via1(first, VDD_Y)
    reach("core_vdd", VDD_Y, "vdd", first)

# ---- Isolation PMOS, dummy A B A B dummy -------------------------------------------------
# Each drain sits straight over a latch drain column, so the columns run on
# up in Metal1. Sources reach down to the bitline tracks and gates up to sae.
ISO_BOTTOM = BLB_Y + STRIP_TO_SD
ISO_TOP    = ISO_BOTTOM + ISO_FINGER
SAE_Y      = ISO_TOP + GATE_CONTACT
ISO_VDD_Y  = SAE_Y + TRACK_PITCH
isolation = [
    (strips[0], +1, "bl",  BL_Y),
    (strips[2], -1, "blb", BLB_Y),
    (strips[3], +1, "bl",  BL_Y),
    (strips[5], -1, "blb", BLB_Y),
]
for drain, side, source, track_y in isolation:
    left = drain - 0.15 if side > 0 else drain - 0.15 - ISO_PITCH
    drawing.device("pmos", left, ISO_BOTTOM, w=ISO_FINGER * 1e-6, l=0.13e-6, ng=1)
    wire("Metal1", drain, P_TOP, drain, ISO_BOTTOM)
    sx = drain + side * ISO_PITCH
    wire("Metal1", sx, track_y, sx, ISO_BOTTOM)
    via1(sx, track_y)
    reach("iso_source", track_y, source, sx)
    gx = left + 0.34 + 0.065
    gate_contact(gx, SAE_Y)
    via1(gx, SAE_Y)
    drawing.box("Metal1", gx - 0.145, SAE_Y - 0.105, gx + 0.145, SAE_Y + 0.215)
    reach("iso_gate", SAE_Y, "sae", gx)

# The dummy strips land on the vdd bridge of the core dummy below, because a
# strip running up would pass the gate contact closer than the Metal1 space.
iso_dummy_left = [strips[0] - 0.15 - DEVICE_GAP - 0.81, strips[5] + 0.15 + DEVICE_GAP]
for left in iso_dummy_left:
    gx = left + 0.34 + 0.065
    drawing.device("pmos", left, ISO_BOTTOM, w=ISO_FINGER * 1e-6, l=0.13e-6, ng=1)
    for sx in (left + 0.15, left + 0.15 + ISO_PITCH):
        wire("Metal1", sx, VDD_Y, sx, ISO_BOTTOM)
    gate_contact(gx, SAE_Y)
    wire("Metal1", gx, SAE_Y, gx, ISO_VDD_Y)
    via1(gx, ISO_VDD_Y)
    reach("iso_vdd", ISO_VDD_Y, "vdd", gx)

# one implant over the row, as the gaps are narrower than the pSD space
drawing.box("pSD", iso_dummy_left[0] - 0.18, ISO_BOTTOM - 0.30, iso_dummy_left[1] + 0.99, ISO_TOP + 0.30)

# ---- Well tie over the core ----------------------------------------------------------
TAP_Y  = ISO_VDD_Y + 0.45
HEIGHT = TAP_Y + 1.20
drawing.device("ntap1", TRUNK_X["vdd"] - 0.70, TAP_Y, w=1.0e-6, l=0.78e-6)
stacks.append(("vdd", TRUNK_X["vdd"], TAP_Y + 0.39))
drawing.box("NWell", 0.0, N_TOP + 0.50, WIDTH, HEIGHT)

# ---- Tracks out to their trunks ----------------------------------------------------------
# The devices and trunks of a pair are mirrored about the centre, so both
# nets of a pair get tracks of the same length without padding.
TRUNK_X["latch"], TRUNK_X["latch_b"] = LATCH_X, LATCH_B_X
for (band, net), span in spans.items():
    span[1] = min(span[1], TRUNK_X[net])
    span[2] = max(span[2], TRUNK_X[net])

# ---- Metal2 tracks onto the Metal3 trunks -----------------------------------------------
reach_y = {}
for (band, net), (y, x1, x2) in spans.items():
    drawing.device("via_stack", TRUNK_X[net], y, b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
    x1, x2 = x1 - 0.145, x2 + 0.145
    if x2 - x1 < TRACK_MINIMUM:
        x2 = x1 + TRACK_MINIMUM
    drawing.box("Metal2", x1, y - 0.10, x2, y + 0.10)
    low, high = reach_y.get(net, (y, y))
    reach_y[net] = (min(low, y), max(high, y))
for net, x, y in stacks:
    drawing.device("via_stack", x, y, b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=1)
    drawing.box("Metal2", x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    low, high = reach_y.get(net, (y, y))
    reach_y[net] = (min(low, y), max(high, y))

# ---- Trunks and ports --------------------------------------------------------------------
# both trunks of a pair span the same height
for pair in MATCHED:
    low = min(reach_y[net][0] for net in pair)
    high = max(reach_y[net][1] for net in pair)
    for net in pair:
        reach_y[net] = (low, high)
for net, x in TRUNK_X.items():
    y1, y2 = (0.0, HEIGHT) if net in THROUGH else (reach_y[net][0] - 0.10, reach_y[net][1] + 0.10)
    if net in PORTS:
        drawing.port("Metal3", net, x - 0.10, y1, x + 0.10, y2)
    else:
        drawing.box("Metal3", x - 0.10, y1, x + 0.10, y2)

drawing.write(sys.argv[1])
