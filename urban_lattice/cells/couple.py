# Coupling gate

import hdl21 as h

from .devices import cell, mos


@cell
def ccro_inv_couple(design):
    """Tri-state inverter with the enable devices at the rails."""
    module = h.Module(name="ccro_inv_couple")

    # Ports in netlist order
    module.IN = h.Input()
    module.OUT = h.Output()
    module.EN = h.Input()
    module.ENB = h.Input()
    module.VDD = h.Inout()
    module.VSS = h.Inout()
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
