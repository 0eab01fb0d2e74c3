# CCRO cell generators

from .buffer import ccro_enable_buffer
from .couple import ccro_inv_couple
from .enable import ccro_enable
from .main import ccro_inv_main, ccro_main_enable
from .node import ccro_node

GENERATORS = {
    "ccro_inv_main": ccro_inv_main,
    "ccro_main_enable": ccro_main_enable,
    "ccro_inv_couple": ccro_inv_couple,
    "ccro_enable_buffer": ccro_enable_buffer,
    "ccro_node": ccro_node,
    "ccro_enable": ccro_enable,
}

# Subcircuit ports in the order the layout and sign-off use
PORTS = {
    "ccro_inv_main": ("IN", "OUT", "VDD", "VSS"),
    "ccro_main_enable": ("IN", "EN", "OUT", "VDD", "VSS"),
    "ccro_inv_couple": ("IN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_enable_buffer": ("EN", "ENB", "VDD", "VSS"),
    "ccro_node": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_enable": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
}
