# ------------------------------------------------------------------------------
# level_converter.py   layout of the latched clock level converter
# ------------------------------------------------------------------------------

from kit import Sheet

SHORT = "0.13u"
PITCH = 0.51                # source/drain pitch of a 0.13 um finger

# ==============================================================================
# Floor plan (um)
# ==============================================================================
# Amplifier a is drawn left of x = 0 and amplifier b right of it, as exact
# mirror images. The latched pairs sit between them, mirrored as well, and only
# the driver breaks the symmetry at the right end of the logic row.

Y_TAIL   = 0.0              # tail transistors, bottom of active
Y_BUS    = 10.55            # tail node on Metal2
Y_GROUND = (11.05, 11.45)   # vss rail under the logic row
Y_PAIR   = 13.8             # input pairs, bottom of active
Y_N      = 16.8             # top of the NMOS row
Y_P      = 19.9             # bottom of the PMOS row
Y_SUPPLY = (25.3, 25.9)     # ntap and vdd rail
Y_WELL   = 26.14            # top of the NWell

RING     = (-1.4, 26.95)    # outer edges of the guard ring, bottom and top
RING_U   = 14.8             # outer edge of the guard ring, left and right
RING_W   = 0.5

U_TAIL   = 0.5
U_PAIR   = 10.26
U_INNER  = 9.2              # dummy next to the pair, on the axis side
U_OUTER  = 12.85

# Metal2 tracks in the channel between the NMOS and PMOS rows. Each net that
# leaves the axis for the outer slots has its mirror partner at the same
# distance from it, so both sides see the same coupling.
TRACK = {
    "pre_n":  Y_N + 0.55,
    "rail_n": Y_N + 1.05,
    "amp_a":  Y_N + 1.55,
    "amp_b":  Y_N + 1.55,
    "rail_p": Y_N + 2.05,
    "pre_p":  Y_N + 2.55,
}

# Metal2 input lines under the pairs. Line A drops away from line B between
# the pairs to keep da_p and da_n apart.
Y_LINE_B = Y_PAIR - 0.325   # gates of the middle fingers
Y_LINE_A = Y_PAIR - 0.875   # gates of the end fingers
Y_LOW_A  = Y_PAIR - 1.8
U_DROP   = U_PAIR - 0.35

# logic slots of side b, from the axis outward
# u, NMOS w, fingers, PMOS w, fingers, gate net, output net
LOGIC = [
    (0.25, 0.75, 1, 1.5, 1, "pre_n",  "pre_p"),    # xm_y_p
    (1.35, 0.75, 1, 1.5, 1, "rail_p", "rail_n"),   # xm_x_n
    (2.45, 1.5,  1, 3,   1, "rail_n", "pre_p"),    # xm_pre_n
    (3.55, 1.5,  1, 3,   1, "amp_b",  "rail_n"),   # xm_inv_b
    (4.65, 3,    1, 6,   2, "pre_p",  None),       # xm_inv, xm_dum on side a
]
U_DRIVER = 6.26

# nets of side a
SWAP = {"rail_n": "rail_p", "rail_p": "rail_n", "pre_p": "pre_n", "pre_n": "pre_p", "amp_b": "amp_a"}


class Half:
    """One side of the axis, with u measured outward from x = 0."""

    def __init__(self, sheet, sign):
        self.sheet = sheet
        self.sign = sign

    def x(self, u):
        return self.sign * u

    def net(self, name):
        return name if self.sign > 0 or name is None else SWAP.get(name, name)

    def device(self, pcell, u, y, **params):
        if self.sign > 0:
            return self.sheet.device(pcell, u, y, **params)
        return self.sheet.device(pcell, -u, y, rotate=180, mirror=True, **params)

    def box(self, layer, u1, y1, u2, y2):
        self.sheet.box(layer, self.sign * u1, y1, self.sign * u2, y2)

    def via(self, bottom, top, u, y):
        self.sheet.device("via_stack", self.sign * u, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)


sheet = Sheet("level_converter")
tracks = {}


def on_track(net, x):
    tracks.setdefault(net, []).append(x)


def gate_via(half, u, y):
    """Poly contact stacked up to Metal2, Metal1 grown down to minimum area."""
    half.via("GatPoly", "Metal2", u, y)
    half.box("Metal1", u - 0.145, y - 0.225, u + 0.145, y + 0.105)


def strip(half, u, y1, y2, finger=0):
    """Metal1 along the strip of source or drain number finger."""
    left = u + 0.07 + PITCH * finger
    half.box("Metal1", left, y1, left + 0.16, y2)


# ==============================================================================
# Amplifiers
# ==============================================================================

def tail(half):
    half.device("nmos", U_TAIL, Y_TAIL, w="80u", l="1u", ng="8")
    pitch = 1.38

    for finger in range(9):
        left = U_TAIL + 0.07 + pitch * finger
        if finger % 2:
            half.box("Metal1", left, Y_TAIL + 9.9, left + 0.16, Y_BUS + 0.15)
            half.via("Metal1", "Metal2", left + 0.08, Y_BUS)
        else:
            half.box("Metal1", left, RING[0] + 0.4, left + 0.16, Y_TAIL + 0.1)
            if finger < 8:
                half.box("Metal1", left, Y_TAIL + 9.9, left + 0.16, Y_GROUND[0] + 0.2)

    # bias bar, meets its mirror on the axis
    half.box("GatPoly", 0, Y_TAIL - 0.6, U_TAIL + pitch * 7 + 1.34, Y_TAIL - 0.15)

    half.box("Metal2", U_TAIL + pitch + 0.15 - 0.25, Y_BUS - 0.25, U_OUTER + 0.655, Y_BUS + 0.25)


def nmos_dummy(half, u):
    """Three-micron finger with gate, source and drain on the tail node."""
    half.device("nmos", u, Y_PAIR, w="3u", l=SHORT, ng="1")
    half.via("GatPoly", "Metal1", u + 0.405, Y_PAIR - 0.30)
    half.box("Metal1", u + 0.07, Y_PAIR - 0.45, u + 0.74, Y_PAIR - 0.14)
    strip(half, u, Y_PAIR - 0.14, Y_PAIR + 0.1)
    strip(half, u, Y_PAIR - 0.14, Y_PAIR + 0.1, 1)
    half.box("Metal1", u + 0.07, Y_BUS - 0.15, u + 0.74, Y_PAIR - 0.45)
    half.via("Metal1", "Metal2", u + 0.405, Y_BUS)


def pmos_dummy(half, u):
    """Two-micron finger with gate, source and drain on vdd."""
    top = Y_P + 2
    half.device("pmos", u, Y_P, w="2u", l=SHORT, ng="1")
    half.via("GatPoly", "Metal1", u + 0.405, top + 0.30)
    half.box("Metal1", u + 0.07, top + 0.14, u + 0.74, Y_SUPPLY[0] + 0.1)
    strip(half, u, top - 0.1, top + 0.14)
    strip(half, u, top - 0.1, top + 0.14, 1)


def amplifier(half, end_a, end_b):
    """Input pair over its tail, loads above the channel.

    Pair and loads are drawn ABBA. The diode side takes the end fingers and
    the output side the middle two, so drains 0 and 4 are the mirror node and
    drain 2 is the output.
    """
    amp = half.net("amp_b")
    tail(half)

    # input pair and dummies
    half.device("nmos", U_PAIR, Y_PAIR, w="12u", l=SHORT, ng="4")
    nmos_dummy(half, U_INNER)
    nmos_dummy(half, U_OUTER)

    for finger in (1, 3):
        strip(half, U_PAIR, Y_BUS - 0.15, Y_PAIR + 0.1, finger)
        half.via("Metal1", "Metal2", U_PAIR + 0.15 + PITCH * finger, Y_BUS)

    # gate bridges
    half.box("GatPoly", U_PAIR + 0.85, Y_PAIR - 0.50, U_PAIR + 1.49, Y_PAIR - 0.15)
    half.box("GatPoly", U_PAIR + 0.34, Y_PAIR - 0.75, U_PAIR + 0.47, Y_PAIR - 0.10)
    half.box("GatPoly", U_PAIR + 1.87, Y_PAIR - 0.75, U_PAIR + 2.00, Y_PAIR - 0.10)
    half.box("GatPoly", U_PAIR, Y_PAIR - 1.05, U_PAIR + 2.34, Y_PAIR - 0.70)
    gate_via(half, U_PAIR + 1.17, Y_LINE_B)
    gate_via(half, U_PAIR + 0.15, Y_LINE_A)
    gate_via(half, U_PAIR + 2.19, Y_LINE_A)

    # loads
    half.device("pmos", U_PAIR, Y_P, w="8u", l=SHORT, ng="4")
    pmos_dummy(half, U_INNER)
    pmos_dummy(half, U_OUTER)

    top = Y_P + 2
    for finger in (1, 3):
        strip(half, U_PAIR, top - 0.1, Y_SUPPLY[0] + 0.1, finger)

    half.box("GatPoly", U_PAIR, top + 0.15, U_PAIR + 2.34, top + 0.50)
    for finger in (0, 4):
        strip(half, U_PAIR, top - 0.1, top + 0.4, finger)
        half.via("GatPoly", "Metal2", U_PAIR + 0.15 + PITCH * finger, top + 0.325)
    half.box("Metal2", U_PAIR + 0.005, top + 0.195, U_PAIR + 2.335, top + 0.455)

    # drains across the channel
    for finger in (0, 2, 4):
        strip(half, U_PAIR, Y_N - 0.1, Y_P + 0.1, finger)
    half.via("Metal1", "Metal2", U_PAIR + 1.17, TRACK[amp])
    on_track(amp, half.x(U_PAIR + 1.17))

    # input lines
    half.box("Metal2", U_PAIR + 1.17 + 0.145, Y_LINE_B - 0.13, end_b, Y_LINE_B + 0.13)
    half.box("Metal2", RING_U, Y_LINE_A - 0.13, U_DROP - 0.13, Y_LINE_A + 0.13)
    half.box("Metal2", U_DROP - 0.13, Y_LOW_A - 0.13, U_DROP + 0.13, Y_LINE_A + 0.13)
    half.box("Metal2", U_DROP + 0.13, Y_LOW_A - 0.13, end_a, Y_LOW_A + 0.13)


# ==============================================================================
# Latches and driver
# ==============================================================================

def inverter(half, u, n_width, n_fingers, p_width, p_fingers, gate, out):
    """NMOS under the channel, PMOS over it, one gate across."""
    n_bottom = Y_N - n_width / n_fingers
    p_top = Y_P + p_width / p_fingers
    half.device("nmos", u, n_bottom, w=f"{n_width}u", l=SHORT, ng=str(n_fingers))
    half.device("pmos", u, Y_P, w=f"{p_width}u", l=SHORT, ng=str(p_fingers))

    half.box("GatPoly", u + 0.34, Y_N, u + 0.47, Y_P)
    if n_fingers > 1:
        half.box("GatPoly", u + 0.34, Y_N + 0.15, u + 0.47 + PITCH * (n_fingers - 1), Y_N + 0.45)
    if p_fingers > 1:
        half.box("GatPoly", u + 0.34, Y_P - 0.45, u + 0.47 + PITCH * (p_fingers - 1), Y_P - 0.15)

    for finger in range(0, n_fingers + 1, 2):
        strip(half, u, Y_GROUND[1] - 0.1, n_bottom + 0.1, finger)
    for finger in range(0, p_fingers + 1, 2):
        strip(half, u, p_top - 0.1, Y_SUPPLY[0] + 0.1, finger)

    half.box("Metal1", u + 0.58, Y_N - 0.3, u + 0.74, Y_P + 0.3)
    if p_fingers == 4:
        strip(half, u, Y_P - 0.55, Y_P + 0.3, 3)
        half.box("Metal1", u + 0.58, Y_P - 0.55, u + 1.76, Y_P - 0.25)

    if gate:
        net = half.net(gate)
        gate_via(half, u + 0.17, TRACK[net])
        half.box("GatPoly", u + 0.17, TRACK[net] - 0.15, u + 0.47, TRACK[net] + 0.15)
        on_track(net, half.x(u + 0.17))
    if out:
        net = half.net(out)
        half.via("Metal1", "Metal2", u + 0.66, TRACK[net])
        on_track(net, half.x(u + 0.66))


def driver(half):
    """Output inverter, fed on Metal1 by the last latch inverter."""
    inverter(half, U_DRIVER, 10, 2, 20, 4, None, None)

    y = Y_N + 1.3
    half.via("GatPoly", "Metal1", U_DRIVER + 0.17, y)
    half.box("GatPoly", U_DRIVER + 0.17, y - 0.15, U_DRIVER + 0.47, y + 0.15)
    half.box("Metal1", LOGIC[-1][0] + 0.58, y - 0.1, U_DRIVER + 0.30, y + 0.1)

    # The output is taken up from the PMOS drain join, above the amp_b track,
    # so that clk_out does not cross amp_b on Metal3.
    x = U_DRIVER + 1.17
    y = Y_P - 0.4
    half.via("Metal1", "Metal3", x, y)
    half.box("Metal2", x - 0.3, y - 0.15, x + 0.3, y + 0.15)
    half.box("Metal3", x - 0.25, y - 0.1, x + 0.25, RING[1])
    sheet.pin("Metal3", "clk_out", half.x(x) - 0.25, RING[1] - RING_W, half.x(x) + 0.25, RING[1])


# ==============================================================================
# Block
# ==============================================================================

side_a = Half(sheet, -1)
side_b = Half(sheet, 1)

amplifier(side_a, 0.455, -0.13)
amplifier(side_b, -0.13, 0.455)
for half in (side_a, side_b):
    for slot in LOGIC:
        inverter(half, *slot)
driver(side_b)

for net, xs in tracks.items():
    y = TRACK[net]
    sheet.box("Metal2", min(xs) - 0.145, y - 0.13, max(xs) + 0.145, y + 0.13)

# input crossing, da_n over on Metal3
sheet.box("Metal2", -0.13, Y_LOW_A - 0.13, 0.13, Y_LINE_B + 0.13)
sheet.device("via_stack", -0.6, Y_LOW_A, b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
sheet.device("via_stack", 0.6, Y_LINE_B, b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
sheet.box("Metal3", -0.745, Y_LOW_A - 0.13, 0.745, Y_LOW_A + 0.13)
sheet.box("Metal3", 0.47, Y_LOW_A - 0.13, 0.73, Y_LINE_B + 0.13)

# bias contact
sheet.device("via_stack", 0, Y_TAIL - 0.375, b_layer="GatPoly", t_layer="Metal2", vn_columns=1, vn_rows=1)
sheet.box("Metal1", -0.145, Y_TAIL - 0.54, 0.145, Y_TAIL - 0.21)
sheet.box("Metal2", -0.15, RING[0], 0.15, Y_TAIL - 0.275)

# rails
sheet.box("Metal1", -9.05, Y_GROUND[0], 9.05, Y_GROUND[1])
sheet.device("ntap1", -13.5, Y_SUPPLY[0], w="27u", l=f"{Y_SUPPLY[1] - Y_SUPPLY[0]:.2f}u")
sheet.box("Metal1", -13.5, Y_SUPPLY[0], 13.5, Y_SUPPLY[1])

# PMOS well and implant
well = U_OUTER + 0.81 + 0.31
sheet.box("NWell", -well, Y_P - 0.31, well, Y_WELL)
sheet.box("pSD", -(well - 0.13), Y_P - 0.3, well - 0.13, Y_P + 5.3)

# guard ring
inner = RING_U - RING_W
height = RING[1] - RING[0] - 2 * RING_W
sheet.device("ptap1", -RING_U, RING[0], w=f"{2 * RING_U:.2f}u", l=f"{RING_W}u")
sheet.device("ptap1", -RING_U, RING[1] - RING_W, w=f"{2 * RING_U:.2f}u", l=f"{RING_W}u")
sheet.device("ptap1", -RING_U, RING[0] + RING_W, w=f"{RING_W}u", l=f"{height:.2f}u")
sheet.device("ptap1", inner, RING[0] + RING_W, w=f"{RING_W}u", l=f"{height:.2f}u")
sheet.box("Metal1", -RING_U, RING[0], RING_U, RING[0] + RING_W)
sheet.box("Metal1", -RING_U, RING[1] - RING_W, RING_U, RING[1])
sheet.box("Metal1", -RING_U, RING[0], -inner, RING[1])
sheet.box("Metal1", inner, RING[0], RING_U, RING[1])

# ports
sheet.pin("Metal2", "da_n", -RING_U, Y_LINE_A - 0.13, -inner, Y_LINE_A + 0.13)
sheet.pin("Metal2", "da_p", inner, Y_LINE_A - 0.13, RING_U, Y_LINE_A + 0.13)
sheet.pin("Metal2", "bias", -0.15, RING[0], 0.15, RING[0] + RING_W)
sheet.pin("Metal1", "vss", -RING_U, RING[0], -RING_U + 2, RING[0] + RING_W)
sheet.pin("Metal1", "vdd", -13.5, Y_SUPPLY[0], -11.5, Y_SUPPLY[1])

print(sheet.write("build/gds/level_converter.gds"))
