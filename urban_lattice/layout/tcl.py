# Magic Tcl script writer

import math

from ..design import GRID

# Magic's internal unit for sky130A (magscale 1 2)
UNIT = GRID


def snap(value):
    """Return a length in um as a whole number of internal units."""
    count = value / UNIT
    nearest = round(count)
    if abs(count - nearest) > 1e-6:
        # Round outward is never wanted here: a drawn edge off grid is a generator bug.
        raise ValueError(f"{value} um is off the {UNIT} um grid")
    return int(nearest)


def core(value):
    """Part of a device size that the kit generator draws centred on the grid.

    The generator grows a device by half its size on each side of its origin, so an odd
    number of grid steps would be rounded; such a size is drawn one step short and the
    last step is painted on by hand."""
    steps = round(value / UNIT)
    return value if steps % 2 == 0 else round((steps - 1) * UNIT, 6)


def odd_steps(device):
    """Paint that gives a device drawn at its core sizes its last grid step of width and length."""
    diffusion = {"nfet": "ndiff", "pfet": "pdiff"}[device.kind]
    half_l, half_w = snap(core(device.l)) // 2, snap(core(device.w)) // 2
    reach, endcap, well = snap(0.29), snap(0.13), snap(0.18)
    lines = []

    # Width: one step more diffusion, gate end cap and n-well at the top
    top = half_w
    if snap(device.w) % 2:
        lines += [f"box values {-half_l - reach} {half_w} {half_l + reach} {half_w + 1}",
                  f"paint {diffusion}",
                  f"box values {-half_l} {half_w + endcap} {half_l} {half_w + endcap + 1}",
                  "paint poly"]
        if device.kind == "pfet":
            lines += [f"box values {-half_l - reach - well} {half_w + well} "
                      f"{half_l + reach + well} {half_w + well + 1}", "paint nwell"]
        top = half_w + 1

    # Length: one step more gate on the right, across the diffusion and both end caps
    if snap(device.l) % 2:
        lines += [f"box values {half_l} {-half_w - endcap} {half_l + 1} {top + endcap}",
                  "paint poly"]
    return lines


def ceil_grid(value):
    """Round a length in um up to the grid."""
    return math.ceil(value / UNIT - 1e-9) * UNIT


class Rect:
    """Axis-aligned box in um."""

    def __init__(self, x0, y0, x1, y1):
        if x1 < x0 or y1 < y0:
            raise ValueError(f"box ({x0}, {y0}, {x1}, {y1}) is inside out")
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def internal(self):
        return tuple(snap(v) for v in (self.x0, self.y0, self.x1, self.y1))

    def __repr__(self):
        return f"Rect({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Script:
    """Magic commands for one top cell and the device cells it places."""

    def __init__(self, top):
        self.top = top
        self.lines = ["snap internal"]
        self.devices = {}
        self.ports = []
        self.pins = {}
        self.paint_lines = []
        self.subcells = []

    # Device cells
    def device_cell(self, device):
        """Name of the device cell for a Device, drawn once by Magic's generator."""
        name = f"ccro_{device.kind}_w{snap(device.w)}_l{snap(device.l)}"
        if name not in self.devices:
            self.devices[name] = device
        return name

    def place(self, device, x, y, instance):
        """Place a device cell with its origin (the gate centre) at x, y."""
        name = self.device_cell(device)
        self.paint_lines += [
            f"box values {snap(x)} {snap(y)} {snap(x)} {snap(y)}",
            f"getcell {name} child 0 0",
            f"identify {instance}",
        ]

    # Paint and labels
    def paint(self, layer, rect):
        x0, y0, x1, y1 = rect.internal()
        if x1 == x0 or y1 == y0:
            raise ValueError(f"empty {layer} box {rect}")
        self.paint_lines += [f"box values {x0} {y0} {x1} {y1}", f"paint {layer}"]

    def port(self, name, layer, rect):
        """Label a port; a second piece of one port takes the same index."""
        x0, y0, x1, y1 = rect.internal()
        self.pins.setdefault(name, []).append((layer, rect))
        if name in self.ports:
            self.paint_lines += [
                f"box values {x0} {y0} {x1} {y1}",
                f"label {name} c {layer}",
                f"port make {self.ports.index(name) + 1}",
            ]
            return
        self.ports.append(name)
        self.paint_lines += [
            f"box values {x0} {y0} {x1} {y1}",
            f"label {name} c {layer}",
            f"port make {len(self.ports)}",
            f"port {name} class {'inout' if name in ('VDD', 'VSS') else 'bidirectional'}",
            f"port {name} use {'power' if name == 'VDD' else 'ground' if name == 'VSS' else 'signal'}",
        ]

    # Subcells
    def add_subcell(self, script):
        """Draw another cell's script in the same Magic run, ahead of this one."""
        if all(sub.top != script.top for sub in self.subcells):
            self.subcells.append(script)

    def place_cell(self, name, x, y, height=0.0, flipped=False, instance=None):
        """Place a drawn cell with its lower left corner at x, y; flipped mirrors it top to bottom."""
        if flipped:
            # Magic's v orientation puts the child origin at the box and the cell below it
            lines = [f"box values {snap(x)} {snap(y + height)} {snap(x)} {snap(y + height)}",
                     f"getcell {name} v child 0 0"]
        else:
            lines = [f"box values {snap(x)} {snap(y)} {snap(x)} {snap(y)}",
                     f"getcell {name} child 0 0"]
        if instance:
            lines.append(f"identify {instance}")
        self.paint_lines += lines

    def all_subcells(self):
        """Every subcell script below this one, each once, leaves first."""
        found = []
        for sub in self.subcells:
            for below in sub.all_subcells() + [sub]:
                if all(known.top != below.top for known in found):
                    found.append(below)
        return found

    # Whole script
    def text(self, gds_path):
        out = [f"# {self.top}, written by urban_lattice.layout from the design table"]
        out += ["snap internal", "drc off"]
        scripts = self.all_subcells() + [self]

        # Draw each device cell with the kit generator
        devices = {}
        for script in scripts:
            devices.update(script.devices)
        for name, device in devices.items():
            generator = f"sky130::sky130_fd_pr__{device.kind}_01v8"
            params = (f"w {core(device.w):.3f} l {core(device.l):.3f} nf 1 guard 0 topc 0 botc 0 "
                      "full_metal 0 viasrc 0 viadrn 0 viagate 0")
            out += [
                f"load {name} -silent",
                "box values 0 0 0 0",
                f"{generator}_draw [dict merge [{generator}_defaults] {{{params}}}]",
                "snap internal",
            ] + odd_steps(device) + [
                f"save {name}",
            ]

        # Draw the subcells, then the top cell
        for script in scripts[:-1]:
            out += [f"load {script.top} -silent", "snap internal"] + script.paint_lines
            out += [f"save {script.top}"]
        out += [f"load {self.top} -silent", "snap internal"]
        out += self.paint_lines
        out += [
            "select top cell",
            "drc on",
            "drc check",
            "drc catchup",
            "set counts [drc listall count]",
            "puts \"magic drc: $counts\"",
            "foreach {rule boxes} [drc listall why] { puts \"magic drc rule: $rule ([llength $boxes]) $boxes\" }",
            f"save {self.top}",
            "gds library false",
            f"gds write {gds_path}",
            "puts \"wrote gds\"",
            "quit -noprompt",
        ]
        return "\n".join(out) + "\n"
