"""am_units: the array's units as the schematic gives them"""

import re

# SPICE model -> kit PCell (library SG13_dev)
PCELLS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV",
          "sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
SUPPLIES = ("VDDA", "VSS")


class NetlistError(Exception):
    pass


def microns(text):
    """'2.8u' -> 2.8; '500n' -> 0.5."""
    match = re.fullmatch(r"([-+0-9.eE]+)([unm]?)", text.strip())
    if not match:
        raise NetlistError(f"size {text!r} is not a number")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[match.group(2)]
    return float(match.group(1)) * scale


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.model = name, model
        self.d, self.g, self.s, self.b = nodes
        self.w = microns(params.get("w", "0"))
        self.l = microns(params.get("l", "0"))
        self.ng = int(params.get("ng", "1"))
        if self.w <= 0 or self.l <= 0:
            raise NetlistError(f"{name}: no w or l")

    @property
    def pmos(self):
        return "pmos" in self.model

    def key(self):
        return (self.model, round(self.w, 4), round(self.l, 4), self.ng)


def spice_lines(text):
    """A SPICE text's statements: continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subckt(path, name):
    """Ports of one subcircuit and its statements, split into words, in the order written."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error}")
    ports, body, inside = None, [], False
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif head.startswith(".ends"):
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return ports, body


def instance(words):
    """(nodes and model, parameters) of an instance line."""
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    return positional, params


def read_array(path, name="am_array"):
    """Ports and transistors of the subcircuit, in the order written."""
    ports, body = subckt(path, name)
    found = []
    for words in body:
        if words[0].lower().startswith("x"):
            positional, params = instance(words)
            if len(positional) != 5:
                raise NetlistError(f"{words[0]}: a transistor needs four nodes and a model")
            if positional[-1] not in PCELLS:
                raise NetlistError(f"{words[0]}: no PCell for model {positional[-1]}")
            found.append(Device(words[0], positional[:4], positional[-1], params))
    if not found:
        raise NetlistError(f"{path}: {name} holds no transistor")
    return ports, found


class Unit:
    """One unit: its devices in schematic order, the current-carrying one first."""

    def __init__(self, index, devices, ports):
        self.index = index
        self.group = index % 4
        self.devices = devices
        self.main = max(devices, key=lambda d: (d.pmos, d.w * d.l))
        self.local = []
        for device in devices:
            for net in (device.d, device.g, device.s, device.b):
                if net not in ports and net not in self.local:
                    self.local.append(net)

    def slot(self, net):
        """A net as the tile sees it: a local net by its place, a port by name."""
        return f"@{self.local.index(net)}" if net in self.local else net


def units(ports, found):
    """(units, dummies): units are the groups of devices joined by internal nets; a device on
    ports only goes with the unit written above it, unless gate, drain and source share a net."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in found:
        local = [n for n in (device.d, device.g, device.s, device.b) if n not in ports]
        for net in local[1:]:
            parent[root(net)] = root(local[0])
    members, dummies, order = {}, [], []
    key = None
    for device in found:
        local = [n for n in (device.d, device.g, device.s, device.b) if n not in ports]
        if not local:
            if device.d == device.g == device.s or key is None:
                # an edge dummy: gate, drain and source on one net
                dummies.append(device)
                continue
            # on ports only (a device across a bus): it belongs to the unit written above it
            members[key].append(device)
            continue
        key = root(local[0])
        if key not in members:
            members[key] = []
            order.append(key)
        members[key].append(device)
    result = [Unit(i, members[key], ports) for i, key in enumerate(order)]
    check_identical(result)
    return result, dummies


def check_identical(found):
    """Every unit has the same devices, sizes and local wiring as the first."""
    if not found:
        raise NetlistError("no unit in the array")
    first = found[0]
    for unit in found[1:]:
        if len(unit.devices) != len(first.devices):
            raise NetlistError(f"unit {unit.index}: {len(unit.devices)} devices, unit 0 has {len(first.devices)}")
        for mine, model in zip(unit.devices, first.devices):
            if mine.key() != model.key():
                raise NetlistError(f"{mine.name} differs in size from {model.name}")
            for term in "dsb":
                a, b = unit.slot(getattr(mine, term)), first.slot(getattr(model, term))
                if a != b:
                    raise NetlistError(f"{mine.name}.{term} on {a}, {model.name}.{term} on {b}")
            if mine.g in unit.local and unit.slot(mine.g) != first.slot(model.g):
                raise NetlistError(f"{mine.name}.g on another local net than {model.name}.g")


def channel_nets(ports, found):
    """Ports that reach a source, drain or body: the analog and supply nets."""
    seen = {n for d in found for n in (d.d, d.s, d.b)}
    return [p for p in ports if p in seen]
