# Enable buffer

from .devices import cell, module_with_ports, mos


@cell
def ccro_enable_buffer(design):
    """Inverter from EN to ENB."""
    module = module_with_ports("ccro_enable_buffer")

    # Inverter
    module.mn = mos(design.buffer_n)(d=module.ENB, g=module.EN, s=module.VSS, b=module.VSS)
    module.mp = mos(design.buffer_p)(d=module.ENB, g=module.EN, s=module.VDD, b=module.VDD)
    return module
