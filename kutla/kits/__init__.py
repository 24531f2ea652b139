from kutla.kits.base import Kit, KitError, Rule

KIT_NAMES = ("sky130", "sg13g2")


def get_kit(name):
    if name == "sky130":
        from kutla.kits.sky130 import KIT
        return KIT
    if name == "sg13g2":
        from kutla.kits.sg13g2 import KIT
        return KIT
    raise KitError(f"--kit must be one of {', '.join(KIT_NAMES)}, not '{name}'")


__all__ = ["Kit", "KitError", "Rule", "KIT_NAMES", "get_kit"]
