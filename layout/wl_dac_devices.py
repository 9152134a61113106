import klayout.db as db

DBU = 0.001

# (layer, datatype), from the cifoutput section of sky130A.tech
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_pin": (69, 16),
    "met2_label": (69, 5),
}

# rules used below, nm
CONTACT = 170          # licon and mcon squares
VIA = 150              # via1 square
GATE_L = 150
SD = 290               # source or drain length: contact 170 with 60 to the gate and 60 to the edge
CONTACT_PITCH = 340    # licon 170 + licon.2 170
MCON_PITCH = 360       # mcon 170 + ct.2 190
STUB = 300             # met2 stub width: a via with 75 either side
PAD = 320              # met1 square under a stacked mcon and via
IMPLANT = 125          # nsdm / psdm enclosure of diff and tap
NWELL_ENCLOSURE = 180  # of p-diffusion and n-tap
ENDCAP = 130           # poly past diffusion (poly.8)


def um(value):
    """nm to um, without the float tail of a product."""
    return round(value * DBU, 3)


class _Pen:
    """Draws boxes, given in nm, into one cell."""

    def __init__(self, layout, name):
        if layout.dbu != DBU:
            raise ValueError(f"the layout's dbu is {layout.dbu}, these cells are drawn at {DBU}")
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def stack(self, x, y, licon=True, via=True):
        """licon, li, mcon, met1 and via1 centred on (x, y); li is the caller's."""
        if licon:
            self.square("licon", x, y, CONTACT)
        self.square("mcon", x, y, CONTACT)
        self.square("met1", x, y, PAD)
        if via:
            self.square("via", x, y, VIA)

    def pin(self, metal, name, x1, y1, x2, y2):
        """A port: pin shape over the drawn metal and a label at its centre."""
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        index = self.layout.layer(*LAYERS[f"{metal}_label"])
        self.cell.shapes(index).insert(db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))

    def contact_row(self, layer, x1, x2, y, pitch):
        """Squares of layer centred on y, spread evenly between x1 and x2 (their outer edges)."""
        count = (x2 - x1 - CONTACT) // pitch + 1
        start = x1 + (x2 - x1 - CONTACT - (count - 1) * pitch) // 2
        for k in range(count):
            left = start + k * pitch
            self.box(layer, left, y - CONTACT // 2, left + CONTACT, y + CONTACT // 2)

    def contact_column(self, x, y1, y2):
        """licon squares centred on x, spread evenly between y1 and y2 (their outer edges)."""
        count = (y2 - y1 - CONTACT) // CONTACT_PITCH + 1
        start = y1 + (y2 - y1 - CONTACT - (count - 1) * CONTACT_PITCH) // 2
        for k in range(count):
            bottom = start + k * CONTACT_PITCH
            self.box("licon", x - CONTACT // 2, bottom, x + CONTACT // 2, bottom + CONTACT)
        return start, start + (count - 1) * CONTACT_PITCH + CONTACT

    def tap_strip(self, x1, x2, y, implant):
        """A tap 290 nm tall centred on y with its licons, li, mcons, and its implant."""
        half = 145
        self.box("tap", x1, y - half, x2, y + half)
        self.box(implant, x1 - IMPLANT, y - half - IMPLANT, x2 + IMPLANT, y + half + IMPLANT)
        # licon.7: 120 of tap past the outer licons along the strip
        self.contact_row("licon", x1 + 120, x2 - 120, y, CONTACT_PITCH)
        self.box("li", x1 + 40, y - CONTACT // 2, x2 - 40, y + CONTACT // 2)
        self.contact_row("mcon", x1 + 120, x2 - 120, y, MCON_PITCH)


# wl_dac_driver
# The footprint is DRIVER_WIDTH by DRIVER_HEIGHT. The three rails and the n-well run on past both
# sides by half the gap of the array's pitch, so that neighbours at DRIVER_PITCH join into one rail
# and one well; nothing else leaves the footprint.
_DW, _DH = 5000, 5420
_PITCH = 5250
_OVER = (_PITCH - _DW) // 2
_RAIL = 480
_VSS_Y = (0, _RAIL)
_VREFN_Y = (900, 900 + _RAIL)
_VREFP_Y = (4855, 4855 + _RAIL)
_GATE_X = 2500
_FINGER_PITCH = SD + GATE_L
_IN_X, _IN_TOP = 1800, 3060
_OUT_X, _OUT_BOTTOM = 2720, 3840
_N_DIFF_Y = (1900, 2400)     # w = 0.5
_P_DIFF_Y = (3500, 4500)     # w = 1.0
_GATE_PAD_Y = 2900
_NWELL_BOTTOM = 3200
_PTAP_Y, _NTAP_Y = 270, 5095

DRIVER_WIDTH = um(_DW)
DRIVER_HEIGHT = um(_DH)
DRIVER_PITCH = um(_PITCH)
DRIVER_RAIL_X = (um(-_OVER), um(_DW + _OVER))
DRIVER_VSS_Y = tuple(map(um, _VSS_Y))
DRIVER_VREFN_Y = tuple(map(um, _VREFN_Y))
DRIVER_VREFP_Y = tuple(map(um, _VREFP_Y))
DRIVER_NWELL_Y = (um(_NWELL_BOTTOM), DRIVER_HEIGHT)
DRIVER_STUB_WIDTH = um(STUB)
# the met2 stubs: centre x, and y from the bottom edge (in) or to the top edge (out)
DRIVER_IN_X = um(_IN_X)
DRIVER_IN_Y = (0.0, um(_IN_TOP))
DRIVER_OUT_X = um(_OUT_X)
DRIVER_OUT_Y = (um(_OUT_BOTTOM), DRIVER_HEIGHT)


def _columns(fingers):
    """x of the contact columns across the gates, sources and drains alternating from a source."""
    left = _GATE_X - GATE_L // 2 - SD // 2
    return [left + k * _FINGER_PITCH for k in range(fingers + 1)]


def _transistor(pen, diff_y, fingers, source_to, drain_to, implant):
    """Diffusion, contacts and source and drain li of one transistor across the driver's gates.

    The sources' li runs on to source_to, and the first drain's to drain_to.
    """
    columns = _columns(fingers)
    left, right = columns[0] - SD // 2, columns[-1] + SD // 2
    bottom, top = diff_y
    pen.box("diff", left, bottom, right, top)
    pen.box(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    for index, x in enumerate(columns):
        first, last = pen.contact_column(x, bottom + 40, top - 40)
        to = source_to if index % 2 == 0 else drain_to if index == 1 else first
        # li.5: 80 past the contacts at both ends of the column
        pen.box("li", x - CONTACT // 2, min(first - 80, to), x + CONTACT // 2, max(last + 80, to))


def draw_driver(layout, name="wl_dac_driver", pull_up_fingers=1):
    """A bottom-plate driver: ports in, out (met2 stubs) and vss, vrefn, vrefp (met1 rails).

    The pull-down is one finger of 0.5 um, and the pull-up has fingers of 1 um each, which share
    its drains and sources from the left. Only the first finger's gate crosses both diffusions.
    """
    if layout.has_cell(name):
        return layout.cell(name)
    pen = _Pen(layout, name)
    gates = [_GATE_X + k * _FINGER_PITCH for k in range(pull_up_fingers)]
    columns = _columns(pull_up_fingers)
    if columns[-1] + SD // 2 + IMPLANT > _DW:
        raise ValueError(f"{name}: {pull_up_fingers} fingers do not fit in the driver's {_DW} nm")
    source_x, drain_x = columns[0], columns[1]

    # rails, substrate tap under vss, n-tap under vrefp
    for rail, (y1, y2) in (("vss", _VSS_Y), ("vrefn", _VREFN_Y), ("vrefp", _VREFP_Y)):
        pen.box("met1", -_OVER, y1, _DW + _OVER, y2)
        pen.pin("met1", rail, -_OVER, y1, _DW + _OVER, y2)
    pen.tap_strip(300, _DW - 300, _PTAP_Y, "psdm")
    pen.tap_strip(300, _DW - 300, _NTAP_Y, "nsdm")
    pen.box("nwell", -_OVER, _NWELL_BOTTOM, _DW + _OVER, _DH)

    # nmos: source down to vrefn, drain up to the pmos drain
    vrefn_y = sum(_VREFN_Y) // 2
    _transistor(pen, _N_DIFF_Y, 1, vrefn_y - 85, _P_DIFF_Y[1] - 40, "nsdm")
    pen.stack(source_x, vrefn_y, licon=False, via=False)
    # pmos: sources up into the n-tap's li, which vrefp contacts
    _transistor(pen, _P_DIFF_Y, pull_up_fingers, _NTAP_Y, _N_DIFF_Y[0] + 40, "psdm")

    # gates: the first through both, the others from the bar up through the pmos, and a contact
    # pad on the left between the diffusions
    pen.box("poly", _GATE_X - GATE_L // 2, _N_DIFF_Y[0] - ENDCAP, _GATE_X + GATE_L // 2, _P_DIFF_Y[1] + ENDCAP)
    for gate in gates[1:]:
        pen.box("poly", gate - GATE_L // 2, _GATE_PAD_Y - 165, gate + GATE_L // 2, _P_DIFF_Y[1] + ENDCAP)
    pen.box("poly", _IN_X - 165, _GATE_PAD_Y - 165, gates[-1] + GATE_L // 2, _GATE_PAD_Y + 165)
    pen.square("npc", _IN_X, _GATE_PAD_Y, CONTACT + 200)
    pen.box("li", _IN_X - 165, _GATE_PAD_Y - 85, _IN_X + 165, _GATE_PAD_Y + 85)
    pen.stack(_IN_X, _GATE_PAD_Y)
    pen.box("met2", _IN_X - STUB // 2, 0, _IN_X + STUB // 2, _IN_TOP)
    pen.pin("met2", "in", _IN_X - STUB // 2, 0, _IN_X + STUB // 2, _IN_TOP)

    # output: the pmos drains joined in met1, then up through the top edge from the first
    out_y = sum(_P_DIFF_Y) // 2
    drains = columns[1::2]
    for x in drains:
        pen.stack(x, out_y, licon=False, via=x == _OUT_X)
    if len(drains) > 1:
        pen.box("met1", drains[0] - PAD // 2, out_y - PAD // 2, drains[-1] + PAD // 2, out_y + PAD // 2)
    pen.box("met2", _OUT_X - STUB // 2, _OUT_BOTTOM, _OUT_X + STUB // 2, _DH)
    pen.pin("met2", "out", _OUT_X - STUB // 2, _OUT_BOTTOM, _OUT_X + STUB // 2, _DH)
    assert drain_x == _OUT_X and out_y - PAD // 2 == _OUT_BOTTOM
    return pen.cell


# wl_dac_reset
# One lvt nmos, drain up to the node pad in the top-left corner, source down to an li bar that
# carries vcm, gate out to a poly bar with the rst contact. The substrate tap runs along the
# bottom. Every shape lies inside RESET_WIDTH by RESET_HEIGHT.
_RW, _RH = 3000, 3000
_R_DIFF_Y = (1200, 1620)     # w = 0.42
_R_DIFF_LEFT = 155
_R_PTAP_Y = 270
_R_VCM_Y = 785
_R_BAR_Y = (1920, 2250)
_R_NODE_PAD = 600
_R_RST_X, _R_VCM_X, _R_VSS_X = 1500, 2200, 800
_R_RST_TOP = sum(_R_BAR_Y) // 2 + PAD // 2
_R_VCM_TOP = _R_VCM_Y + PAD // 2
_R_VSS_TOP = _R_PTAP_Y + PAD // 2
_LVTN_ENCLOSURE = 180

RESET_WIDTH = um(_RW)
RESET_HEIGHT = um(_RH)
RESET_STUB_WIDTH = um(STUB)
# the met2 stubs from the bottom edge: centre x and top y
RESET_RST_X, RESET_RST_TOP = um(_R_RST_X), um(_R_RST_TOP)
RESET_VCM_X, RESET_VCM_TOP = um(_R_VCM_X), um(_R_VCM_TOP)
RESET_VSS_X, RESET_VSS_TOP = um(_R_VSS_X), um(_R_VSS_TOP)
# the drain's met2 pad: (x1, y1, x2, y2) and its centre
RESET_NODE_PAD = (0.0, um(_RH - _R_NODE_PAD), um(_R_NODE_PAD), RESET_HEIGHT)
RESET_NODE_XY = (um(_R_NODE_PAD // 2), um(_RH - _R_NODE_PAD // 2))


def draw_reset(layout):
    """wl_dac_reset: ports rst, vcm, vss (met2 stubs from the bottom edge) and node (met2 pad)."""
    if layout.has_cell("wl_dac_reset"):
        return layout.cell("wl_dac_reset")
    pen = _Pen(layout, "wl_dac_reset")
    bottom, top = _R_DIFF_Y
    left = _R_DIFF_LEFT
    right = left + 2 * SD + GATE_L
    gate = (left + SD, right - SD)
    drain_x, source_x = left + SD // 2, right - SD // 2
    node_y = _RH - _R_NODE_PAD // 2
    assert drain_x == _R_NODE_PAD // 2

    pen.box("diff", left, bottom, right, top)
    pen.box("nsdm", left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    pen.box("lvtn", gate[0] - _LVTN_ENCLOSURE, bottom - _LVTN_ENCLOSURE, gate[1] + _LVTN_ENCLOSURE, top + _LVTN_ENCLOSURE)
    pen.box("poly", gate[0], bottom - ENDCAP, gate[1], _R_BAR_Y[0])
    for x in (drain_x, source_x):
        pen.contact_column(x, bottom + 40, top - 40)

    # drain li up to the corner pad, stacked contacts to met2
    pen.box("li", drain_x - CONTACT // 2, bottom, drain_x + CONTACT // 2, node_y + CONTACT // 2)
    pen.stack(drain_x, node_y, licon=False)
    pad = (0, _RH - _R_NODE_PAD, _R_NODE_PAD, _RH)
    pen.box("met2", *pad)
    pen.pin("met2", "node", *pad)

    # rst: poly bar from the gate to its contact
    bar_y = sum(_R_BAR_Y) // 2
    pen.box("poly", gate[0], _R_BAR_Y[0], _R_RST_X + 165, _R_BAR_Y[1])
    pen.square("npc", _R_RST_X, bar_y, CONTACT + 200)
    pen.box("li", _R_RST_X - 165, bar_y - 85, _R_RST_X + 165, bar_y + 85)
    pen.stack(_R_RST_X, bar_y)

    # vcm: source li down to a bar and across to its contact
    pen.box("li", source_x - CONTACT // 2, _R_VCM_Y - CONTACT // 2, source_x + CONTACT // 2, top)
    pen.box("li", source_x - CONTACT // 2, _R_VCM_Y - CONTACT // 2, _R_VCM_X + CONTACT // 2, _R_VCM_Y + CONTACT // 2)
    pen.stack(_R_VCM_X, _R_VCM_Y, licon=False)

    # vss: substrate tap along the bottom with a met1 strip over it
    pen.tap_strip(300, _RW - 300, _R_PTAP_Y, "psdm")
    pen.box("met1", 200, _R_PTAP_Y - 175, _RW - 200, _R_PTAP_Y + 175)
    pen.square("via", _R_VSS_X, _R_PTAP_Y, VIA)

    for name, x, top_y in (("rst", _R_RST_X, _R_RST_TOP), ("vcm", _R_VCM_X, _R_VCM_TOP), ("vss", _R_VSS_X, _R_VSS_TOP)):
        pen.box("met2", x - STUB // 2, 0, x + STUB // 2, top_y)
        pen.pin("met2", name, x - STUB // 2, 0, x + STUB // 2, top_y)
    return pen.cell
