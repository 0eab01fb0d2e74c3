# CCRO cell layouts

from dataclasses import dataclass

from ..design import DESIGN
from .tcl import Rect, Script, core

# Device generator geometry (nf 1, no gate contacts), um
DIFF_EXT = 0.29      # diffusion beyond the gate edge
CONT_OFF = 0.145     # contact centre beyond the gate edge
CONT_W = 0.17        # contact width
CONT_INSET = 0.06    # contact end inside the diffusion end

# Own drawing rules, um
EDGE = 0.25          # diffusion to the cell side
TAP_GAP = 0.30       # substrate tap to device diffusion
PAD_N = 0.37         # lower gate-contact row above the nFETs
ROW_STEP = 0.60      # lower to upper gate-contact row
PAD_P = 0.37         # upper gate-contact row below the pFETs
BLOCK_GAP = 0.40     # diffusion to diffusion between gates
RAIL = 0.48          # supply rail width
STRAP = 0.20         # metal 1 strap width
WELL_TAP = 0.18      # n-well around the n tap

# Least cell height and node cell width. A row holds metal 3 tracks at 0.64 um pitch, signal and
# static in turn, with three signal tracks above the pads for the ring wires, and a column holds
# five metal 4 tracks between its straps, so the pFET row is stretched and the node cells are
# widened to fit them.
ROUTED_HEIGHT = 7.68
ROUTED_WIDTH = 3.90

CELLS = ("ccro_inv_main", "ccro_inv_couple", "ccro_node", "ccro_enable", "ccro_enable_node",
         "ccro_enable_buffer")

# Cells that only the tiler places: dummy edge cells and fillers
EDGE_CELLS = ("ccro_dummy_left", "ccro_dummy_right", "ccro_dummy_p", "ccro_dummy_n",
              "ccro_fill_left", "ccro_fill_right", "ccro_fill_buffer")


@dataclass
class Rows:
    """Vertical plan shared by every cell, so that the cells abut."""

    n_bottom: float
    n_top: float
    pad_low: float
    pad_high: float
    p_bottom: float
    p_top: float
    vss_tap: float
    vdd_tap: float
    height: float
    well_bottom: float
    well_top: float


def rows(design):
    n_width = max(d.w for d in design.devices().values() if d.kind == "nfet")
    p_width = max(d.w for d in design.devices().values() if d.kind == "pfet")
    vss_tap = RAIL / 2
    n_bottom = vss_tap + 0.17 + TAP_GAP
    n_top = n_bottom + n_width
    pad_low = n_top + PAD_N
    pad_high = pad_low + ROW_STEP
    p_bottom = pad_high + PAD_P
    p_top = max(p_bottom + p_width, ROUTED_HEIGHT - RAIL / 2 - 0.17 - TAP_GAP)
    vdd_tap = p_top + TAP_GAP + 0.17
    height = vdd_tap + RAIL / 2
    well_bottom = round(((n_top + 0.34) + (p_bottom - 0.18)) / 2 / 0.005) * 0.005
    well_top = height + WELL_TAP
    return Rows(n_bottom, n_top, pad_low, pad_high, p_bottom, p_top, vss_tap, vdd_tap, height,
                well_bottom, well_top)


def half_length(device):
    """Gate centre to the diffusion's inner edge on either side of the gate."""
    return core(device.l) / 2


def gate_edges(x, length):
    """Left and right edge of a gate centred at x; an odd length's last grid step lies right."""
    left = x - core(length) / 2
    return left, left + length


def contact_x(device, gate_x, side):
    """Centre of a source or drain contact column, side -1 left or +1 right."""
    return gate_x + side * (half_length(device) + CONT_OFF)


def gate_pitch(left, right):
    """Gate to gate distance of two devices that share one contact column."""
    return half_length(left) + half_length(right) + 2 * CONT_OFF


class Cell:
    """One cell being drawn: device rows, gate contacts, straps and ports."""

    def __init__(self, name, design=DESIGN):
        self.name = name
        self.design = design
        self.rows = rows(design)
        self.script = Script(name)
        self.count = 0

    @property
    def height(self):
        return self.rows.height

    # Devices
    def n_centre(self, device):
        return self.rows.n_bottom + core(device.w) / 2

    def p_centre(self, device):
        return self.rows.p_top - device.w + core(device.w) / 2

    def nfet(self, device, x):
        self.count += 1
        self.script.place(device, x, self.n_centre(device), f"n{self.count}")

    def pfet(self, device, x):
        self.count += 1
        self.script.place(device, x, self.p_centre(device), f"p{self.count}")

    def contact(self, device, gate_x, side, row):
        """Rectangle of a drawn contact column."""
        x = contact_x(device, gate_x, side)
        centre = self.n_centre(device) if row == "n" else self.p_centre(device)
        half = core(device.w) / 2 - CONT_INSET
        return Rect(x - CONT_W / 2, centre - half, x + CONT_W / 2, centre + half)

    # Connections
    def to_rail(self, device, gate_x, side, row):
        """Run local interconnect from a contact column to its supply tap."""
        box = self.contact(device, gate_x, side, row)
        if row == "n":
            self.script.paint("li", Rect(box.x0, self.rows.vss_tap, box.x1, box.y0))
        else:
            self.script.paint("li", Rect(box.x0, box.y1, box.x1, self.rows.vdd_tap))

    def via_up(self, box):
        """Cover a contact column with mcon and metal 1; return the metal."""
        self.script.paint("viali", box)
        metal = Rect(box.x0 - 0.03, box.y0 - 0.06, box.x1 + 0.03, box.y1 + 0.06)
        self.script.paint("metal1", metal)
        return metal

    def gate_pad(self, x, y, via=False):
        """Poly contact with local interconnect, mcon and a metal 1 pad."""
        self.script.paint("poly", Rect.centred(x, y, 0.27, 0.33))
        self.script.paint("pc", Rect.centred(x, y, 0.17, 0.17))
        self.script.paint("li", Rect.centred(x, y, 0.17, 0.33))
        self.script.paint("viali", Rect.centred(x, y, 0.17, 0.17))
        pad = Rect.centred(x, y, 0.26, 0.36)
        self.script.paint("metal1", pad)
        if via:
            self.script.paint("via1", Rect.centred(x, y, 0.26, 0.26))
            self.script.paint("metal2", Rect.centred(x, y, 0.32, 0.32))
        return pad

    def poly(self, x, length, y0, y1):
        x0, x1 = gate_edges(x, length)
        self.script.paint("poly", Rect(x0, y0, x1, y1))

    def metal(self, rect):
        self.script.paint("metal1", rect)

    # Cell frame
    def frame(self, width):
        """Supply rails, substrate and well taps, n-well, and the supply ports."""
        rows = self.rows
        tap_x0, tap_x1 = 0.20, width - 0.20
        self.script.paint("metal1", Rect(0, rows.vss_tap - RAIL / 2, width, rows.vss_tap + RAIL / 2))
        self.script.paint("metal1", Rect(0, rows.vdd_tap - RAIL / 2, width, rows.vdd_tap + RAIL / 2))
        # Taps reach the cell edge, so rows flipped about a shared rail merge their taps
        self.script.paint("psd", Rect(tap_x0, 0.0, tap_x1, rows.vss_tap + 0.17))
        self.script.paint("psc", Rect(tap_x0 + 0.12, rows.vss_tap - 0.085, tap_x1 - 0.12, rows.vss_tap + 0.085))
        self.script.paint("viali", Rect(tap_x0 + 0.12, rows.vss_tap - 0.085, tap_x1 - 0.12, rows.vss_tap + 0.085))
        self.script.paint("li", Rect(tap_x0 + 0.04, rows.vss_tap - 0.085, tap_x1 - 0.04, rows.vss_tap + 0.085))
        self.script.paint("nwell", Rect(0, rows.well_bottom, width, rows.well_top))
        self.script.paint("nsd", Rect(tap_x0, rows.vdd_tap - 0.17, tap_x1, rows.height))
        self.script.paint("nsc", Rect(tap_x0 + 0.12, rows.vdd_tap - 0.085, tap_x1 - 0.12, rows.vdd_tap + 0.085))
        self.script.paint("viali", Rect(tap_x0 + 0.12, rows.vdd_tap - 0.085, tap_x1 - 0.12, rows.vdd_tap + 0.085))
        self.script.paint("li", Rect(tap_x0 + 0.04, rows.vdd_tap - 0.085, tap_x1 - 0.04, rows.vdd_tap + 0.085))
        self.script.port("VSS", "metal1", Rect(0, rows.vss_tap - RAIL / 2, width, rows.vss_tap + RAIL / 2))
        self.script.port("VDD", "metal1", Rect(0, rows.vdd_tap - RAIL / 2, width, rows.vdd_tap + RAIL / 2))
        self.width = width


@dataclass
class Spot:
    """Where a drawn gate put the nets that the cell wires or labels."""

    right: float
    out_n: Rect = None
    out_p: Rect = None
    pads: dict = None


def columns(cell, n, p, xs):
    """Place an nFET and a pFET at each gate column; return the gap between them."""
    for x in xs:
        cell.nfet(n, x)
        cell.pfet(p, x)
    return cell.rows.n_bottom + n.w, cell.rows.p_top - p.w


def main_gate(cell, left, second="VDD", via=True):
    """NAND2 main gate; second input tied to VDD or brought to a pad."""
    design = cell.design
    n, p = design.main_n, design.main_p
    x_b = left + half_length(n) + DIFF_EXT
    x_a = x_b + gate_pitch(n, n)
    rows = cell.rows

    # Devices: nB at VSS, nA at the output; pB and pA in parallel
    n_top, p_bottom = columns(cell, n, p, (x_b, x_a))

    # Gates run from the nFETs to the pFETs
    cell.poly(x_b, n.l, n_top, p_bottom)
    cell.poly(x_a, n.l, n_top, p_bottom)

    # Supplies
    cell.to_rail(n, x_b, -1, "n")
    cell.to_rail(p, x_b, -1, "p")
    cell.to_rail(p, x_a, +1, "p")

    # Output contacts up to metal 1
    out_n = cell.via_up(cell.contact(n, x_a, +1, "n"))
    out_p = cell.via_up(cell.contact(p, x_b, +1, "p"))

    # Inputs
    pads = {"IN": cell.gate_pad(x_a, rows.pad_low)}
    if second == "VDD":
        # Tie the second input to the pB source column in local interconnect
        cell.script.paint("poly", Rect.centred(x_b, rows.pad_high, 0.27, 0.33))
        cell.script.paint("pc", Rect.centred(x_b, rows.pad_high, 0.17, 0.17))
        column = cell.contact(p, x_b, -1, "p")
        cell.script.paint("li", Rect(column.x0, rows.pad_high - 0.165, x_b + 0.085, rows.pad_high + 0.165))
        cell.script.paint("li", Rect(column.x0, rows.pad_high - 0.165, column.x1, column.y0))
    else:
        pads[second] = cell.gate_pad(x_b, rows.pad_high, via=via)
    right = x_a + half_length(n) + DIFF_EXT
    return Spot(right, out_n, out_p, pads)


def couple_gate(cell, left, en_via=False):
    """Tri-state coupling gate: signal devices in series at the output, enable devices at the rails."""
    design = cell.design
    n, p = design.couple_n, design.couple_p
    signals = design.couple_signals
    rows = cell.rows

    # Gate columns from the output: signal devices, then the enable device
    xs_n = [left + half_length(n) + DIFF_EXT + index * gate_pitch(n, n) for index in range(signals + 1)]
    xs_p = [left + half_length(p) + DIFF_EXT + index * gate_pitch(p, p) for index in range(signals + 1)]
    for x_n, x_p in zip(xs_n, xs_p):
        cell.nfet(n, x_n)
        cell.pfet(p, x_p)
    n_top = rows.n_bottom + n.w
    p_bottom = rows.p_top - p.w

    # Signal gates run through when both rows share a length
    if abs(n.l - p.l) < 1e-9:
        for x in xs_n[:-1]:
            cell.poly(x, n.l, n_top, p_bottom)
        join = rows.pad_low
    else:
        # Rows of unequal length put their gates at different x, so join them on the pad row
        # of the longer row, whose columns reach farther right than the other row's
        join = rows.pad_low if p.l < n.l else rows.pad_high
        for x_n, x_p in zip(xs_n[:-1], xs_p[:-1]):
            cell.poly(x_n, n.l, n_top, join)
            cell.poly(x_p, p.l, join, p_bottom)
    if signals > 1 or abs(n.l - p.l) > 1e-9:
        edges = [gate_edges(x, n.l) for x in xs_n[:-1]] + [gate_edges(x, p.l) for x in xs_p[:-1]]
        cell.script.paint("poly", Rect(min(e[0] for e in edges), join - 0.165,
                                       max(e[1] for e in edges), join + 0.165))

    # Enable gates stop at their own pads
    x_en, x_enb = xs_n[-1], xs_p[-1]
    cell.poly(x_en, n.l, n_top, rows.pad_low)
    cell.poly(x_enb, p.l, rows.pad_high, p_bottom)

    # Supplies
    cell.to_rail(n, x_en, +1, "n")
    cell.to_rail(p, x_enb, +1, "p")

    # Output contacts up to metal 1
    out_n = cell.via_up(cell.contact(n, xs_n[0], -1, "n"))
    out_p = cell.via_up(cell.contact(p, xs_p[0], -1, "p"))

    pads = {
        "IN": cell.gate_pad(xs_n[0], rows.pad_low),
        "EN": cell.gate_pad(x_en, rows.pad_low, via=en_via),
        "ENB": cell.gate_pad(x_enb, rows.pad_high),
    }
    right = max(x_en + half_length(n), x_enb + half_length(p)) + DIFF_EXT
    return Spot(right, out_n, out_p, pads)


def enable_buffer(cell, left):
    """EN to ENB inverter; returns the output strap."""
    design = cell.design
    n, p = design.buffer_n, design.buffer_p
    x_g = left + half_length(n) + DIFF_EXT
    rows = cell.rows

    n_top, p_bottom = columns(cell, n, p, (x_g,))
    cell.poly(x_g, n.l, n_top, p_bottom)
    cell.to_rail(n, x_g, -1, "n")
    cell.to_rail(p, x_g, -1, "p")

    # Output: both drains to one metal 1 column right of the device
    out_n = cell.via_up(cell.contact(n, x_g, +1, "n"))
    out_p = cell.via_up(cell.contact(p, x_g, +1, "p"))
    column_x = out_n.x1 + 0.30
    cell.metal(Rect(out_n.x0, out_n.y0, column_x + STRAP / 2, out_n.y1))
    cell.metal(Rect(out_p.x0, out_p.y0, column_x + STRAP / 2, out_p.y1))
    column = Rect(column_x - STRAP / 2, out_n.y0, column_x + STRAP / 2, out_p.y1)
    cell.metal(column)
    pads = {"EN": cell.gate_pad(x_g, rows.pad_low)}
    return Spot(column.x1, column, column, pads)


def dummy_finger(cell, device, left, row):
    """One shorted finger: gate, source and drain all on the row's own rail."""
    x = left + half_length(device) + DIFF_EXT
    rows = cell.rows
    if row == "n":
        cell.nfet(device, x)
        edge, pad_y = rows.n_bottom + device.w, rows.pad_low
        cell.poly(x, device.l, edge, pad_y)
    else:
        cell.pfet(device, x)
        edge, pad_y = rows.p_top - device.w, rows.pad_high
        cell.poly(x, device.l, pad_y, edge)

    # Source and drain to the rail
    cell.to_rail(device, x, -1, row)
    cell.to_rail(device, x, +1, row)

    # Gate contact tied to the left contact column in local interconnect
    cell.script.paint("poly", Rect.centred(x, pad_y, 0.27, 0.33))
    cell.script.paint("pc", Rect.centred(x, pad_y, 0.17, 0.17))
    column = cell.contact(device, x, -1, row)
    cell.script.paint("li", Rect(column.x0, pad_y - 0.165, x + 0.085, pad_y + 0.165))
    if row == "n":
        cell.script.paint("li", Rect(column.x0, column.y1, column.x1, pad_y + 0.165))
    else:
        cell.script.paint("li", Rect(column.x0, pad_y - 0.165, column.x1, column.y0))
    return x + half_length(device) + DIFF_EXT


def side_width(device):
    """Width of a side dummy cell with one finger of this device."""
    return 2 * EDGE + core(device.l) + 2 * DIFF_EXT


def node_width(design=DESIGN):
    """Width of the unit node cell, which the enable node cell shares."""
    return draw("ccro_node", design).width


def output_column(cell, x, spots):
    """Tie every gate's output contacts to one metal 1 column at x; return it."""
    bottom = min(s.out_n.y0 for s in spots)
    top = max(s.out_p.y1 for s in spots)
    for spot in spots:
        n_box, p_box = spot.out_n, spot.out_p
        cell.metal(Rect(min(n_box.x0, x - STRAP / 2), n_box.y0, max(n_box.x1, x + STRAP / 2), n_box.y1))
        cell.metal(Rect(min(p_box.x0, x - STRAP / 2), p_box.y0, max(p_box.x1, x + STRAP / 2), p_box.y1))
    column = Rect(x - STRAP / 2, bottom, x + STRAP / 2, top)
    cell.metal(column)
    return column


def draw(name, design=DESIGN):
    """Return the Magic script of one cell."""
    if name not in CELLS + EDGE_CELLS:
        raise ValueError(f"unknown cell '{name}'; known cells are {', '.join(CELLS + EDGE_CELLS)}")

    # Each main and buffer gate column is one poly line, so its nFET and pFET share a length
    for gate in ("main", "buffer"):
        n, p = getattr(design, f"{gate}_n"), getattr(design, f"{gate}_p")
        if abs(n.l - p.l) > 1e-9:
            raise ValueError(f"{gate} gate: nFET length {n.l} um and pFET length {p.l} um differ, "
                             "and the layout draws each gate column as one poly line")
    cell = Cell(name, design)

    if name in EDGE_CELLS:
        return draw_edge(cell)

    if name == "ccro_enable_buffer":
        buffer = enable_buffer(cell, EDGE)
        cell.frame(buffer.right + EDGE)
        cell.script.port("EN", "metal1", buffer.pads["EN"])
        cell.script.port("ENB", "metal1", buffer.out_n)
        return cell

    if name == "ccro_inv_main":
        main = main_gate(cell, EDGE)
        x_out = main.right + BLOCK_GAP / 2
        out = output_column(cell, x_out, [main])
        cell.frame(x_out + STRAP / 2 + EDGE)
        cell.script.port("IN", "metal1", main.pads["IN"])

    elif name == "ccro_inv_couple":
        left = EDGE + STRAP
        x_out = left - BLOCK_GAP / 2
        couple = couple_gate(cell, left)
        out = output_column(cell, x_out, [couple])
        cell.frame(couple.right + EDGE)
        for port in ("IN", "EN", "ENB"):
            cell.script.port(port, "metal1", couple.pads[port])

    else:
        second = "EN" if name in ("ccro_enable", "ccro_enable_node") else "VDD"
        main = main_gate(cell, EDGE, second, via=(name == "ccro_enable"))
        x_out = main.right + BLOCK_GAP / 2
        couple = couple_gate(cell, main.right + BLOCK_GAP, en_via=(name == "ccro_enable"))
        out = output_column(cell, x_out, [main, couple])
        cell.script.port("IN", "metal1", main.pads["IN"])
        cell.script.port("CIN", "metal1", couple.pads["IN"])
        cell.script.port("EN", "metal1", couple.pads["EN"])
        cell.script.port("ENB", "metal1", couple.pads["ENB"])
        right = couple.right

        if name == "ccro_enable":
            # Buffer right of the coupling gate, EN in on metal 1, ENB out on metal 1
            buffer = enable_buffer(cell, couple.right + BLOCK_GAP)
            en, enb, gate = couple.pads["EN"], couple.pads["ENB"], buffer.pads["EN"]
            cell.metal(Rect(en.x0, en.centre[1] - STRAP / 2, gate.x1, en.centre[1] + STRAP / 2))
            cell.metal(Rect(enb.x0, enb.centre[1] - STRAP / 2, buffer.out_n.x1, enb.centre[1] + STRAP / 2))

            # Second input of the main gate to EN on metal 2
            second_pad = main.pads["EN"]
            y_high, y_low = second_pad.centre[1], en.centre[1]
            x_en = en.centre[0]
            cell.script.paint("metal2", Rect(second_pad.centre[0] - 0.16, y_high - 0.16, x_en + 0.16, y_high + 0.16))
            cell.script.paint("metal2", Rect(x_en - 0.16, y_low - 0.16, x_en + 0.16, y_high + 0.16))
            right = buffer.right
        if name == "ccro_enable_node":
            # The level above joins the second input to EN
            cell.script.port("EN", "metal1", main.pads["EN"])
        width = right + EDGE
        if name in ("ccro_node", "ccro_enable_node"):
            width = max(width, ROUTED_WIDTH)
        cell.frame(width)

    cell.script.port("OUT", "metal1", out)
    return cell


def draw_edge(cell):
    """Dummy edge cells and fillers around the tiled array."""
    design, name = cell.design, cell.name
    if name == "ccro_dummy_left":
        # Faces the main gate at the left of a node cell
        right = dummy_finger(cell, design.main_n, EDGE, "n")
        dummy_finger(cell, design.main_p, EDGE, "p")
        cell.frame(right + EDGE)
    elif name == "ccro_dummy_right":
        # Faces the coupling gate's enable devices at the right of a node cell
        right_n = dummy_finger(cell, design.couple_n, EDGE, "n")
        right_p = dummy_finger(cell, design.couple_p, EDGE, "p")
        cell.frame(max(right_n, right_p) + EDGE)
    elif name in ("ccro_dummy_p", "ccro_dummy_n"):
        # One finger under the middle of a node cell's facing row
        width = node_width(design)
        device = design.main_p if name == "ccro_dummy_p" else design.main_n
        dummy_finger(cell, device, width / 2 - half_length(device) - DIFF_EXT, name[-1])
        cell.frame(width)
    else:
        widths = {"ccro_fill_left": side_width(design.main_n),
                  "ccro_fill_right": max(side_width(design.couple_n), side_width(design.couple_p)),
                  "ccro_fill_buffer": draw("ccro_enable_buffer", design).width}
        cell.frame(widths[name])
    return cell
