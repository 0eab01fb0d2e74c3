# Unit node cell

import hdl21 as h

from .couple import ccro_inv_couple
from .devices import cell
from .main import ccro_inv_main


@cell
def ccro_node(design):
    """One main gate and one coupling gate onto the same node."""
    module = h.Module(name="ccro_node")

    # Ports in netlist order
    module.IN = h.Input()
    module.CIN = h.Input()
    module.OUT = h.Output()
    module.EN = h.Input()
    module.ENB = h.Input()
    module.VDD = h.Inout()
    module.VSS = h.Inout()

    # Gates
    module.main = ccro_inv_main(design)(IN=module.IN, OUT=module.OUT, VDD=module.VDD, VSS=module.VSS)
    module.couple = ccro_inv_couple(design)(IN=module.CIN, OUT=module.OUT, EN=module.EN,
                                            ENB=module.ENB, VDD=module.VDD, VSS=module.VSS)
    return module
