# Cell port orders

# Subcircuit ports in the order the layout and sign-off use
PORTS = {
    "ccro_inv_main": ("IN", "OUT", "VDD", "VSS"),
    "ccro_main_enable": ("IN", "EN", "OUT", "VDD", "VSS"),
    "ccro_inv_couple": ("IN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_enable_buffer": ("EN", "ENB", "VDD", "VSS"),
    "ccro_node": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_enable": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_enable_node": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_guard_demo": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
}

# Ports each cell drives; every other port but the supplies is an input
DRIVEN = {
    "ccro_inv_main": ("OUT",),
    "ccro_main_enable": ("OUT",),
    "ccro_inv_couple": ("OUT",),
    "ccro_enable_buffer": ("ENB",),
    "ccro_node": ("OUT",),
    "ccro_enable": ("OUT", "ENB"),
    "ccro_enable_node": ("OUT",),
    "ccro_guard_demo": ("OUT",),
}

# Cells whose ports follow the design table's array shape
WINDOWS = ("ccro_tile_demo", "ccro_strap_demo")
ARRAYS = ("ccro",)
RINGS = ("ccro_ref",)


def ring_port(stage):
    return f"P_{stage}"


def ports_of(name, design):
    """Port order of an own cell, or None for a cell that is not the project's."""
    if name in WINDOWS or name in ARRAYS:
        from ..layout.tiler import DEMO_COLUMNS, DEMO_ROWS, Tiling
        tiling = Tiling.from_design(design)
        if name in ARRAYS:
            return tuple(tiling.window_ports(range(design.stages), range(design.rings)))
        return tuple(tiling.window_ports(DEMO_COLUMNS, DEMO_ROWS))
    if name in RINGS:
        return tuple(ring_port(stage) for stage in range(design.stages)) + ("EN", "VDD", "VSS")
    return PORTS.get(name)
SUPPLIES = ("VDD", "VSS")
