import math
import re
from dataclasses import dataclass
from pathlib import Path

MOS_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_CELLS = ("cap_cmim", "rppd", "rhigh", "rsil")
SLEEP_LINES = ("pd", "pd_t")    # high in sleep, so a pmos gated by one is off


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    cell: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)

    @property
    def spice_name(self):
        # the kit cell holds one OSDI instance, N followed by the cell name
        return f"n.{self.path}.n{self.cell}"


# NETLIST
def statements(path, title=True, seen=None):
    """Statements of a deck with continuations joined, comments and control blocks dropped and
    relative includes read in place. Absolute includes are the kit's and are skipped."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise LeakageError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise LeakageError(f"{path} is included twice")
    seen.add(path.resolve())

    lines = []
    for raw in path.read_text().splitlines()[1 if title else 0:]:
        text = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if text.startswith("+"):
            if not lines:
                raise LeakageError(f"{path}: continuation before any statement")
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    result, control = [], False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".include":
            target = line.split(None, 1)[1].strip("'\" ")
            if not Path(target).is_absolute():
                result += statements(path.parent / target, False, seen)
        else:
            result.append(line.lower())
    return result


def subcircuits(lines):
    """Subcircuit definitions as {name: (ports, body)}, and the top-level statements."""
    definitions, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise LeakageError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise LeakageError(".ends without .subckt")
            if current[0] in definitions:
                raise LeakageError(f"subcircuit {current[0]} is defined twice")
            definitions[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise LeakageError(f"subcircuit {current[0]} has no .ends")
    return definitions, top


def flatten(deck):
    """Every MOS device of a deck, with its hierarchical path and the flattened nets of its terminals."""
    definitions, top = subcircuits(statements(deck))
    devices = []

    def expand(body, prefix, nets):
        for line in body:
            if not line.startswith("x"):
                continue
            words = line.split()
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise LeakageError(f"instance line cannot be read: {line}")
            cell, nodes = plain[-1], [nets(node) for node in plain[:-1]]
            path = f"{prefix}{words[0]}"
            if cell in MOS_CELLS:
                if len(nodes) != 4:
                    raise LeakageError(f"{path}: a MOS device needs 4 nodes, not {len(nodes)}")
                devices.append(Device(path, cell, *nodes))
            elif cell in definitions:
                ports, inner = definitions[cell]
                if len(ports) != len(nodes):
                    raise LeakageError(f"{path}: {len(nodes)} nodes on {cell}, which has {len(ports)} ports")
                mapping = dict(zip(ports, nodes))
                expand(inner, f"{path}.", lambda node, m=mapping, p=path: m.get(node, "0" if node == "0" else f"{p}.{node}"))
            elif cell not in PASSIVE_CELLS:
                raise LeakageError(f"{path}: subcircuit {cell} is not defined")

    expand(top, "", lambda node: node)
    if not devices:
        raise LeakageError(f"{deck}: no MOS devices")
    return devices


# SUPPLY RAILS
def supply_rails(devices, supply):
    """The supply net and every rail fed from it through a sleep header, with the headers.

    A header is a pmos gated by a sleep line whose far side feeds the source or well of two or
    more devices. Its current is the sum of their paths, so its rail counts as supply and the
    header itself is no path. A sleep switch on a single branch stays a device of that path.
    """
    rails, headers = {supply}, set()
    sleep = {net for device in devices for net in device.terminals if net.rsplit(".", 1)[-1] in SLEEP_LINES}
    grown = True
    while grown:
        grown = False
        for device in devices:
            if device.cell != "sg13_lv_pmos" or device.gate not in sleep or device in headers:
                continue
            for near, far in ((device.source, device.drain), (device.drain, device.source)):
                if near not in rails or far in rails:
                    continue
                fed = [other for other in devices if other is not device and far in (other.source, other.bulk)]
                if len(fed) >= 2:
                    rails.add(far)
                    headers.add(device)
                    grown = True
    return rails, headers


# DRAIN CURRENTS
def read_show(path):
    """Drain currents from the ngspice command 'show all : ide' with altshow set, by device name.

    Devices without a drain current (resistors, sources) map to None."""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"{path}: no such file")
    currents, name = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if not line[0].isspace() and line.endswith(":"):
            name = line[:-1].strip().lower()
            if name in currents:
                raise LeakageError(f"{path}:{number}: device {name} listed twice")
            currents[name] = None
            continue
        words = line.split()
        if name is None:
            raise LeakageError(f"{path}:{number}: value before any device name")
        if words[0] == "model":
            continue
        if words[0] != "ide" or len(words) != 2:
            raise LeakageError(f"{path}:{number}: line cannot be read: {line.strip()}")
        if set(words[1]) == {"?"}:
            continue
        try:
            value = float(words[1])
        except ValueError:
            raise LeakageError(f"{path}:{number}: drain current {words[1]} is not a number") from None
        if not math.isfinite(value):
            raise LeakageError(f"{path}:{number}: drain current is {value}")
        currents[name] = value
    if not currents:
        raise LeakageError(f"{path}: no devices")
    return currents


def leakage_paths(devices, currents, supply="vdd"):
    """Drain current of every MOS device on the supply or a header rail, largest first, and the headers.

    A device whose current cannot be read is an error, never a skip."""
    rails, headers = supply_rails(devices, supply)
    paths = []
    for device in devices:
        if device in headers or not set(device.terminals) & rails:
            continue
        value = currents.get(device.spice_name)
        if value is None:
            raise LeakageError(f"no drain current for {device.spice_name}")
        paths.append((device.path, abs(value)))
    if not paths:
        raise LeakageError(f"no device has a terminal on {supply}")
    paths.sort(key=lambda path: path[1], reverse=True)
    header_currents = []
    for device in sorted(headers, key=lambda device: device.path):
        value = currents.get(device.spice_name)
        if value is None:
            raise LeakageError(f"no drain current for {device.spice_name}")
        header_currents.append((device.path, abs(value)))
    return paths, header_currents
