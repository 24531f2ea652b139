from kutla.prim.mos import degeneration, fet, guardring, pair

__all__ = ["degeneration", "fet", "guardring", "pair"]
