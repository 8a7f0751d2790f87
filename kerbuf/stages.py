"""Devices of kerbuf's cells found in a simulated netlist by their connections, length and summed width.

The schematic netlist of a cell says what each named device is: model, the unordered pair
of channel nets (a resistor's two ends), gate, bulk, length and total width. Devices of
identical connections form one class and are found together. The simulated netlist holds
a cell either as its own subcircuit, schematic or extracted (renumbered, one device per
finger, drain and source in either order), or flat inside kerbuf, where the cell's inner
nets carry its instance name as a prefix (xinput_steer) and its ports are the top-level
nets of its instance line in cells/kerbuf.spice.
"""

import os
import re
from collections import namedtuple

from kerbuf import netlist
from kerbuf.netlist import NetlistError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "kerbuf.spice")
SCHEMATIC = os.path.join(ROOT, "build", "netlist", "{cell}.spice")
TOP_CELL = "kerbuf"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR = "rppd"
TOLERANCE = netlist.TOLERANCE

# NOISE GROUPS
NAMED_GROUPS = {
    "input_stage": (("input_pairs", ("xmpp", "xmpn", "xmnp", "xmnn")),
                    ("input_refill", ("xmnf", "xrf", "xmpf", "xrfp", "xmpfp", "xrfn", "xmpfn"))),
    "output_stage": (("summing_sources", ("xmpl", "xmpr", "xrtl", "xrtr", "xmnl", "xmnr", "xrbl", "xrbr")),),
}
OTHER_GROUP = {"bias_generator": "bias_generator", "input_stage": "input_tails_switch_mirror",
               "output_stage": "cascodes_class_ab_output"}

Class = namedtuple("Class", "names model ends gate bulk drain source width length count")
Found = namedtuple("Found", "names model fingers paths width length source")


def read(path):
    with open(path) as handle:
        return handle.read()


def schematics(cells):
    return {cell: read(SCHEMATIC.format(cell=cell)) for cell in cells}


def microns(length):
    return f"{length * 1e6:.4g}u"


def close(found, wanted):
    return abs(found - wanted) <= TOLERANCE * wanted


def classes(schematic, cell):
    """MOS devices and rppd resistors of the cell's schematic, grouped by identical connections."""
    _, body = netlist.subckt_body(schematic, cell)
    members = {}
    for model in MOS:
        for device in netlist.devices(body, model):
            key = (model, frozenset((device.drain, device.source)), device.gate, device.bulk)
            members.setdefault(key, []).append(device)
    for resistor in netlist.resistors(body, RESISTOR):
        members.setdefault((RESISTOR, frozenset(resistor.ends), None, resistor.bulk), []).append(resistor)

    found = []
    for (model, ends, gate, bulk), devices in members.items():
        names = tuple(device.name for device in devices)
        first = devices[0]
        if model == RESISTOR:
            for device in devices:
                if (device.width, device.length) != (first.width, first.length):
                    raise NetlistError(f"{device.name} and {first.name} share their ends in the schematic of "
                                       f"{cell} but not their size")
            found.append(Class(names, model, ends, None, bulk, *first.ends, first.width, first.length, len(devices)))
        else:
            width, length = netlist.size(devices)
            found.append(Class(names, model, ends, gate, bulk, first.drain, first.source, width, length,
                               len(devices)))
    return found


def instances(top):
    """Instance name and nodes of each cell placed in kerbuf's own subcircuit."""
    _, body = netlist.subckt_body(top, TOP_CELL)
    placed = {}
    for line in body:
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words[0].startswith("x"):
            placed[words[-1]] = (words[0], words[1:-1])
    return placed


class View:
    """One cell of kerbuf as the simulated netlist holds it."""

    def __init__(self, text, cell, schematic, top):
        placed = instances(top)
        if cell not in placed:
            raise NetlistError(f"{TOP_CELL} places no {cell}")
        self.cell = cell
        self.instance, nodes = placed[cell]
        ports, _ = netlist.subckt_body(schematic, cell)
        if len(ports) != len(nodes):
            raise NetlistError(f"{self.instance} has {len(nodes)} nodes, the schematic of {cell} {len(ports)} ports")
        self.ports = dict(zip(ports, nodes))
        self.top_nets = set(nodes)

        names = netlist.subckt_names(text)
        self.flat = cell not in names
        if self.flat and TOP_CELL not in names:
            raise NetlistError(f"the netlist holds neither {cell} nor a flat {TOP_CELL}")
        _, body = netlist.subckt_body(text, TOP_CELL if self.flat else cell)
        self.mos = {model: netlist.devices(body, model) for model in MOS}
        self.resistors = netlist.resistors(body, RESISTOR)
        self.classes = classes(schematic, cell)

    def node(self, net):
        """A schematic net as a node below kerbuf's level: a top-level net, xinput.steer or, flat, xinput_steer."""
        if net in self.ports:
            return self.ports[net]
        return f"{self.instance}{'_' if self.flat else '.'}{net}"

    def net(self, net):
        """A schematic net as the simulated devices name it."""
        return self.node(net) if self.flat else net

    def path(self, name):
        """A device's instance path below kerbuf's level."""
        return name if self.flat else f"{self.instance}.{name}"

    def where(self):
        return f"{self.cell} (flat in {TOP_CELL})" if self.flat else self.cell

    def devices(self):
        """Every MOS device and rppd resistor in the subcircuit read, by name."""
        found = {device.name: device for devices in self.mos.values() for device in devices}
        found.update((resistor.name, resistor) for resistor in self.resistors)
        return found

    def matches(self, cls, device):
        if cls.model == RESISTOR:
            return (isinstance(device, netlist.Resistor)
                    and set(device.ends) == {self.net(net) for net in cls.ends})
        return (isinstance(device, netlist.Device) and device.model == cls.model
                and {device.drain, device.source} == {self.net(net) for net in cls.ends}
                and device.gate == self.net(cls.gate) and device.bulk == self.net(cls.bulk))

    def find(self, cls):
        """Every device of the class, once their total width and length equal the schematic's."""
        label = " ".join(cls.names)
        pool = self.resistors if cls.model == RESISTOR else self.mos[cls.model]
        fingers = [device for device in pool if self.matches(cls, device)]
        if not fingers:
            raise NetlistError(f"no device with the connections of {label} in {self.where()}")
        names = " ".join(device.name for device in fingers)

        if cls.model == RESISTOR:
            for device in fingers:
                if not (close(device.width, cls.width) and close(device.length, cls.length)):
                    raise NetlistError(
                        f"{device.name} on the ends of {label} is w={microns(device.width)} "
                        f"l={microns(device.length)}, the schematic's w={microns(cls.width)} l={microns(cls.length)}")
            if len(fingers) != cls.count:
                raise NetlistError(f"{names} lie on the ends of {label}: {len(fingers)} resistors, "
                                   f"the schematic has {cls.count}")
            return Found(cls.names, cls.model, fingers, [self.path(d.name) for d in fingers], cls.width,
                         cls.length, None)

        width, length = netlist.size(fingers)
        if not close(width, cls.width):
            raise NetlistError(f"devices {names} of {label} have a total width of {microns(width)}, "
                               f"the schematic's {microns(cls.width)}")
        if not close(length, cls.length):
            raise NetlistError(f"devices {names} of {label} have l={microns(length)}, "
                               f"the schematic's l={microns(cls.length)}")
        return Found(cls.names, cls.model, fingers, [self.path(d.name) for d in fingers], width, length,
                     self.node(cls.source))

    def named(self, names):
        """The devices of each schematic name's class, by name."""
        found = {}
        for name in names:
            cls = next((cls for cls in self.classes if name in cls.names), None)
            if cls is None:
                raise NetlistError(f"the schematic of {self.cell} has no {name}")
            found[name] = self.find(cls)
        return found


def view(text, cell, schematic=None, top=None):
    return View(text, cell, read(SCHEMATIC.format(cell=cell)) if schematic is None else schematic,
                read(TOP) if top is None else top)


def nets_of(device):
    if isinstance(device, netlist.Resistor):
        return (*device.ends, device.bulk)
    return (device.drain, device.gate, device.source, device.bulk)


def flat_members(views):
    """Cell of every device of a flat kerbuf.

    A device belongs to the cell whose prefixed inner nets it touches. Nets named by
    neither kerbuf nor a cell (the joints of a split resistor) take the cell of a device
    on them, and a device on top-level nets alone is placed by the connections of a
    schematic class.
    """
    devices = views[0].devices()
    nets = {name: nets_of(device) for name, device in devices.items()}
    top_nets = set().union(*(cell_view.top_nets for cell_view in views))
    owner = {}
    for cell_view in views:
        prefix = cell_view.instance + "_"
        for name_nets in nets.values():
            for net in name_nets:
                if net.startswith(prefix) and net not in top_nets:
                    owner[net] = cell_view.cell

    cells = {}
    while True:
        changed = False
        for name, device_nets in nets.items():
            if name not in cells:
                seen = {owner[net] for net in device_nets if net in owner}
                if len(seen) > 1:
                    raise NetlistError(f"{name} joins nets of {' and '.join(sorted(seen))}")
                if seen:
                    cells[name] = seen.pop()
                    changed = True
            if name in cells:
                for net in device_nets:
                    if net not in top_nets and net not in owner:
                        owner[net] = cells[name]
                        changed = True
        if changed:
            continue
        for name, device in devices.items():
            if name in cells:
                continue
            matched = {cell_view.cell for cell_view in views
                       if any(cell_view.matches(cls, device) for cls in cell_view.classes)}
            if len(matched) == 1:
                cells[name] = matched.pop()
                changed = True
        if not changed:
            break

    for name, device_nets in nets.items():
        if name not in cells:
            raise NetlistError(f"{name} on {' '.join(device_nets)} belongs to no one cell of {TOP_CELL}")
        others = {owner[net] for net in device_nets if net in owner} - {cells[name]}
        if others:
            raise NetlistError(f"{name} of {cells[name]} joins nets of {' and '.join(sorted(others))}")
    return cells


def members(text, schematic=None, top=None):
    """Views of kerbuf's cells, and the cell of every MOS device and rppd resistor by its path below kerbuf."""
    top = read(TOP) if top is None else top
    placed = instances(top)
    schematic = schematics(placed) if schematic is None else schematic
    views = {cell: View(text, cell, schematic[cell], top) for cell in placed}
    cells = {}
    for cell_view in views.values():
        if not cell_view.flat:
            cells.update({cell_view.path(name): cell_view.cell for name in cell_view.devices()})
    flat = [cell_view for cell_view in views.values() if cell_view.flat]
    if flat:
        cells.update(flat_members(flat))
    return views, cells


def noise_labels(text, schematic=None, top=None):
    """Noise group of every MOS device and rppd resistor of kerbuf's cells, by its path below kerbuf."""
    views, cells = members(text, schematic, top)
    labels = {path: OTHER_GROUP[cell] for path, cell in cells.items()}
    for cell, groups in NAMED_GROUPS.items():
        for label, names in groups:
            # a group member that the schematic leaves out (a design without the summing
            # mirror's source resistors) is not looked for; one that it holds must be found
            present = [name for name in names if any(name in cls.names for cls in views[cell].classes)]
            for found in views[cell].named(present).values():
                for path in found.paths:
                    if cells.get(path) != cell:
                        raise NetlistError(f"{path} of {label} is not a device of {cell}")
                    labels[path] = label
    return labels


def probe(path, model, quantity):
    return f"@n.{path}.n{model}[{quantity}]"


def gm_sum(prefix, found):
    """ngspice expression of the summed gm of the found devices, the instance path of kerbuf in front."""
    return " + ".join(probe(prefix + path, found.model, "gm") for path in found.paths)


def current_sum(prefix, found):
    """The summed channel current, each finger's taken as a magnitude because drain and source may be swapped."""
    return " + ".join(f"abs({probe(prefix + path, found.model, 'ids')})" for path in found.paths)


def switch_probe(text, prefix="xdut.", schematic=None, top=None):
    """Vectors to save and the summed current of the input stage's switch XMSW."""
    found = view(text, "input_stage", schematic, top).named(["xmsw"])["xmsw"]
    vectors = " ".join(probe(prefix + path, found.model, "ids") for path in found.paths)
    return vectors, current_sum(prefix, found)


def element_pattern(prefix, paths):
    """Exactly the noise element totals of the device paths (the kit names them n.PATH.nsg13_hv_pmos, n.PATH.nr1)."""
    if not paths:
        return re.compile(r"(?!)")
    alternatives = "|".join(re.escape(prefix + path) for path in sorted(paths))
    return re.compile(rf"^n\.(?:{alternatives})\.n(?:{'|'.join(MOS)}|r1)$")
