# ============================================================================
# netlist_text.py   SPICE lines and values for the layout generators
# ============================================================================

import os
import re


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text}")
    scale = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}.get(match.group(2).lower())
    if scale is None:
        raise NetlistError(f"cannot read the unit of {text}")
    return float(match.group(1)) * scale


def logical_lines(path):
    """The netlist's lines with continuations joined and comments dropped."""
    if not os.path.exists(path):
        raise NetlistError(f"no netlist {path}")
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines
