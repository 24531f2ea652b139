from kutla.prim.caparray import caparray
from kutla.prim.mirror import mirror
from kutla.prim.mos import degeneration, fet, guardring, pair

__all__ = ["caparray", "degeneration", "fet", "guardring", "mirror", "pair"]
