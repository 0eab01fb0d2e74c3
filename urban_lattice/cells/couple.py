# Coupling gate

import hdl21 as h

from .devices import cell, module_with_ports, mos


@cell
def ccro_inv_couple(design):
    """Tri-state inverter with the enable devices at the rails."""
    module = module_with_ports("ccro_inv_couple")
    module.pstack = h.Signal()
    module.nstack = h.Signal()

    # Pull-up stack
    pfet = mos(design.couple_p)
    module.mpe = pfet(d=module.pstack, g=module.ENB, s=module.VDD, b=module.VDD)
    module.mps = pfet(d=module.OUT, g=module.IN, s=module.pstack, b=module.VDD)

    # Pull-down stack
    nfet = mos(design.couple_n)
    module.mns = nfet(d=module.OUT, g=module.IN, s=module.nstack, b=module.VSS)
    module.mne = nfet(d=module.nstack, g=module.EN, s=module.VSS, b=module.VSS)
    return module
