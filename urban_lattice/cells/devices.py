# Kit devices and cell caching

import functools

import hdl21 as h

import sky130_hdl21 as sky130
from sky130_hdl21 import Sky130MosParams

from ..design import DESIGN, Design, DesignError, check
from .ports import DRIVEN, PORTS, SUPPLIES

PRIMITIVES = {
    "nfet": sky130.primitives.NMOS_1p8V_STD,
    "pfet": sky130.primitives.PMOS_1p8V_STD,
}


def mos(device):
    """Kit transistor of one design-table device, one finger."""
    # Round to the layout grid so that float noise never reaches the netlist
    params = Sky130MosParams(w=round(device.w, 3), l=round(device.l, 3), nf=1)
    return PRIMITIVES[device.kind](params)


def cell(build):
    """Turn a builder into a generator with one module per design table."""
    modules = {}

    @functools.wraps(build)
    def generator(design=DESIGN):
        if not isinstance(design, Design):
            raise DesignError(f"{build.__name__} needs a Design, not {design!r}")
        check(design)
        if design not in modules:
            modules[design] = build(design)
        return modules[design]

    return generator


def module_with_ports(name):
    """Empty module with the cell's ports declared in netlist order."""
    module = h.Module(name=name)
    for port in PORTS[name]:
        if port in SUPPLIES:
            setattr(module, port, h.Inout())
        elif port in DRIVEN[name]:
            setattr(module, port, h.Output())
        else:
            setattr(module, port, h.Input())
    return module
