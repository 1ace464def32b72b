from resolve_row.layout.compiler import Compiler
from resolve_row.layout.errors import LayoutError
from resolve_row.layout import magic
from resolve_row.layout.stick import Box, Pin, Stick, Via, Wire, gate, node, pad

__all__ = ["Box", "Compiler", "LayoutError", "Pin", "Stick", "Via", "Wire", "gate", "magic", "node", "pad"]
