"""SPICE netlist writing"""


def subcircuit(name, ports, lines, title=None):
    """Return the text of one subcircuit."""
    text = []
    if title:
        text.append(f"* {title}")
    text.append(f".subckt {name} {' '.join(ports)}")
    text.extend(lines)
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"
