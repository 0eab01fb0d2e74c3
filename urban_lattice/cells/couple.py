# Coupling gate

import hdl21 as h

from .devices import cell, module_with_ports, mos


def signal_name(side, index):
    """Signal device and the net below it, counted from the output: mps, mps2, mps3."""
    return f"m{side}s" + (str(index + 1) if index else "")


def stack_net(module, side, index, signals):
    """Net between signal device index and the next device toward the rail."""
    if index == signals - 1:
        name = f"{side}stack"
    else:
        name = f"{side}stack{index + 1}"
    if not hasattr(module, name):
        setattr(module, name, h.Signal())
    return getattr(module, name)


@cell
def ccro_inv_couple(design):
    """Tri-state inverter: enable devices at the rails, signal devices in series at the output."""
    module = module_with_ports("ccro_inv_couple")
    signals = design.couple_signals

    # Pull-up stack, from the output to VDD
    pfet = mos(design.couple_p)
    above = module.OUT
    for index in range(signals):
        below = stack_net(module, "p", index, signals)
        setattr(module, signal_name("p", index),
                pfet(d=above, g=module.IN, s=below, b=module.VDD))
        above = below
    module.mpe = pfet(d=above, g=module.ENB, s=module.VDD, b=module.VDD)

    # Pull-down stack, from the output to VSS
    nfet = mos(design.couple_n)
    above = module.OUT
    for index in range(signals):
        below = stack_net(module, "n", index, signals)
        setattr(module, signal_name("n", index),
                nfet(d=above, g=module.IN, s=below, b=module.VSS))
        above = below
    module.mne = nfet(d=above, g=module.EN, s=module.VSS, b=module.VSS)
    return module
