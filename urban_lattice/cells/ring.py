# Reference ring

import hdl21 as h

from .buffer import ccro_enable_buffer
from .devices import cell
from .enable import ccro_enable_node
from .node import ccro_node
from .ports import ports_of, ring_port


@cell
def ccro_ref(design):
    """One ring of N node cells, each coupling input tied to its own main input.

    Every node then carries the array's gate and drain load and sees the in-phase drive,
    so the ring period over 2N is the single-ring inverter delay.
    """
    module = h.Module(name="ccro_ref")
    for port in ports_of("ccro_ref", design):
        if port in ("VDD", "VSS"):
            setattr(module, port, h.Inout())
        elif port == "EN":
            setattr(module, port, h.Input())
        else:
            setattr(module, port, h.Output())
    module.ENB = h.Signal()

    # Nodes, the enable cell where ring 0 of the array has it
    enable = design.enable_stage(0)
    for stage in range(design.stages):
        before = getattr(module, ring_port((stage - 1) % design.stages))
        generator = ccro_enable_node if stage == enable else ccro_node
        instance = generator(design)(IN=before, CIN=before, OUT=getattr(module, ring_port(stage)),
                                     EN=module.EN, ENB=module.ENB, VDD=module.VDD, VSS=module.VSS)
        setattr(module, f"x_{stage}", instance)

    # Buffer
    module.buffer = ccro_enable_buffer(design)(EN=module.EN, ENB=module.ENB, VDD=module.VDD,
                                               VSS=module.VSS)
    return module
