# Array tiler

from dataclasses import dataclass

from ..design import DESIGN, DesignError, check_shape, is_whole


def folded(count):
    """Folded order 0, n-1, 1, n-2, ...; cyclic neighbours sit one or two places apart."""
    order, low, high = [], 0, count - 1
    while low <= high:
        order.append(low)
        if low != high:
            order.append(high)
        low, high = low + 1, high - 1
    return tuple(order)


@dataclass(frozen=True)
class Wire:
    """One node's output to the input of another node."""

    kind: str          # "ring" (main input) or "couple" (coupling input)
    source: tuple      # (stage, ring)
    sink: tuple
    span: int          # cell pitches between the two cells


class Tiling:
    """Folded placement of N stages by M rings: stages left to right, rings top to bottom."""

    def __init__(self, stages, rings, stagger):
        check_shape(stages, rings)
        if not is_whole(stagger):
            raise DesignError(f"stagger must be a whole number, not {stagger!r}")
        if stagger % stages == 0:
            raise DesignError(f"stagger {stagger} is a multiple of {stages} stages, "
                              "so every ring would restart in phase")
        self.stages, self.rings, self.stagger = stages, rings, stagger
        self.stage_order = folded(stages)
        self.ring_order = folded(rings)

    @classmethod
    def from_design(cls, design=DESIGN):
        return cls(design.stages, design.rings, design.stagger)

    def column(self, stage):
        return self.stage_order.index(stage)

    def row(self, ring):
        return self.ring_order.index(ring)

    def enable_stage(self, ring):
        return (ring * self.stagger) % self.stages

    def kind(self, stage, ring):
        return "enable" if stage == self.enable_stage(ring) else "node"

    def wires(self):
        """Every ring wire and coupling wire, with its span in pitches."""
        found = []
        for ring in range(self.rings):
            for stage in range(self.stages):
                after = ((stage + 1) % self.stages, ring)
                span = abs(self.column(after[0]) - self.column(stage))
                found.append(Wire("ring", (stage, ring), after, span))
        for stage in range(self.stages):
            for ring in range(self.rings):
                below = (stage, (ring + 1) % self.rings)
                span = abs(self.row(below[1]) - self.row(ring))
                found.append(Wire("couple", (stage, ring), below, span))
        return found

    def window(self, columns, rows):
        """Nodes of a window of array columns and rows, in stage then ring order."""
        stages = [self.stage_order[c] for c in columns]
        rings = [self.ring_order[r] for r in rows]
        return sorted((stage, ring) for stage in stages for ring in rings)

    def window_ports(self, columns, rows):
        """Ports of a window: its nodes, the outside nodes it reads, EN and the supplies."""
        nodes = set(self.window(columns, rows))
        outside = []
        for wire in self.wires():
            if wire.sink in nodes and wire.source not in nodes and wire.source not in outside:
                outside.append(wire.source)
        return ([port_name(n) for n in sorted(nodes)] + [port_name(n) for n in outside]
                + ["EN", "VDD", "VSS"])


def port_name(node):
    return f"P_{node[0]}_{node[1]}"


# The tile demonstrations are the top left corner of the array
DEMO_COLUMNS = (0, 1)
DEMO_ROWS = (0, 1)
