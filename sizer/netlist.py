"""SPICE subcircuit writer"""

import re

from subcircuits import strip_comment

GRID_UM = 0.01
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13


def format_um(size_um):
    return f"{size_um:.2f}u"


def snap_width(width_um, fingers=1):
    # Snap the finger width, not the total, so every finger stays on the layout grid.
    finger = max(MIN_WIDTH_UM, width_um / fingers)
    finger = round(finger / GRID_UM) * GRID_UM
    return round(finger * fingers, 6)


def snap_length(length_um):
    return round(max(MIN_LENGTH_UM, round(length_um / GRID_UM) * GRID_UM), 6)


def rewrite(subckt, sizes):
    """Return the file text with new w and l for the devices named in sizes."""
    lines = list(subckt.lines)
    by_name = {device.name: device for device in subckt.devices}
    for name, (width_um, length_um) in sizes.items():
        device = by_name[name]
        raw = lines[device.line]
        body = strip_comment(raw)
        comment = raw[len(body):]
        body = re.sub(r"(\bw=)\S+", lambda m: m.group(1) + format_um(width_um), body, count=1, flags=re.I)
        body = re.sub(r"(\bl=)\S+", lambda m: m.group(1) + format_um(length_um), body, count=1, flags=re.I)
        lines[device.line] = body + comment
    return "\n".join(lines) + "\n"
