# =============================================================================
# netlist.py  SPICE netlist reader
# =============================================================================
import re


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Statements of a netlist: comments dropped, '+' continuations joined."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$(\s.*)?$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """The instance lines inside .subckt `cell`."""
    inside, found, body = False, False, []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    return body
