import re

_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class NetlistError(ValueError):
    pass


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def device_line(device, unit=""):
    for net in device.terminals:
        if not _NAME.match(net):
            raise NetlistError(f"net name '{net}' of {device.name} is not a plain SPICE name")
    if device.w <= 0 or device.l <= 0:
        raise NetlistError(f"{device.name} has W={device.w} L={device.l}")
    nets = " ".join(device.terminals)
    return f"X{device.name} {nets} {device.model} W={_number(device.w)}{unit} L={_number(device.l)}{unit}"


def subckt_text(name, ports, devices, unit=""):
    """One .subckt with a line for every finger or unit; no nf and no m.
    W and L are in um, followed by `unit` where the kit's models take metres."""
    if not _NAME.match(name):
        raise NetlistError(f"cell name '{name}' is not a plain SPICE name")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{name} repeats a port: {' '.join(ports)}")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{name} repeats a device name")
    used = {net for device in devices for net in device.terminals}
    missing = [port for port in ports if port not in used]
    if devices and missing:
        raise NetlistError(f"{name}: port {' '.join(missing)} reaches no device")
    lines = [f"* {name}, written by kutla from the same device list as its layout",
             f".subckt {name} {' '.join(ports)}"]
    lines += [device_line(device, unit) for device in devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
