from .placement import PlacementError


def micron(value_nm):
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def device_line(device):
    terms = device.terminals
    try:
        nodes = " ".join(terms[key] for key in ("d", "g", "s", "b"))
    except KeyError as error:
        raise PlacementError(f"device {device.name} has no {error.args[0]} terminal") from error
    return f"X{device.name} {nodes} {device.kind} w={micron(device.w)} l={micron(device.l)} ng={device.fingers}"


def subckt_lines(placement, written):
    lines = []
    for child in placement.children:
        if child.placement.name not in written and child.placement.ports:
            written.add(child.placement.name)
            lines += subckt_lines(child.placement, written)
    lines.append(f".subckt {placement.name} {' '.join(placement.ports)}")
    for device in placement.devices:
        lines.append(device_line(device))
    for child in placement.children:
        # a filler tile holds no device and has nothing to join
        if not child.placement.ports:
            continue
        nodes = [child.nets.get(port, f"{child.name}_{port}") for port in child.placement.ports]
        lines.append(f"X{child.name} {' '.join(nodes)} {child.placement.name}")
    lines.append(f".ends {placement.name}")
    lines.append("")
    return lines


def netlist(placement):
    """SPICE text of a placement, with no date or path so that builds repeat exactly."""
    placement.check()
    lines = [f"* {placement.name}, written by epitile from its placement", ""]
    lines += subckt_lines(placement, set())
    return "\n".join(lines)
