# CCRO cell generators

from .buffer import ccro_enable_buffer
from .couple import ccro_inv_couple
from .enable import ccro_enable, ccro_enable_node
from .main import ccro_inv_main, ccro_main_enable
from .node import ccro_guard_demo, ccro_node
from .ports import DRIVEN, PORTS, ports_of
from .ring import ccro_ref
from .window import ccro, ccro_strap_demo, ccro_tile_demo

GENERATORS = {
    "ccro_inv_main": ccro_inv_main,
    "ccro_main_enable": ccro_main_enable,
    "ccro_inv_couple": ccro_inv_couple,
    "ccro_enable_buffer": ccro_enable_buffer,
    "ccro_node": ccro_node,
    "ccro_enable": ccro_enable,
    "ccro_enable_node": ccro_enable_node,
    "ccro_tile_demo": ccro_tile_demo,
    "ccro_guard_demo": ccro_guard_demo,
    "ccro_strap_demo": ccro_strap_demo,
    "ccro_ref": ccro_ref,
    "ccro": ccro,
}
