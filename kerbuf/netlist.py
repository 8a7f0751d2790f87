"""Find the reference device M1 in a simulated netlist by its connections."""

import re
from collections import namedtuple


class NetlistError(ValueError):
    pass


Device = namedtuple("Device", "name drain gate source bulk model width length")
Resistor = namedtuple("Resistor", "name ends bulk model width length")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
TOLERANCE = 1e-3                     # relative, on total width and on length


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_names(text):
    return {line.lower().split()[1] for line in logical_lines(text)
            if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def subckt_body(text, name):
    """Ports and instance lines of .subckt name."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            if ports is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            body.append(line.lower())
    if ports is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, body


def value(text):
    """A SPICE number such as 10u, 2.5e-6 or 1meg."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def kit_instances(body, model, terminals):
    """Nodes and parameters of every instance of the kit subcircuit model in the body lines."""
    for line in body:
        words = re.sub(r"\s*=\s*", "=", line).split()
        nodes = [w for w in words if "=" not in w]
        if not nodes[0].startswith("x") or nodes[-1] != model:
            continue
        if len(nodes) != terminals + 2:
            raise NetlistError(f"{nodes[0]} has {len(nodes) - 2} nodes, a {model} has {terminals}")
        params = dict(w.split("=", 1) for w in words if "=" in w)
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{nodes[0]} has no {key}")

        # the kit's w is the width of all fingers together, and ng only divides it
        if value(params.get("m", "1")) != 1:
            raise NetlistError(f"{nodes[0]} has m={params['m']}; a kit device here is never made with m")
        yield nodes, params


def devices(body, model):
    """Every instance of the kit MOS subcircuit model in the body lines."""
    return [Device(nodes[0], *nodes[1:6], value(params["w"]), value(params["l"]))
            for nodes, params in kit_instances(body, model, 4)]


def resistors(body, model="rppd"):
    """Every instance of the kit resistor model in the body lines, with its two ends and its bulk."""
    return [Resistor(nodes[0], (nodes[1], nodes[2]), nodes[3], model, value(params["w"]), value(params["l"]))
            for nodes, params in kit_instances(body, model, 3)]


def find_reference(text, cell="bias_generator", diode_port="vbn", ground_port="vss", model="sg13_hv_nmos"):
    """Every model device with its gate and one channel end on diode_port and the other on ground_port.

    Magic gives each finger its own device and orients source and drain freely, so a finger
    with its drain on ground_port and its source on diode_port is the same diode.
    """
    ports, body = subckt_body(text, cell)
    for port in (diode_port, ground_port):
        if port not in ports:
            raise NetlistError(f"subcircuit {cell} has no port {port}")

    found = [
        device for device in devices(body, model)
        if device.gate == diode_port and {device.drain, device.source} == {diode_port, ground_port}
    ]
    if not found:
        raise NetlistError(f"no diode-connected {model} from {diode_port} to {ground_port} in {cell}")
    return found


def size(found):
    """Total width and the one length of a set of finger devices."""
    length = found[0].length
    for device in found:
        if abs(device.length - length) > TOLERANCE * length:
            raise NetlistError(
                f"{device.name} has l={device.length * 1e6:.4g}u, {found[0].name} has l={length * 1e6:.4g}u")
    return sum(device.width for device in found), length


def check_reference(text, schematic, cell="bias_generator"):
    """The reference fingers in text, once their total width and length equal the schematic's M1."""
    found = find_reference(text, cell)
    width, length = size(found)
    wanted_width, wanted_length = size(find_reference(schematic, cell))
    names = " ".join(device.name for device in found)
    if abs(width - wanted_width) > TOLERANCE * wanted_width:
        raise NetlistError(
            f"reference devices {names} have a total width of {width * 1e6:.4g}u, "
            f"the schematic's M1 has {wanted_width * 1e6:.4g}u")
    if abs(length - wanted_length) > TOLERANCE * wanted_length:
        raise NetlistError(
            f"reference devices {names} have l={length * 1e6:.4g}u, the schematic's M1 has l={wanted_length * 1e6:.4g}u")
    return found


def gm_probe(instance_path, device, model="sg13_hv_nmos"):
    """ngspice vector of the gm of the kit device inside instance_path.device."""
    return f"@n.{instance_path}.{device}.n{model}[gm]"


def gm_sum(instance_path, found, model="sg13_hv_nmos"):
    """ngspice expression of the summed gm of every finger device."""
    if not found:
        raise NetlistError("no devices to sum")
    return " + ".join(gm_probe(instance_path, device.name, model) for device in found)
