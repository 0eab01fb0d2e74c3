# Main gate, plain and enabled

import hdl21 as h

from .devices import cell, module_with_ports, mos


def nand2(name, design, enabled):
    """NAND2 whose second input is VDD, or EN when enabled."""
    module = module_with_ports(name)
    module.nstack = h.Signal()
    second = module.EN if enabled else module.VDD

    # Series pull-down
    nfet = mos(design.main_n)
    module.mna = nfet(d=module.OUT, g=module.IN, s=module.nstack, b=module.VSS)
    module.mnb = nfet(d=module.nstack, g=second, s=module.VSS, b=module.VSS)

    # Parallel pull-up
    pfet = mos(design.main_p)
    module.mpa = pfet(d=module.OUT, g=module.IN, s=module.VDD, b=module.VDD)
    module.mpb = pfet(d=module.OUT, g=second, s=module.VDD, b=module.VDD)
    return module


@cell
def ccro_inv_main(design):
    """Main gate of an ordinary node, second input tied high."""
    return nand2("ccro_inv_main", design, enabled=False)


@cell
def ccro_main_enable(design):
    """Main gate of the enable node, second input on EN."""
    return nand2("ccro_main_enable", design, enabled=True)
