# CCRO design table

import math
import re
from dataclasses import dataclass, field, replace

KITS = ("sky130",)

# Smallest drawn nfet_01v8 and pfet_01v8
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15

# Most signal devices in series on one side of the coupling gate
MAX_SIGNALS = 3

# Layout grid in um; every drawn size is a whole number of these
GRID = 0.005


class DesignError(ValueError):
    """A design table that the generators refuse."""


@dataclass(frozen=True)
class Device:
    """One transistor of a cell, sizes in um."""

    kind: str
    w: float
    l: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}_01v8"


@dataclass(frozen=True)
class Design:
    """Array shape and every device size, read by the netlist, layout and bench generators."""

    stages: int = 5
    rings: int = 7
    stagger: int = 1
    kit: str = "sky130"

    # Main gate: NAND2, two series nFETs and two parallel pFETs
    main_n: Device = field(default_factory=lambda: Device("nfet", 1.30, 0.15))
    main_p: Device = field(default_factory=lambda: Device("pfet", 2.00, 0.15))

    # Coupling gate: tri-state inverter, enable devices at the rails and couple_signals
    # signal devices in series at the output on each side, every one of the side's size
    couple_n: Device = field(default_factory=lambda: Device("nfet", 0.545, 0.15))
    couple_p: Device = field(default_factory=lambda: Device("pfet", 1.535, 0.15))
    couple_signals: int = 2

    # Enable buffer: EN to ENB
    buffer_n: Device = field(default_factory=lambda: Device("nfet", 1.00, 0.15))
    buffer_p: Device = field(default_factory=lambda: Device("pfet", 2.00, 0.15))

    # Sampler input device, whose gate every bench hangs on every port
    sampler_n: Device = field(default_factory=lambda: Device("nfet", 1.00, 0.15))

    # Supply and the strength ratio the sizing aims at
    vdd: float = 1.8
    ratio_target: float = 4.0

    def __post_init__(self):
        check(self)

    @property
    def nodes(self):
        return self.stages * self.rings

    @property
    def phases(self):
        return 2 * self.stages * self.rings

    def devices(self):
        return {name: getattr(self, name) for name in
                ("main_n", "main_p", "couple_n", "couple_p", "buffer_n", "buffer_p",
                 "sampler_n")}

    def enable_stage(self, ring):
        """Stage that holds the enable cell of a ring.

        The stagger of 1 restarts the disabled array 0.2 of a mode step from mode 3, which
        it locks into first at every CI corner (stagger study).
        """
        if not 0 <= ring < self.rings:
            raise DesignError(f"ring {ring} is outside 0 to {self.rings - 1}")
        return (ring * self.stagger) % self.stages

    def with_(self, **changes):
        return replace(self, **changes)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def is_number(value):
    """A finite int or float, never a bool or a string."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def parse_whole(text):
    """A whole number written with ASCII digits only; int() would also take '1_1'."""
    if not re.fullmatch(r"-?[0-9]+", text):
        raise ValueError(f"{text!r} is not a whole number")
    return int(text)


def check_mode(mode, rings):
    """Refuse a mode outside 1 to M-1; mode 0 has every ring in phase."""
    if not is_whole(mode) or not 1 <= mode < rings:
        raise DesignError(f"mode must be a whole number from 1 to {rings - 1}, not {mode!r}")


def check_shape(stages, rings):
    """Refuse an array shape that cannot oscillate as a CCRO."""
    for name, value in (("stages", stages), ("rings", rings)):
        if not is_whole(value):
            raise DesignError(f"{name} must be a whole number, not {value!r}")
    if stages < 3 or stages % 2 == 0:
        raise DesignError(f"stages must be odd and at least 3, not {stages}")
    if rings < 2:
        raise DesignError(f"rings must be at least 2, not {rings}")


def check(design):
    """Refuse a design table that no generator can build."""
    if design.kit not in KITS:
        raise DesignError(f"kit '{design.kit}' is not supported; the generators know {', '.join(KITS)}")
    check_shape(design.stages, design.rings)
    if not is_whole(design.stagger):
        raise DesignError(f"stagger must be a whole number, not {design.stagger!r}")
    if design.stagger % design.stages == 0:
        raise DesignError(f"stagger {design.stagger} is a multiple of {design.stages} stages, "
                          "so every ring would restart in phase")
    if not is_number(design.vdd) or not 1.0 <= design.vdd <= 2.0:
        raise DesignError(f"supply {design.vdd!r} V is outside the 1.8 V devices' range")
    if not is_number(design.ratio_target) or design.ratio_target <= 1:
        raise DesignError(f"strength ratio target {design.ratio_target!r} must be a number above 1")

    # Device kinds and sizes
    kinds = {"main_n": "nfet", "main_p": "pfet", "couple_n": "nfet", "couple_p": "pfet",
             "buffer_n": "nfet", "buffer_p": "pfet", "sampler_n": "nfet"}
    for name, device in design.devices().items():
        if not isinstance(device, Device):
            raise DesignError(f"{name} must be a Device, not {device!r}")
        if device.kind != kinds[name]:
            raise DesignError(f"{name} must be an {kinds[name]}, not {device.kind}")
        for label, value in (("w", device.w), ("l", device.l)):
            if not is_number(value):
                raise DesignError(f"{name}.{label} must be a number, not {value!r}")
            if not on_grid(value):
                raise DesignError(f"{name}.{label} = {value} um is off the {GRID} um grid")
        if device.w < MIN_WIDTH - 1e-9 or device.l < MIN_LENGTH - 1e-9:
            raise DesignError(f"{name} {device.w}/{device.l} is below the minimum device "
                              f"{MIN_WIDTH}/{MIN_LENGTH}")

    # Coupling gate weaker per width than the main gate: a longer channel than every main
    # device, or a stack of at least two signal devices on each side
    if not is_whole(design.couple_signals) or not 1 <= design.couple_signals <= MAX_SIGNALS:
        raise DesignError(f"couple_signals must be a whole number from 1 to {MAX_SIGNALS}, "
                          f"not {design.couple_signals!r}")
    if design.couple_signals == 1:
        main_length = max(design.main_n.l, design.main_p.l)
        for name in ("couple_n", "couple_p"):
            device = getattr(design, name)
            if device.l <= main_length:
                raise DesignError(f"{name} channel {device.l} um must be longer than the main "
                                  f"gate's {main_length} um when the coupling gate has one "
                                  "signal device a side")


DESIGN = Design()
