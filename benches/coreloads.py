"""Estimated wire loads of the coarse core for decks that simulate its schematic.

The drawn core's schematic carries no wire capacitors, because LVS refuses
ideal elements, so a deck that runs the schematic in place of the extraction
adds them on the core's inner nets by their flattened names.
"""

LOADS = [("bs", "10f"), ("bsb", "10f"), ("ts", "3f"), ("tsb", "3f"), ("vx", "5f"), ("vr", "5f")]


def lines(instance, netlist_text):
    """Capacitor lines for the core instance, or none where the netlist holds the extracted core."""
    if not instance or any(character.isspace() for character in instance):
        raise ValueError(f"not an instance path: {instance!r}")
    if ".subckt sar_core " in netlist_text.lower():
        return ""
    tag = instance.replace(".", "_")
    body = "".join(f"cwire_{tag}_{net} {instance}.{net} 0 {value}\n" for net, value in LOADS)
    return "* estimated wire loads of the coarse core's schematic\n" + body
