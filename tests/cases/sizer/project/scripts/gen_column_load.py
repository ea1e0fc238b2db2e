"""Column load stand-in for the sizer tests"""

from pathlib import Path


def column_load_text(cells_dir):
    lines = ["* Column bench load, stand-in"]
    for name in ("precharge", "senseamp", "writedrv", "bitcell"):
        for line in (Path(cells_dir) / f"{name}.spice").read_text().splitlines():
            if line.startswith("X") and "sg13_lv_" in line:
                lines.append(f"* {name} {line}")
    return "\n".join(lines) + "\n"
