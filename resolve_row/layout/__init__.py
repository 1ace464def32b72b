from resolve_row.layout.compiler import Compiler, LayoutError
from resolve_row.layout import magic
from resolve_row.layout.stick import Pin, Stick, Via, Wire, gate, node

__all__ = ["Compiler", "LayoutError", "Pin", "Stick", "Via", "Wire", "gate", "magic", "node"]
