"""Draws rxcore (LNA, the eight mixer switches and the four final LO drivers) into build/gds/rxcore.gds."""

import sys
from pathlib import Path

import klayout.db as db

# device sizes, from cells/lna.spice, mixer.spice and lo_final.spice
PAIR_W, PAIR_L = 1.71, 0.18
PAIR_ROWS = 5
PAIR_UNITS = 14                 # two-finger units a row, outp and outn alternating
REPLICA_ROWS = (1, 3)           # one replica unit at each end of these rows
SWITCH_W, SWITCH_L = 8.0, 0.15
DRIVER_NW, DRIVER_PW, DRIVER_L = 8.5, 20.0, 0.15
NMIRROR_W, NMIRROR_L = 10.0, 2.0
PMIRROR_W, PMIRROR_L = 40.0, 1.0
PMIRROR_FINGER_W = PMIRROR_W / 2   # each device is one two-finger unit
PMIRROR_DIODES, PMIRROR_OUTPUTS = 2, 8
GATE_RES = (0.35, 19.6)
CM_RES = (0.35, 40.0)
CM_SEGMENTS = 2
UP_RES = (5.73, 11.55)
UP_RES_COUNT = 2
DOWN_RES = (1.41, 7.18)
MIM_W, MIM_L = 2.5, 2.5

# process rules used below (um)
GRID = 0.005
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20)}
SD = 0.30                       # source/drain strip, one contact column
SD_SWITCH = 0.29
ENDCAP = 0.13
BAR = 0.33                      # poly bar that carries the gate contacts
BAR_GAP = 0.21
TAP = 0.29
RES_HEAD = 2.08
RES_SPACE = 0.48
RPM_MARGIN_X, RPM_MARGIN_Y = 0.46, 0.2
MIM_PLATE_MARGIN = 0.2

# placement (um)
ROW_PITCH = PAIR_W + 2 * (ENDCAP + BAR_GAP + BAR + 0.30 + TAP / 2)
BANK_GAP = 2.4                  # pair array edge to the first resistor
SIDE_LINE = 1.3                 # vbias lines beside the pair array
TRUNK_OUT, TRUNK_IN = 1.0, 5.0  # met3 trunks, from the array's centre line
TRUNK_OUT_W, TRUNK_IN_W = 0.6, 0.6
SWITCH_GAP = 1.0
CHAIN_GAP = 0.8
TRACK_PITCH, TRACK_W = 0.8, 0.4
BUS = 0.3                       # shared-node buses in met2
BUS_LOW, BUS_HIGH = 0.23, 1.48  # outp and outn buses in a pair row, from the diffusion's lower edge
M4_W = 0.5
SUPPLY_W = 2.0                  # vdd in met3 down both outer edges
VSS_COLUMN_W = 0.8              # met1 over the pair array's end tap columns
DRIVER_PITCH = 2.8
MIM_OFFSET = 4.6                # capacitor centres from the array's centre line

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL_PURPOSE = 5


def snap(value):
    return round(round(value / GRID) * GRID, 6)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        target = self.layout.layer(number, LABEL_PURPOSE)
        self.cell.shapes(target).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2):
        """As many cuts as fit inside the box, centred. Returns their centres."""
        size, space = CUT[layer]
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
        centres = []
        for i in range(nx):
            for j in range(ny):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
                centres.append((x, y))
        return centres

    # contact stacks

    def sd_column(self, xc, y1, y2, strap=True):
        """Contacts on a diffusion strip, up to a met1 strap unless strap is false. Returns the top box."""
        centres = self.cuts("licon", xc - 0.085, y1 + 0.06, xc + 0.085, y2 - 0.06)
        ys = [y for _, y in centres]
        li = self.box("li", xc - 0.085, min(ys) - 0.165, xc + 0.085, max(ys) + 0.165)
        if not strap:
            return li
        centres = self.cuts("mcon", xc - 0.085, li[1], xc + 0.085, li[3])
        ys = [y for _, y in centres]
        return self.box("met1", xc - 0.13, min(ys) - 0.145, xc + 0.13, max(ys) + 0.145)

    def li_to_met1(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        return self.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via1_array(self, x1, y1, x2, y2):
        self.cuts("via1", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)

    def via2_array(self, x1, y1, x2, y2):
        self.cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)

    def via3_array(self, x1, y1, x2, y2):
        self.cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)

    def poly_contact_bar(self, x1, x2, yc, contacts):
        """A horizontal poly bar with licons at the given x, strapped in li along its length."""
        self.box("poly", x1, yc - BAR / 2, x2, yc + BAR / 2)
        for x in contacts:
            self.box("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        self.box("npc", min(x1, min(contacts) - 0.185), yc - 0.185, max(x2, max(contacts) + 0.185), yc + 0.185)
        return self.box("li", min(x1, min(contacts) - 0.165), yc - 0.085, max(x2, max(contacts) + 0.165), yc + 0.085)

    def tap_stripe(self, x1, y1, x2, y2, implant="psdm", metal=0.4):
        """Substrate or well tap with its li and met1 rail."""
        self.box("tap", x1, y1, x2, y2)
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        if (x2 - x1) > (y2 - y1):
            self.cuts("licon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06)
            li = self.box("li", x1 + 0.04, yc - 0.085, x2 - 0.04, yc + 0.085)
            self.cuts("mcon", li[0] + 0.03, li[1], li[2] - 0.03, li[3])
            return self.box("met1", x1, yc - metal / 2, x2, yc + metal / 2)
        self.cuts("licon", x1 + 0.06, y1 + 0.12, x2 - 0.06, y2 - 0.12)
        li = self.box("li", xc - 0.085, y1 + 0.04, xc + 0.085, y2 - 0.04)
        self.cuts("mcon", li[0], li[1] + 0.03, li[2], li[3] - 0.03)
        return self.box("met1", xc - metal / 2, y1, xc + metal / 2, y2)

    def tap_column(self, x1, y1, x2, y2, metal=TAP):
        """Tap between two horizontal stripes, which it overlaps in tap, li and met1."""
        self.box("tap", x1, y1 - 0.01, x2, y2 + 0.01)
        self.box("psdm", x1 - 0.125, y1, x2 + 0.125, y2)
        self.cuts("licon", x1 + 0.06, y1 + 0.2, x2 - 0.06, y2 - 0.2)
        xc = (x1 + x2) / 2
        self.box("li", xc - 0.085, y1 - 0.1, xc + 0.085, y2 + 0.1)
        self.cuts("mcon", xc - 0.085, y1 + 0.25, xc + 0.085, y2 - 0.25)
        return self.box("met1", xc - metal / 2, y1 - 0.1, xc + metal / 2, y2 + 0.1)

    # devices

    def mos_row(self, x0, y0, width, length, gates, sd=SD, bare=()):
        """Diffusion with shared source/drain strips. Returns gate left edges, strip centres and the diffusion's end."""
        pitch = length + sd
        x_end = x0 + gates * pitch + sd
        self.box("diff", x0, y0, x_end, y0 + width)
        gate_x = [snap(x0 + sd + i * pitch) for i in range(gates)]
        strip_x = [snap(x0 + sd / 2 + i * pitch) for i in range(gates + 1)]
        for index, x in enumerate(strip_x):
            self.sd_column(x, y0, y0 + width, index not in bare)
        return gate_x, strip_x, x_end

    def resistor(self, x, y, width, length):
        """res_high_po strip from (x, y) up, body of the given length. Returns the bottom and top met1 heads."""
        top = y + length
        self.box("poly", x, y - RES_HEAD, x + width, top + RES_HEAD)
        self.box("polyres", x, y, x + width, top)
        self.box("npc", x - 0.095, y - RES_HEAD - 0.095, x + width + 0.095, top + RES_HEAD + 0.095)
        heads = []
        for start in (y - RES_HEAD + 0.08, top):
            slots = max(1, int((width - 0.16 - 0.19) / 0.71 + 1e-6) + 1) if width > 0.5 else 1
            span = (slots - 1) * 0.71
            for k in range(slots):
                xc = x + width / 2 - span / 2 + k * 0.71
                self.box("licon", xc - 0.095, start, xc + 0.095, start + 2.0)
            li = self.box("li", x, start - 0.08, x + width, start + 2.08)
            inset = 0.02 if width > 0.5 else 0.0
            self.cuts("mcon", li[0] + inset, li[1] + 0.08, li[2] - inset, li[3] - 0.08)
            heads.append(self.box("met1", x + max(0.05, inset), start - 0.055, x + width - max(0.05, inset), start + 2.055))
        return heads

    def mim(self, xc, yc, width, length):
        """cap_mim_m3_1 centred at (xc, yc). Returns the bottom plate (met3) and top plate (met4) boxes."""
        plate = self.box("met3", xc - width / 2 - MIM_PLATE_MARGIN, yc - length / 2 - MIM_PLATE_MARGIN,
                         xc + width / 2 + MIM_PLATE_MARGIN, yc + length / 2 + MIM_PLATE_MARGIN)
        self.box("capm", xc - width / 2, yc - length / 2, xc + width / 2, yc + length / 2)
        top = self.box("met4", xc - width / 2 + 0.2, yc - length / 2 + 0.2, xc + width / 2 - 0.2, yc + length / 2 - 0.2)
        self.via3_array(top[0], top[1], top[2], top[3])
        return plate, top


def pair_array(d):
    """Interdigitated LNA pair with replica and dummy units, in rows joined by met3 trunks."""
    units = 4 + PAIR_UNITS
    gates = 2 * units
    width = gates * PAIR_L + (gates + 1) * SD
    centre = width / 2
    bar_offset = ENDCAP + BAR_GAP + BAR / 2
    tap_offset = bar_offset + BAR / 2 + 0.30 + TAP / 2
    tap_left, tap_right = -0.40 - TAP, width + 0.40 + TAP
    nets = {"vbias_left": [], "vbias_right": []}
    rails = {"inp": [], "inn": [], "outp": [], "outn": []}

    for row in range(PAIR_ROWS):
        y0 = row * ROW_PITCH
        top = y0 + PAIR_W
        kinds = ["tie", "replica" if row in REPLICA_ROWS else "tie"]
        pattern = ["p", "n"] if row % 2 == 0 else ["n", "p"]
        kinds += [pattern[k % 2] for k in range(PAIR_UNITS)]
        kinds += [kinds[1], "tie"]
        # Pair drains keep only li along the finger, with one met1 pad at their bus, because full
        # met1 straps beside the source straps added about 10 fF to each side of the shared node.
        drains = [2 * unit + 1 for unit, kind in enumerate(kinds) if kind in ("p", "n")]
        gate_x, strip_x, _ = d.mos_row(0, y0, PAIR_W, PAIR_L, gates, bare=drains)
        d.box("nsdm", -0.125, y0 - 0.125, width + 0.125, top + 0.125)

        first_pair, last_pair = 2, units - 3
        bar_left, bar_right = gate_x[2 * first_pair] - 0.08, gate_x[2 * last_pair + 1] + PAIR_L + 0.08
        top_bar, bottom_bar = top + bar_offset, y0 - bar_offset
        top_contacts = [gate_x[2 * u + k] + PAIR_L / 2 for u, kind in enumerate(kinds) if kind == "p" for k in (0, 1)]
        bottom_contacts = [gate_x[2 * u + k] + PAIR_L / 2 for u, kind in enumerate(kinds) if kind == "n" for k in (0, 1)]
        d.poly_contact_bar(bar_left, bar_right, top_bar, top_contacts)
        d.poly_contact_bar(bar_left, bar_right, bottom_bar, bottom_contacts)

        for unit, kind in enumerate(kinds):
            middle = strip_x[2 * unit + 1]
            for k in (0, 1):
                gx = gate_x[2 * unit + k]
                low = bottom_bar - BAR / 2 if kind == "n" else y0 - ENDCAP
                high = top_bar + BAR / 2 if kind in ("p", "tie", "replica") else top + ENDCAP
                d.box("poly", gx, low, gx + PAIR_L, high)
            if kind in ("tie", "replica"):
                # dummies and the replica diode tie their gates to the middle strip
                d.box("poly", gate_x[2 * unit], top_bar - BAR / 2, gate_x[2 * unit + 1] + PAIR_L, top_bar + BAR / 2)
                d.box("licon", middle - 0.085, top_bar - 0.085, middle + 0.085, top_bar + 0.085)
                d.box("li", middle - 0.085, top - 0.2, middle + 0.085, top_bar + 0.165)
                d.box("npc", middle - 0.185, top_bar - 0.185, middle + 0.185, top_bar + 0.185)
            if kind in ("p", "n"):
                for bar in (top_bar, bottom_bar):
                    d.li_to_met1(middle, bar)
                    d.via1(middle, bar)
                bus = y0 + (BUS_LOW if kind == "p" else BUS_HIGH)
                d.li_to_met1(middle, bus)
                d.via1(middle, bus)
            elif kind == "replica":
                d.via1(middle, y0 + PAIR_W / 2)
                side = "vbias_left" if unit < units / 2 else "vbias_right"
                far = -SIDE_LINE if side == "vbias_left" else width + SIDE_LINE
                d.box("met2", middle, y0 + PAIR_W / 2 - 0.15, far, y0 + PAIR_W / 2 + 0.15)
                nets[side].append(y0 + PAIR_W / 2)

        # sources and tied units run to the vss rails
        for index, x in enumerate(strip_x):
            unit = index // 2
            grounded = index % 2 == 0 or kinds[unit] == "tie"
            if grounded:
                d.box("met1", x - 0.13, y0 - tap_offset, x + 0.13, top + tap_offset)

        # met2 rails and drain buses over the pair units
        rail_left = strip_x[2 * first_pair + 1] - 0.3
        rail_right = strip_x[2 * last_pair + 1] + 0.3
        rails["inp"].append(d.box("met2", rail_left, top_bar - 0.2, rail_right, top_bar + 0.2))
        rails["inn"].append(d.box("met2", rail_left, bottom_bar - 0.2, rail_right, bottom_bar + 0.2))
        rails["outp"].append(d.box("met2", rail_left, y0 + BUS_LOW - BUS / 2, rail_right, y0 + BUS_LOW + BUS / 2))
        rails["outn"].append(d.box("met2", rail_left, y0 + BUS_HIGH - BUS / 2, rail_right, y0 + BUS_HIGH + BUS / 2))

    # tap grid: a stripe between rows and a column at each end
    stripes = [-tap_offset] + [row * ROW_PITCH + PAIR_W + tap_offset for row in range(PAIR_ROWS)]
    vss_rails = []
    for y in stripes:
        vss_rails.append(d.tap_stripe(tap_left, y - TAP / 2, tap_right, y + TAP / 2))
    for x in (tap_left, tap_right - TAP):
        for low, high in zip(stripes, stripes[1:]):
            d.tap_column(x, low + TAP / 2, x + TAP, high - TAP / 2)
    d.box("met1", tap_left + TAP - VSS_COLUMN_W, stripes[0] - TAP / 2, tap_left + TAP, stripes[-1] + TAP / 2)
    d.box("met1", tap_right - TAP, stripes[0] - TAP / 2, tap_right - TAP + VSS_COLUMN_W, stripes[-1] + TAP / 2)

    # met3 trunks
    bottom, top = stripes[0], stripes[-1]
    trunks = {}
    for name, offset, wide in (("inp", -TRUNK_IN, TRUNK_IN_W), ("outp", -TRUNK_OUT, TRUNK_OUT_W),
                               ("outn", TRUNK_OUT, TRUNK_OUT_W), ("inn", TRUNK_IN, TRUNK_IN_W)):
        x = centre + offset
        trunks[name] = [x - wide / 2, x + wide / 2]
        d.box("met3", x - wide / 2, bottom, x + wide / 2, top)
        for rail in rails[name]:
            d.via2_array(x - wide / 2, rail[1], x + wide / 2, rail[3])
    return {"width": width, "centre": centre, "bottom": bottom - TAP / 2, "top": top + TAP / 2, "trunks": trunks,
            "vss_rails": vss_rails, "vbias": nets, "tap_left": tap_left, "tap_right": tap_right}


def switch_array(d, centre, y0):
    """Eight switches in four chains, ordered so that every phase's pair shares the row's centre."""
    chains = [("bip", ["g0", "g180"]), ("bqp", ["g90", "g270"]), ("bqn", ["g270", "g90"]), ("bin", ["g180", "g0"])]
    chain_width = 4 * SWITCH_L + 5 * SD_SWITCH
    total = 4 * chain_width + 3 * CHAIN_GAP
    left = centre - total / 2
    top = y0 + SWITCH_W
    pad_y = top + ENDCAP + BAR_GAP + BAR / 2
    tracks = {f"g{phase}": pad_y + 1.0 + k * TRACK_PITCH for k, phase in enumerate((0, 90, 180, 270))}
    outp_y, outn_y, bb_y = y0 + 2.6, y0 + 5.4, y0 + 0.5
    bb_boxes = {}
    for index, (bb, phases) in enumerate(chains):
        x0 = left + index * (chain_width + CHAIN_GAP)
        gate_x, strip_x, x_end = d.mos_row(x0, y0, SWITCH_W, SWITCH_L, 4, sd=SD_SWITCH)
        d.box("nsdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, top + 0.125)
        for g in gate_x:
            d.box("poly", g, y0 - ENDCAP, g + SWITCH_L, pad_y + BAR / 2)
        for k, phase in enumerate(phases):
            middle = strip_x[2 * k + 1]
            d.box("poly", gate_x[2 * k], pad_y - BAR / 2, gate_x[2 * k + 1] + SWITCH_L, pad_y + BAR / 2)
            d.box("licon", middle - 0.085, pad_y - 0.085, middle + 0.085, pad_y + 0.085)
            d.box("npc", middle - 0.185, pad_y - 0.185, middle + 0.185, pad_y + 0.185)
            d.box("li", middle - 0.165, pad_y - 0.085, middle + 0.165, pad_y + 0.085)
            d.li_to_met1(middle, pad_y)
            d.box("met1", middle - 0.13, pad_y, middle + 0.13, tracks[phase] + 0.17)
            d.via1(middle, tracks[phase])
            d.via1(middle, outp_y if k == 0 else outn_y)
        for k in (0, 2, 4):
            d.via1(strip_x[k], bb_y)
        bb_boxes[bb] = d.box("met2", strip_x[0] - 0.13, bb_y - BUS / 2, strip_x[4] + 0.13, bb_y + BUS / 2)
    right = left + total
    buses = {"outp": d.box("met2", left, outp_y - BUS / 2, right, outp_y + BUS / 2),
             "outn": d.box("met2", left, outn_y - BUS / 2, right, outn_y + BUS / 2)}
    for phase, y in tracks.items():
        d.box("met2", left - 0.2, y - TRACK_W / 2, right + 0.2, y + TRACK_W / 2)
    return {"left": left, "right": right, "tracks": tracks, "buses": buses, "bb": bb_boxes, "top": max(tracks.values()) + TRACK_W / 2}


def drivers(d, centre, y0, tracks):
    """Four final inverters above the gate tracks, nfets below, pfets in the n-well above."""
    tap_y = y0
    nfet_y = tap_y + TAP / 2 + 0.30 + BAR + BAR_GAP + ENDCAP
    pfet_y = nfet_y + DRIVER_NW / 2 + 1.0
    pfet_top = pfet_y + DRIVER_PW / 2
    ntap_y = pfet_top + ENDCAP + 0.30 + TAP / 2
    bar_y = nfet_y - ENDCAP - BAR_GAP - BAR / 2
    width = 2 * DRIVER_L + 3 * SD_SWITCH
    xs = [centre + (k - 1.5) * DRIVER_PITCH - width / 2 for k in range(4)]
    left, right = xs[0] - 1.0, xs[-1] + width + 1.0
    vss = d.tap_stripe(left, tap_y - TAP / 2, right, tap_y + TAP / 2)
    vdd = d.tap_stripe(left, ntap_y - TAP / 2, right, ntap_y + TAP / 2, implant="nsdm", metal=0.8)
    d.box("nwell", left - 0.4, pfet_y - 0.6, right + 0.4, ntap_y + TAP / 2 + 0.4)
    for x0, phase in zip(xs, (0, 90, 180, 270)):
        ngate, nstrip, n_end = d.mos_row(x0, nfet_y, DRIVER_NW / 2, DRIVER_L, 2, sd=SD_SWITCH)
        pgate, pstrip, _ = d.mos_row(x0, pfet_y, DRIVER_PW / 2, DRIVER_L, 2, sd=SD_SWITCH)
        d.box("nsdm", x0 - 0.125, nfet_y - 0.125, n_end + 0.125, nfet_y + DRIVER_NW / 2 + 0.125)
        d.box("psdm", x0 - 0.125, pfet_y - 0.125, n_end + 0.125, pfet_top + 0.125)
        for g in ngate:
            d.box("poly", g, bar_y - BAR / 2, g + DRIVER_L, pfet_top + ENDCAP)
        middle = nstrip[1]
        d.poly_contact_bar(ngate[0], ngate[1] + DRIVER_L, bar_y, [middle])
        d.li_to_met1(middle, bar_y)
        d.via1(middle, bar_y)
        stub = d.box("met2", middle - 0.13, bar_y - 0.16, middle + 0.6, bar_y + 0.16)
        d.label("met2", f"d{phase}", (stub[0] + stub[2]) / 2, bar_y)
        for x in (nstrip[0], nstrip[2]):
            d.box("met1", x - 0.13, tap_y, x + 0.13, nfet_y + 0.2)
        for x in (pstrip[0], pstrip[2]):
            d.box("met1", x - 0.13, pfet_top - 0.2, x + 0.13, ntap_y)
        d.box("met1", middle - 0.13, nfet_y + 0.1, middle + 0.13, pfet_y + 0.2)
        # output down to its gate track in met3
        joint = nfet_y + DRIVER_NW / 2 + 0.5
        d.via1(middle, joint)
        d.via2(middle, joint)
        d.box("met3", middle - 0.2, tracks[f"g{phase}"] - 0.25, middle + 0.2, joint + 0.25)
        d.via2(middle, tracks[f"g{phase}"])
    return {"vss": vss, "vdd": vdd, "top": ntap_y + TAP / 2 + 0.4, "left": left, "right": right}


def load_banks(d, pair):
    """Resistor banks beside the pair: outp's on the left, outn's mirrored on the right."""
    centre = pair["centre"]
    strips = [("dummy", GATE_RES), ("gate", GATE_RES), ("cm_far", (CM_RES[0], CM_RES[1] / CM_SEGMENTS)),
              ("cm_near", (CM_RES[0], CM_RES[1] / CM_SEGMENTS)), ("down", DOWN_RES)] + \
             [("up", UP_RES)] * UP_RES_COUNT + [("dummy", (DOWN_RES[0], UP_RES[1]))]
    inner = -SIDE_LINE - BANK_GAP
    tall = max(length for _, (_, length) in strips)
    found = {}
    for side, sign in (("p", 1), ("n", -1)):
        def at(x):
            return x if sign > 0 else 2 * centre - x

        heads, x = [], inner
        for kind, (width, length) in strips:
            x_left = x - width
            bottom, top = d.resistor(min(at(x_left), at(x)), 0.0, width, length)
            heads.append((kind, bottom, top))
            x = x_left - RES_SPACE
        outer = x + RES_SPACE
        d.box("rpm", at(outer - RPM_MARGIN_X), -RES_HEAD - RPM_MARGIN_Y, at(inner + RPM_MARGIN_X), tall + RES_HEAD + RPM_MARGIN_Y)
        d.box("psdm", at(outer - RPM_MARGIN_X), -RES_HEAD - RPM_MARGIN_Y, at(inner + RPM_MARGIN_X), tall + RES_HEAD + RPM_MARGIN_Y)

        # vss bus under the bank, joined to the pair array's bottom rail
        bus_y = -RES_HEAD - RPM_MARGIN_Y - 0.6
        d.box("met1", at(outer - RPM_MARGIN_X), bus_y - 0.3, at(pair["tap_left"] + TAP), bus_y + 0.3)
        column = pair["tap_left"] if sign > 0 else pair["tap_right"] - TAP
        d.box("met1", column, bus_y - 0.3, column + TAP, pair["bottom"] + 0.2)

        kinds = {}
        for kind, bottom, top in heads:
            kinds.setdefault(kind, []).append((bottom, top))
        # dummies: both ends to vss
        for bottom, top in kinds["dummy"]:
            xc = (bottom[0] + bottom[2]) / 2
            d.box("met1", xc - 0.125, bus_y, xc + 0.125, top[3])
        # outp strap across the bottom heads of the near cm segment, down and up resistors
        joined = [b for kind, b, _ in heads if kind in ("cm_near", "down", "up")]
        strap = d.box("met1", min(b[0] for b in joined), -RES_HEAD + 0.4, max(b[2] for b in joined), -RES_HEAD + 1.0)
        # down resistor's top to the outer dummy (vss), over the up resistors' bodies
        down_top = kinds["down"][0][1]
        dummy_top = kinds["dummy"][1][1]
        y = (down_top[1] + down_top[3]) / 2
        d.box("met1", min(down_top[0], dummy_top[0]), y - 0.3, max(down_top[2], dummy_top[2]), y + 0.3)
        # cm segments joined at the top
        far_top, near_top = kinds["cm_far"][0][1], kinds["cm_near"][0][1]
        d.box("met1", min(far_top[0], near_top[0]), far_top[3] - 0.6, max(far_top[2], near_top[2]), far_top[3] - 0.1)
        found[side] = {"strap": strap, "gate": kinds["gate"][0], "inner_dummy": kinds["dummy"][0],
                       "cm_far": kinds["cm_far"][0], "up": kinds["up"], "outer": at(outer - RPM_MARGIN_X)}
    return found


def mirrors(d, centre, y0, side_line):
    """pfet mirror (diodes in the middle) above the drivers, nfet mirror to its left."""
    units = PMIRROR_DIODES + PMIRROR_OUTPUTS
    kinds = ["out"] * (PMIRROR_OUTPUTS // 2) + ["diode"] * PMIRROR_DIODES + ["out"] * (PMIRROR_OUTPUTS // 2)
    gates = 2 * units
    width = gates * PMIRROR_L + (gates + 1) * SD
    x0 = centre - width / 2
    bar_y = y0 + BAR / 2
    row_y = bar_y + BAR / 2 + BAR_GAP + ENDCAP
    top = row_y + PMIRROR_FINGER_W
    gate_x, strip_x, x_end = d.mos_row(x0, row_y, PMIRROR_FINGER_W, PMIRROR_L, gates)
    d.box("psdm", x0 - 0.125, row_y - 0.125, x_end + 0.125, top + 0.125)
    for g in gate_x:
        d.box("poly", g, bar_y - BAR / 2, g + PMIRROR_L, top + ENDCAP)
    d.poly_contact_bar(gate_x[0], gate_x[-1] + PMIRROR_L, bar_y, [g + PMIRROR_L / 2 for g in gate_x])
    ntap_y = top + ENDCAP + 0.30 + TAP / 2
    vdd = d.tap_stripe(x0 - 0.6, ntap_y - TAP / 2, x_end + 0.6, ntap_y + TAP / 2, implant="nsdm", metal=0.8)
    d.box("nwell", x0 - 1.0, y0 - 1.2, x_end + 1.0, ntap_y + TAP / 2 + 0.4)
    vbias_y, pdiode_y = row_y + 5.0, row_y + 10.0
    for index, x in enumerate(strip_x):
        if index % 2 == 0:
            d.box("met1", x - 0.13, y0 - 0.9, x + 0.13, ntap_y)
            continue
        kind = kinds[index // 2]
        if kind == "diode":
            d.box("met1", x - 0.13, bar_y - 0.17, x + 0.13, row_y + 0.5)
            d.box("mcon", x - 0.085, bar_y - 0.085, x + 0.085, bar_y + 0.085)
            d.via1(x, pdiode_y)
        else:
            d.via1(x, vbias_y)
    diode_x = [strip_x[2 * u + 1] for u, kind in enumerate(kinds) if kind == "diode"]
    d.box("met2", min(side_line[0], strip_x[1]) - 0.2, vbias_y - 0.3, max(side_line[1], strip_x[-2]) + 0.2, vbias_y + 0.3)

    # nfet mirror: ibias diode, then the two outputs into pdiode
    nx0 = x0 - 3.0 - (3 * NMIRROR_L + 4 * SD)
    ny0 = row_y
    ngate, nstrip, nx_end = d.mos_row(nx0, ny0, NMIRROR_W, NMIRROR_L, 3)
    d.box("nsdm", nx0 - 0.125, ny0 - 0.125, nx_end + 0.125, ny0 + NMIRROR_W + 0.125)
    nbar = ny0 + NMIRROR_W + ENDCAP + BAR_GAP + BAR / 2
    for g in ngate:
        d.box("poly", g, ny0 - ENDCAP, g + NMIRROR_L, nbar + BAR / 2)
    d.poly_contact_bar(ngate[0], ngate[-1] + NMIRROR_L, nbar, [g + NMIRROR_L / 2 for g in ngate])
    d.box("met1", nstrip[0] - 0.13, ny0 + NMIRROR_W - 0.3, nstrip[0] + 0.13, nbar + 0.17)
    d.box("mcon", nstrip[0] - 0.085, nbar - 0.085, nstrip[0] + 0.085, nbar + 0.085)
    d.box("li", nstrip[0] - 0.085, nbar - 0.085, ngate[0] + NMIRROR_L / 2, nbar + 0.085)
    d.label("met1", "ibias", nstrip[0], ny0 + NMIRROR_W / 2)
    ptap_y = ny0 - 0.8
    nvss = d.tap_stripe(nx0 - 0.3, ptap_y - TAP / 2, nx_end + 0.3, ptap_y + TAP / 2)
    for x in (nstrip[1], nstrip[3]):
        d.box("met1", x - 0.13, ptap_y, x + 0.13, ny0 + 0.3)
    d.via1(nstrip[2], ny0 + NMIRROR_W / 2)
    d.box("met2", nstrip[2] - 0.13, ny0 + NMIRROR_W / 2, nstrip[2] + 0.13, pdiode_y)
    d.box("met2", nstrip[2] - 0.13, pdiode_y - 0.3, max(diode_x) + 0.13, pdiode_y + 0.3)
    return {"vdd": vdd, "vbias_y": vbias_y, "nvss": nvss, "left": nx0, "right": nx_end, "top": ntap_y + TAP / 2}


def main(path):
    d = Drawing("rxcore")
    pair = pair_array(d)
    centre = pair["centre"]
    width = pair["width"]

    switches = switch_array(d, centre, pair["top"] + SWITCH_GAP)
    # shared node trunks rise to the switch buses
    for name in ("outp", "outn"):
        x1, x2 = pair["trunks"][name]
        bus = switches["buses"][name]
        d.box("met3", x1, pair["bottom"] + 0.5, x2, bus[3] + 0.2)
        d.via2_array(x1, bus[1], x2, bus[3])
    for name, box in switches["bb"].items():
        d.label("met2", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    lo = drivers(d, centre, switches["top"] + 1.0, switches["tracks"])
    # driver ground joins the pair array's columns
    for x in (pair["tap_left"], pair["tap_right"] - TAP):
        d.box("met1", x, pair["top"] - 0.3, x + TAP, lo["vss"][3])
    d.box("met1", pair["tap_left"], lo["vss"][1], pair["tap_right"], lo["vss"][3])

    # vbias lines beside the array, from the replica rows up to the pfet mirror
    side = {"left": (-SIDE_LINE - 0.2, -SIDE_LINE + 0.2), "right": (width + SIDE_LINE - 0.2, width + SIDE_LINE + 0.2)}
    mirror = mirrors(d, centre, lo["top"] + 0.3, (side["left"][0], side["right"][1]))
    for name, (x1, x2) in side.items():
        low = min(pair["vbias"][f"vbias_{name}"]) - 0.15
        d.box("met2", x1, low, x2, mirror["vbias_y"] + 0.3)
    d.label("met2", "vbias", sum(side["left"]) / 2, mirror["vbias_y"])

    banks = load_banks(d, pair)

    # gate feeds: vbias to the top of each gate resistor, inp and inn to the bottom
    for name, bank in banks.items():
        bottom, top = bank["gate"]
        line = side["left"] if name == "p" else side["right"]
        y = (top[1] + top[3]) / 2
        d.box("met2", min(line[0], top[0]), y - 0.2, max(line[1], top[2]), y + 0.2)
        d.via1((top[0] + top[2]) / 2, y)

    # neutralising capacitors, crossed below the array
    mim_y = pair["bottom"] - 1.4 - MIM_L / 2 - MIM_PLATE_MARGIN - 0.6
    caps = {}
    for name, sign in (("cnn", -1), ("cnp", 1)):
        caps[name] = d.mim(centre + sign * MIM_OFFSET, mim_y, MIM_W, MIM_L)

    # inputs: trunks down into the capacitor plates and across to the gate resistors
    for name, cap, bank in (("inp", "cnn", "p"), ("inn", "cnp", "n")):
        x1, x2 = pair["trunks"][name]
        plate = caps[cap][0]
        d.box("met3", x1, plate[3] - 0.5, x2, pair["bottom"])
        bottom = banks[bank]["gate"][0]
        y = (bottom[1] + bottom[3]) / 2
        hx = (bottom[0] + bottom[2]) / 2
        d.box("met3", min(hx, x1) - 0.25, y - 0.3, max(hx, x2) + 0.25, y + 0.3)
        d.via1(hx, y)
        d.via2(hx, y)
        d.label("met3", "rfp" if name == "inp" else "rfn", (x1 + x2) / 2, pair["bottom"] + 1.0)

    # outputs in met4: to the opposite capacitor's top plate and to their own bank
    for name, cap, level in (("outn", "cnn", 1.0), ("outp", "cnp", 2.2)):
        x1, x2 = pair["trunks"][name]
        top = caps[cap][1]
        xc = (top[0] + top[2]) / 2
        d.via3_array(x1, level - M4_W / 2, x2, level + M4_W / 2)
        d.box("met4", min(x1, xc - M4_W / 2), level - M4_W / 2, max(x2, xc + M4_W / 2), level + M4_W / 2)
        d.box("met4", xc - M4_W / 2, top[1] + 0.5, xc + M4_W / 2, level + M4_W / 2)
    for name, bank in (("outp", "p"), ("outn", "n")):
        x1, x2 = pair["trunks"][name]
        strap = banks[bank]["strap"]
        level = 6.0
        d.via3_array(x1, level - M4_W / 2, x2, level + M4_W / 2)
        xs = (strap[0] + strap[2]) / 2
        d.box("met4", min(x1, xs - M4_W / 2), level - M4_W / 2, max(x2, xs + M4_W / 2), level + M4_W / 2)
        d.box("met4", xs - M4_W / 2, strap[1], xs + M4_W / 2, level + M4_W / 2)
        d.via1_array(xs - 0.5, strap[1], xs + 0.5, strap[3])
        d.box("met2", xs - 0.5, strap[1], xs + 0.5, strap[3])
        d.via2_array(xs - 0.5, strap[1], xs + 0.5, strap[3])
        d.box("met3", xs - 0.5, strap[1], xs + 0.5, strap[3])
        d.via3_array(xs - 0.5, strap[1], xs + 0.5, strap[3])
        d.box("met4", xs - 0.5, strap[1], xs + 0.5, strap[3])

    # nfet mirror ground down to the inner dummy of the outp bank
    dummy_top = banks["p"]["inner_dummy"][1]
    drop = mirror["right"] + 1.0
    y = dummy_top[3] - 0.35
    xd = (dummy_top[0] + dummy_top[2]) / 2
    d.via1(drop, (mirror["nvss"][1] + mirror["nvss"][3]) / 2)
    d.box("met1", mirror["nvss"][2] - 0.2, mirror["nvss"][1], drop + 0.16, mirror["nvss"][3])
    d.box("met2", drop - 0.2, y - 0.2, drop + 0.2, (mirror["nvss"][1] + mirror["nvss"][3]) / 2)
    d.box("met2", drop - 0.2, y - 0.2, xd + 0.2, y + 0.2)
    d.via1(xd, y)

    # vcm_lna joins the far cm segments under everything
    vcm_y = mim_y - MIM_L / 2 - 2.0
    ends = []
    for bank in banks.values():
        bottom = bank["cm_far"][0]
        xc = (bottom[0] + bottom[2]) / 2
        d.via1(xc, (bottom[1] + bottom[3]) / 2)
        d.box("met2", xc - 0.2, vcm_y - 0.2, xc + 0.2, (bottom[1] + bottom[3]) / 2)
        ends.append(xc)
    d.box("met2", min(ends) - 0.2, vcm_y - 0.2, max(ends) + 0.2, vcm_y + 0.2)
    d.label("met2", "vcm_lna", centre, vcm_y)

    # vdd: met3 at both outer edges, from the pfet mirror's rail to the up resistors
    for name, bank in banks.items():
        sign = 1 if name == "p" else -1
        x = bank["outer"] - sign * (1.0 + SUPPLY_W / 2)
        rail = mirror["vdd"]
        end = rail[0] + 0.5 if sign > 0 else rail[2] - 0.5
        d.box("met3", x - SUPPLY_W / 2, min(t[1] for _, t in bank["up"]), x + SUPPLY_W / 2, rail[3])
        d.box("met3", min(x, end) - SUPPLY_W / 2, rail[1], max(x, end) + SUPPLY_W / 2, rail[3])
        d.via1_array(end - 0.4, rail[1], end + 0.4, rail[3])
        d.box("met2", end - 0.4, rail[1], end + 0.4, rail[3])
        d.via2_array(end - 0.4, rail[1], end + 0.4, rail[3])
        for _, top in bank["up"]:
            y1, y2 = top[1] + 0.3, top[3] - 0.3
            d.box("met3", min(x, top[0]) - SUPPLY_W / 2, y1, max(x, top[2]) + SUPPLY_W / 2, y2)
            d.via1_array(top[0] + 0.3, y1, top[2] - 0.3, y2)
            d.box("met2", top[0] + 0.3, y1, top[2] - 0.3, y2)
            d.via2_array(top[0] + 0.3, y1, top[2] - 0.3, y2)

    # drivers' vdd to the mirror rail
    for x in (lo["left"] + 0.3, lo["right"] - 0.3):
        d.box("met1", x - 0.3, lo["vdd"][1], x + 0.3, mirror["vdd"][3])

    rail = pair["vss_rails"][0]
    d.label("met1", "vss", (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)
    d.label("met1", "vdd", (mirror["vdd"][0] + mirror["vdd"][2]) / 2, (mirror["vdd"][1] + mirror["vdd"][3]) / 2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(path))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rxcore.gds")
