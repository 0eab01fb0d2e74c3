# Enable node cell

from .buffer import ccro_enable_buffer
from .couple import ccro_inv_couple
from .devices import cell, module_with_ports
from .main import ccro_main_enable


def enable_gates(module, design):
    """Main gate with EN on its second input, and the coupling gate, onto OUT."""
    module.main = ccro_main_enable(design)(IN=module.IN, EN=module.EN, OUT=module.OUT,
                                           VDD=module.VDD, VSS=module.VSS)
    module.couple = ccro_inv_couple(design)(IN=module.CIN, OUT=module.OUT, EN=module.EN,
                                            ENB=module.ENB, VDD=module.VDD, VSS=module.VSS)
    return module


@cell
def ccro_enable(design):
    """Node whose main gate takes EN, with the buffer that makes ENB."""
    module = enable_gates(module_with_ports("ccro_enable"), design)
    module.buffer = ccro_enable_buffer(design)(EN=module.EN, ENB=module.ENB,
                                               VDD=module.VDD, VSS=module.VSS)
    return module


@cell
def ccro_enable_node(design):
    """Enable node without the buffer, in the footprint of the unit node cell."""
    return enable_gates(module_with_ports("ccro_enable_node"), design)
