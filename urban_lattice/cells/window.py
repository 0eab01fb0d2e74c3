# Array windows: the tile and strap demonstrations and the whole array

import hdl21 as h

from ..layout.tiler import DEMO_COLUMNS, DEMO_ROWS, Tiling, port_name
from .buffer import ccro_enable_buffer
from .devices import cell
from .enable import ccro_enable_node
from .node import ccro_node


def window_module(name, design, columns, rows):
    """Nodes of an array window wired as the tiler wires them, with the one EN to ENB buffer."""
    tiling = Tiling.from_design(design)
    nodes = tiling.window(columns, rows)
    ports = tiling.window_ports(columns, rows)
    own = {port_name(node) for node in nodes} | {"VDD", "VSS"}
    module = h.Module(name=name)
    for port in ports:
        if port in ("VDD", "VSS"):
            setattr(module, port, h.Inout())
        elif port == "EN" or port not in own:
            setattr(module, port, h.Input())
        else:
            setattr(module, port, h.Output())
    module.ENB = h.Signal()

    # Inputs of each node: main from the previous stage, coupling from the previous ring
    def net(node):
        return getattr(module, port_name(node))

    for stage, ring in nodes:
        before = ((stage - 1) % tiling.stages, ring)
        above = (stage, (ring - 1) % tiling.rings)
        generator = ccro_enable_node if tiling.kind(stage, ring) == "enable" else ccro_node
        instance = generator(design)(IN=net(before), CIN=net(above), OUT=net((stage, ring)),
                                     EN=module.EN, ENB=module.ENB, VDD=module.VDD, VSS=module.VSS)
        setattr(module, f"x_{stage}_{ring}", instance)
    module.buffer = ccro_enable_buffer(design)(EN=module.EN, ENB=module.ENB, VDD=module.VDD,
                                               VSS=module.VSS)
    return module


@cell
def ccro_tile_demo(design):
    """Two by two window at the array's top left corner."""
    return window_module("ccro_tile_demo", design, DEMO_COLUMNS, DEMO_ROWS)


@cell
def ccro_strap_demo(design):
    """The same window under the supply strap grid."""
    return window_module("ccro_strap_demo", design, DEMO_COLUMNS, DEMO_ROWS)


@cell
def ccro(design):
    """The whole array of N stages by M rings."""
    return window_module("ccro", design, range(design.stages), range(design.rings))
