# Enable buffer

import hdl21 as h

from .devices import cell, mos


@cell
def ccro_enable_buffer(design):
    """Inverter from EN to ENB."""
    module = h.Module(name="ccro_enable_buffer")

    # Ports in netlist order
    module.EN = h.Input()
    module.ENB = h.Output()
    module.VDD = h.Inout()
    module.VSS = h.Inout()

    # Inverter
    module.mn = mos(design.buffer_n)(d=module.ENB, g=module.EN, s=module.VSS, b=module.VSS)
    module.mp = mos(design.buffer_p)(d=module.ENB, g=module.EN, s=module.VDD, b=module.VDD)
    return module
