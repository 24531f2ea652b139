from kutla.prim.mirror import mirror
from kutla.prim.mos import degeneration, fet, guardring, pair

__all__ = ["degeneration", "fet", "guardring", "mirror", "pair"]
