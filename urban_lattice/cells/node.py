# Unit node cell

from .couple import ccro_inv_couple
from .devices import cell, module_with_ports
from .main import ccro_inv_main


@cell
def ccro_node(design):
    """One main gate and one coupling gate onto the same node."""
    module = module_with_ports("ccro_node")

    # Gates
    module.main = ccro_inv_main(design)(IN=module.IN, OUT=module.OUT, VDD=module.VDD, VSS=module.VSS)
    module.couple = ccro_inv_couple(design)(IN=module.CIN, OUT=module.OUT, EN=module.EN,
                                            ENB=module.ENB, VDD=module.VDD, VSS=module.VSS)
    return module


@cell
def ccro_guard_demo(design):
    """One unit node cell inside the guard ring, which is a substrate tie and no device."""
    module = module_with_ports("ccro_guard_demo")
    module.node = ccro_node(design)(IN=module.IN, CIN=module.CIN, OUT=module.OUT, EN=module.EN,
                                    ENB=module.ENB, VDD=module.VDD, VSS=module.VSS)
    return module
