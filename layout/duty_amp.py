# ------------------------------------------------------------------------------
# duty_amp.py   layout of the duty amplifier
# ------------------------------------------------------------------------------

from kit import Sheet

sheet = Sheet("duty_amp")

# ==============================================================================
# Floorplan (um)
# ==============================================================================

WIDTH   = 43.8
HEIGHT  = 40.0
RING    = 0.6

TAIL_Y  = 2.0       # tail row, 15 um fingers
PAIR_Y  = 19.0      # input pairs, 10 um and 7.5 um fingers
LOAD_Y  = 30.6      # rppd loads

# Metal2 straps across the rows, as (bottom, top)
VSS_BAND      = (2.4, 3.8)      # tail sources
LOW_BAND      = (9.0, 10.4)     # src_dac_p, tail_ana
HIGH_BAND     = (14.8, 16.2)    # tail_clk, src_dac_n
SOURCE_BAND   = (19.3, 20.7)    # pair sources
SOURCE_N_BAND = (21.0, 22.4)    # src_dac_n
DA_P_BAND     = (22.7, 24.1)
DA_N_BAND     = (24.4, 25.8)

SHORT = 0.13
LONG  = 1.0
GAP   = 0.21    # between diffusions


def um(value):
    return f"{round(value, 4):g}u"


def span(length, fingers):
    return round(fingers * (length + 0.38) + 0.3, 3)


def strip(x0, length, index):
    return round(x0 + 0.15 + index * (length + 0.38), 3)


def gate(x0, length, index):
    return round(x0 + 0.34 + length / 2 + index * (length + 0.38), 3)


def center(band):
    return round((band[0] + band[1]) / 2, 3)


def nmos(x, y, finger, length, fingers):
    sheet.device("nmos", x, y, w=um(finger * fingers), l=um(length), ng=str(fingers))


def via(bottom, top, x, y, columns=1, rows=1):
    sheet.device("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


def strap(band, x1, x2):
    sheet.box("Metal2", x1, band[0], x2, band[1])


def to_band(band, xs):
    for x in xs:
        via("Metal1", "Metal2", x, center(band), rows=3)


def riser(x, y1, y2):
    sheet.box("Metal3", x - 0.305, y1, x + 0.305, y2)


def gate_contact(x, edge, side, length, top="Metal2"):
    """Contact 0.35 um beyond the channel edge, above it for side +1 and below for -1.

    A short gate's contact gets a wider Metal1 pad, because the via stack's own is under the minimum area."""
    pad = round(edge + 0.35 * side, 3)
    half = length / 2 if length > 0.3 else 0.065
    sheet.box("GatPoly", x - half, edge, x + half, pad)
    via("GatPoly", top, x, pad, columns=2 if length > 0.3 else 1)
    if top == "Metal2" and length < 0.3:
        sheet.box("Metal1", x - 0.15, pad - 0.155, x + 0.15, pad + 0.155)
    return pad


def dummy_tie(strip_x, gate_x, edge, side):
    """Dummy gate contacted on Metal1 and tied to its outer strip."""
    pad = gate_contact(gate_x, edge, side, LONG if abs(gate_x - strip_x) > 0.5 else SHORT, "Metal1")
    sheet.box("Metal1", strip_x - 0.08, edge - 0.2 * side, strip_x + 0.08, pad + 0.08 * side)
    sheet.box("Metal1", strip_x - 0.08, pad - 0.08, gate_x, pad + 0.08)


# ==============================================================================
# Guard ring
# ==============================================================================

sheet.device("ptap1", 0, 0, w=um(WIDTH), l=um(RING))
sheet.device("ptap1", 0, HEIGHT - RING, w=um(WIDTH), l=um(RING))
sheet.device("ptap1", 0, RING, w=um(RING), l=um(HEIGHT - 2 * RING))
sheet.device("ptap1", WIDTH - RING, RING, w=um(RING), l=um(HEIGHT - 2 * RING))

# The Metal1 of each ptap1 stops short of its ends, so the corners are joined here.
for x in (0.17, WIDTH - 0.43):
    sheet.box("Metal1", x, 0.17, x + 0.26, 0.9)
    sheet.box("Metal1", x, HEIGHT - 0.9, x + 0.26, HEIGHT - 0.17)

# ==============================================================================
# Tails
# ==============================================================================
# One diffusion holds a dummy, xm_tail_clk (g1-g8), xm_tail_dac_p and
# xm_tail_dac_n as ABBA units (g9-g16) and a dummy. Sources are shared.

TAILS_X = 2.0
TAIL_ANA_X = 30.5
TAIL_EDGE = TAIL_Y + 15.0

nmos(TAILS_X, TAIL_Y, 15.0, LONG, 18)
nmos(TAIL_ANA_X, TAIL_Y, 10.0, LONG, 8)

# bias gates
for index in range(1, 17):
    gate_contact(gate(TAILS_X, LONG, index), TAIL_Y, -1, LONG)
for index in range(1, 7):
    gate_contact(gate(TAIL_ANA_X, LONG, index), TAIL_Y, -1, LONG)
sheet.box("Metal2", 0, TAIL_Y - 0.5, gate(TAIL_ANA_X, LONG, 6) + 0.35, TAIL_Y - 0.2)

# dummies
tail_ana_top = TAIL_Y + 10.0
dummy_tie(strip(TAILS_X, LONG, 0), gate(TAILS_X, LONG, 0), TAIL_EDGE, 1)
dummy_tie(strip(TAILS_X, LONG, 18), gate(TAILS_X, LONG, 17), TAIL_EDGE, 1)
dummy_tie(strip(TAIL_ANA_X, LONG, 0), gate(TAIL_ANA_X, LONG, 0), tail_ana_top, 1)
dummy_tie(strip(TAIL_ANA_X, LONG, 8), gate(TAIL_ANA_X, LONG, 7), tail_ana_top, 1)

# sources to vss
strap(VSS_BAND, RING / 2, WIDTH - RING / 2)
to_band(VSS_BAND, [strip(TAILS_X, LONG, i) for i in (0, 1, 3, 5, 7, 9, 11, 13, 15, 17, 18)])
to_band(VSS_BAND, [strip(TAIL_ANA_X, LONG, i) for i in (0, 1, 3, 5, 7, 8)])
via("Metal1", "Metal2", RING / 2, center(VSS_BAND), rows=3)
via("Metal1", "Metal2", WIDTH - RING / 2, center(VSS_BAND), rows=3)

# drains
strap(HIGH_BAND, strip(TAILS_X, LONG, 2) - 0.3, strip(TAILS_X, LONG, 8) + 0.3)
to_band(HIGH_BAND, [strip(TAILS_X, LONG, i) for i in (2, 4, 6, 8)])
strap(LOW_BAND, strip(TAILS_X, LONG, 10) - 0.3, 29.3)
to_band(LOW_BAND, [strip(TAILS_X, LONG, i) for i in (10, 16)])
strap(HIGH_BAND, strip(TAILS_X, LONG, 12) - 0.3, 29.3)
to_band(HIGH_BAND, [strip(TAILS_X, LONG, i) for i in (12, 14)])
strap(LOW_BAND, strip(TAIL_ANA_X, LONG, 2) - 0.3, strip(TAIL_ANA_X, LONG, 6) + 0.3)
to_band(LOW_BAND, [strip(TAIL_ANA_X, LONG, i) for i in (2, 4, 6)])

# ==============================================================================
# Degeneration resistor
# ==============================================================================
# The ends of xr_degen, 5.56 um apart, land on the src_dac_p and src_dac_n
# straps of the tail row.

DEGEN_X = 28.3
sheet.device("rppd", DEGEN_X, center(LOW_BAND) + 0.28, w="1u", l="5u")
via("Metal1", "Metal2", DEGEN_X + 0.5, center(LOW_BAND), columns=2)
via("Metal1", "Metal2", DEGEN_X + 0.5, center(LOW_BAND) + 5.56, columns=2)

# ==============================================================================
# Clock pair
# ==============================================================================
# Gates in BAAB order (A xm_clk_p, B xm_clk_n) centre both devices exactly.
# The six da_p strips include the two ends, and the analog pair gives da_n
# the extra strip back.

CLOCK_X = 3.22
PAIR_TOP = PAIR_Y + 10.0

clock_left = round(CLOCK_X - GAP - span(SHORT, 1), 3)
clock_right = round(CLOCK_X + span(SHORT, 20) + GAP, 3)

nmos(clock_left, PAIR_Y, 10.0, SHORT, 1)
nmos(CLOCK_X, PAIR_Y, 10.0, SHORT, 20)
nmos(clock_right, PAIR_Y, 10.0, SHORT, 1)

clock_a = [i for i in range(20) if i % 4 in (1, 2)]
clock_b = [i for i in range(20) if i % 4 in (0, 3)]
for index in clock_a:
    gate_contact(gate(CLOCK_X, SHORT, index), PAIR_TOP, 1, SHORT)
for index in clock_b:
    gate_contact(gate(CLOCK_X, SHORT, index), PAIR_Y, -1, SHORT)

# clock inputs from the left edge
sheet.box("Metal2", 0, PAIR_TOP + 0.2, gate(CLOCK_X, SHORT, 18) + 0.15, PAIR_TOP + 0.5)
sheet.box("Metal2", 0, PAIR_Y - 0.5, gate(CLOCK_X, SHORT, 19) + 0.15, PAIR_Y - 0.2)

# dummies held at tail_clk
dummy_tie(strip(clock_left, SHORT, 0), gate(clock_left, SHORT, 0), PAIR_Y, -1)
dummy_tie(strip(clock_right, SHORT, 1), gate(clock_right, SHORT, 0), PAIR_Y, -1)

clock_source = [strip(CLOCK_X, SHORT, i) for i in range(1, 20, 2)]
dummies = [strip(x0, SHORT, i) for x0 in (clock_left, clock_right) for i in (0, 1)]
strap(SOURCE_BAND, clock_left, clock_right + span(SHORT, 1))
to_band(SOURCE_BAND, clock_source + dummies)
to_band(DA_P_BAND, [strip(CLOCK_X, SHORT, i) for i in range(0, 21, 4)])
to_band(DA_N_BAND, [strip(CLOCK_X, SHORT, i) for i in range(2, 21, 4)])

# tail_clk up from the tail row
for x in (5.0, 8.5, 12.0):
    via("Metal2", "Metal3", x, center(HIGH_BAND), columns=2, rows=3)
    via("Metal2", "Metal3", x, center(SOURCE_BAND), columns=2, rows=3)
    riser(x, center(HIGH_BAND), center(SOURCE_BAND))

# ==============================================================================
# DAC pair
# ==============================================================================
# xm_dac_p and xm_dac_n have their own sources, so the ABBA units sit on
# separate diffusions: A (2 fingers), B (4 fingers), A (2 fingers).

DAC_TOP = PAIR_Y + 7.5

dac_left  = 16.5
dac_a1    = round(dac_left + span(SHORT, 1) + GAP, 3)
dac_b     = round(dac_a1 + span(SHORT, 2) + GAP, 3)
dac_a2    = round(dac_b + span(SHORT, 4) + GAP, 3)
dac_right = round(dac_a2 + span(SHORT, 2) + GAP, 3)

nmos(dac_left, PAIR_Y, 7.5, SHORT, 1)
nmos(dac_a1, PAIR_Y, 7.5, SHORT, 2)
nmos(dac_b, PAIR_Y, 7.5, SHORT, 4)
nmos(dac_a2, PAIR_Y, 7.5, SHORT, 2)
nmos(dac_right, PAIR_Y, 7.5, SHORT, 1)

for x0 in (dac_a1, dac_a2):
    for index in (0, 1):
        gate_contact(gate(x0, SHORT, index), DAC_TOP, 1, SHORT)
for index in range(4):
    gate_contact(gate(dac_b, SHORT, index), PAIR_Y, -1, SHORT)
sheet.box("Metal2", gate(dac_a1, SHORT, 0) - 0.15, DAC_TOP + 0.2, gate(dac_a2, SHORT, 1) + 0.15, DAC_TOP + 0.5)
sheet.box("Metal2", gate(dac_b, SHORT, 0) - 0.15, PAIR_Y - 0.5, gate(dac_b, SHORT, 3) + 0.15, PAIR_Y - 0.2)

# dummies, one on each source
dummy_tie(strip(dac_left, SHORT, 0), gate(dac_left, SHORT, 0), PAIR_Y, -1)
dummy_tie(strip(dac_right, SHORT, 1), gate(dac_right, SHORT, 0), PAIR_Y, -1)

strap(SOURCE_BAND, dac_left, dac_a2 + span(SHORT, 2))
to_band(SOURCE_BAND, [strip(dac_left, SHORT, i) for i in (0, 1)]
        + [strip(x0, SHORT, i) for x0 in (dac_a1, dac_a2) for i in (0, 2)])
strap(SOURCE_N_BAND, dac_b, dac_right + span(SHORT, 1))
to_band(SOURCE_N_BAND, [strip(dac_b, SHORT, i) for i in (0, 2, 4)] + [strip(dac_right, SHORT, i) for i in (0, 1)])
to_band(DA_P_BAND, [strip(dac_b, SHORT, i) for i in (1, 3)])
to_band(DA_N_BAND, [strip(x0, SHORT, 1) for x0 in (dac_a1, dac_a2)])

# sources up from the tail row
via("Metal2", "Metal3", 17.9, center(LOW_BAND), columns=2, rows=3)
via("Metal2", "Metal3", 17.9, center(SOURCE_BAND), columns=2, rows=3)
riser(17.9, center(LOW_BAND), center(SOURCE_BAND))
via("Metal2", "Metal3", 23.5, center(HIGH_BAND), columns=2, rows=3)
via("Metal2", "Metal3", 23.5, center(SOURCE_N_BAND), columns=2, rows=3)
riser(23.5, center(HIGH_BAND), center(SOURCE_N_BAND))

# ==============================================================================
# Analog pair
# ==============================================================================
# ABBA on one diffusion (A xm_ana_p, B xm_ana_n), da_n on both ends.

ANA_X = 34.62

ana_left = round(ANA_X - GAP - span(SHORT, 1), 3)
ana_right = round(ANA_X + span(SHORT, 4) + GAP, 3)

nmos(ana_left, PAIR_Y, 10.0, SHORT, 1)
nmos(ANA_X, PAIR_Y, 10.0, SHORT, 4)
nmos(ana_right, PAIR_Y, 10.0, SHORT, 1)

for index in (0, 3):
    gate_contact(gate(ANA_X, SHORT, index), PAIR_TOP, 1, SHORT)
for index in (1, 2):
    gate_contact(gate(ANA_X, SHORT, index), PAIR_Y, -1, SHORT)
sheet.box("Metal2", gate(ANA_X, SHORT, 0) - 0.15, PAIR_TOP + 0.2, 37.7, PAIR_TOP + 0.5)
sheet.box("Metal2", gate(ANA_X, SHORT, 1) - 0.15, PAIR_Y - 0.5, gate(ANA_X, SHORT, 2) + 0.15, PAIR_Y - 0.2)

# dummies held at tail_ana
dummy_tie(strip(ana_left, SHORT, 0), gate(ana_left, SHORT, 0), PAIR_Y, -1)
dummy_tie(strip(ana_right, SHORT, 1), gate(ana_right, SHORT, 0), PAIR_Y, -1)

strap(SOURCE_BAND, ana_left, ana_right + span(SHORT, 1))
to_band(SOURCE_BAND, [strip(ANA_X, SHORT, i) for i in (1, 3)]
        + [strip(x0, SHORT, i) for x0 in (ana_left, ana_right) for i in (0, 1)])
to_band(DA_P_BAND, [strip(ANA_X, SHORT, 2)])
to_band(DA_N_BAND, [strip(ANA_X, SHORT, i) for i in (0, 4)])

via("Metal2", "Metal3", 34.0, center(LOW_BAND), columns=2, rows=3)
via("Metal2", "Metal3", 34.0, center(SOURCE_BAND), columns=2, rows=3)
riser(34.0, center(LOW_BAND), center(SOURCE_BAND))

# ==============================================================================
# Outputs and loads
# ==============================================================================

strap(DA_P_BAND, strip(CLOCK_X, SHORT, 0) - 0.25, strip(ANA_X, SHORT, 2) + 0.25)
strap(DA_N_BAND, strip(CLOCK_X, SHORT, 2) - 0.25, strip(ANA_X, SHORT, 4) + 0.25)

LOAD_P_X = 3.77
LOAD_N_X = 9.17
DA_P_X = LOAD_P_X + 2.0
DA_N_X = LOAD_N_X + 2.0

sheet.device("rppd", LOAD_P_X, LOAD_Y, w="4u", l="7.2u")
sheet.device("rppd", LOAD_N_X, LOAD_Y, w="4u", l="7.2u")

via("Metal2", "Metal3", DA_P_X, center(DA_P_BAND), columns=2, rows=3)
via("Metal2", "Metal3", DA_N_X, center(DA_N_BAND), columns=2, rows=3)
via("Metal1", "Metal3", DA_P_X, LOAD_Y - 0.28, columns=3)
via("Metal1", "Metal3", DA_N_X, LOAD_Y - 0.28, columns=3)
riser(DA_P_X, center(DA_P_BAND), HEIGHT)
riser(DA_N_X, center(DA_N_BAND), HEIGHT)

# vdd on the top ends
vdd_y = LOAD_Y + 7.48
via("Metal1", "Metal2", DA_P_X, vdd_y, columns=3)
via("Metal1", "Metal2", DA_N_X, vdd_y, columns=3)
sheet.box("Metal2", LOAD_P_X, vdd_y - 0.15, LOAD_N_X + 4.0, vdd_y + 0.15)
sheet.box("Metal2", 8.17, vdd_y, 8.77, HEIGHT)

# ==============================================================================
# Control inputs up to the top edge
# ==============================================================================

for x, y in ((20.2, PAIR_Y - 0.35), (22.3, DAC_TOP + 0.35), (35.8, PAIR_Y - 0.35), (37.3, PAIR_TOP + 0.35)):
    via("Metal2", "Metal3", x, y, columns=2)
    sheet.box("Metal3", x - 0.25, y - 0.1, x + 0.25, HEIGHT)

# ==============================================================================
# Ports
# ==============================================================================

top = HEIGHT - RING
sheet.pin("Metal2", "clk_in_p", 0, PAIR_TOP + 0.2, RING, PAIR_TOP + 0.5)
sheet.pin("Metal2", "clk_in_n", 0, PAIR_Y - 0.5, RING, PAIR_Y - 0.2)
sheet.pin("Metal2", "bias",     0, TAIL_Y - 0.5, RING, TAIL_Y - 0.2)
sheet.pin("Metal3", "vdac_n",   19.95, top, 20.45, HEIGHT)
sheet.pin("Metal3", "vdac_p",   22.05, top, 22.55, HEIGHT)
sheet.pin("Metal3", "vctrl_n",  35.55, top, 36.05, HEIGHT)
sheet.pin("Metal3", "vctrl_p",  37.05, top, 37.55, HEIGHT)
sheet.pin("Metal3", "da_p",     DA_P_X - 0.25, top, DA_P_X + 0.25, HEIGHT)
sheet.pin("Metal3", "da_n",     DA_N_X - 0.25, top, DA_N_X + 0.25, HEIGHT)
sheet.pin("Metal2", "vdd",      8.17, top, 8.77, HEIGHT)
sheet.pin("Metal1", "vss",      20.0, 0.17, 22.0, 0.43)

sheet.write("build/gds/duty_amp.gds")
