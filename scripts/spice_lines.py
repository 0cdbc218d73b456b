# ------------------------------------------------------------------------------
# spice_lines.py   Logical lines of a SPICE netlist
# ------------------------------------------------------------------------------


def logical_lines(path):
    """Lines of a SPICE file, each '+' continuation joined to the line before it."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.rstrip("\n"))
    return lines
