"""Names of the core's devices in the netlist that a bench simulates.

The drawn core's extracted netlist is flat, each finger and each resistor segment a device of
its own, with the schematic's net names (xconveyor/g2 becomes xconveyor_g2). Benches that probe
a device or group noise by device take the names from here, so the same deck serves the
schematic and the extracted core.
"""
import re
from collections import defaultdict
from pathlib import Path

from .spectrum import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CORE = "dccii_core"
SCHEMATIC = [ROOT / "cells" / name for name in ("dccii.spice", "ohmic_pair.spice", "dccii_core.spice")]
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
# Kit devices and the prefix of their inner model instance in ngspice's names
INNER = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "n", "rppd": "r", "rhigh": "r", "cap_cmim": "c"}


# NETLIST TEXT
def logical_lines(text):
    """Lines with continuations joined, comments and inline '$' comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each subcircuit's ports and its instances as (name, nets, model)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise MeasurementError(f"instance {words[0]} of {current} has no model")
            found[current][1].append((words[0], nets[:-1], nets[-1]))
    return found


def flatten(library, cell, nets=None, prefix=""):
    """Leaf devices of a cell as (path, nets, model), inner nets named as Magic names them."""
    ports, instances = library[cell]
    nets = nets if nets is not None else {port: port for port in ports}
    devices = []
    for name, pins, model in instances:
        local = [nets.get(pin, f"{prefix.replace('.', '_')}{pin}") for pin in pins]
        if model in library:
            inner_ports = library[model][0]
            if len(inner_ports) != len(local):
                raise MeasurementError(f"{name} gives {len(local)} nets to {model}'s {len(inner_ports)} ports")
            devices += flatten(library, model, dict(zip(inner_ports, local)), f"{prefix}{name}.")
        else:
            devices.append((f"{prefix}{name}", local, model))
    return devices


# MATCHING
def signature(nets, model):
    """What a device connects, with drain and source (or the two ends) unordered."""
    if model in MOS:
        drain, gate, source, bulk = nets
        return (model, gate, bulk, frozenset((drain, source)))
    return (model, frozenset(nets[:2]), tuple(nets[2:]))


def merge_series(devices, known):
    """Resistor segments in series through nets the schematic does not have, as one resistor each."""
    resistors = [device for device in devices if device[2] in ("rppd", "rhigh")]
    others = [device for device in devices if device[2] not in ("rppd", "rhigh")]
    ends = defaultdict(list)
    for index, (_, nets, _) in enumerate(resistors):
        for net in nets[:2]:
            ends[net].append(index)
    seen, merged = set(), []
    for index, (name, nets, model) in enumerate(resistors):
        if index in seen or all(net not in known for net in nets[:2]):
            continue
        chain, outer = [name], []
        seen.add(index)
        for net in nets[:2]:
            while net not in known:
                nexts = [other for other in ends[net] if other not in seen]
                if len(nexts) != 1:
                    raise MeasurementError(f"resistor segments at net {net} do not form one chain")
                seen.add(nexts[0])
                chain.append(resistors[nexts[0]][0])
                pair = resistors[nexts[0]][1][:2]
                net = pair[1] if pair[0] == net else pair[0]
            outer.append(net)
        merged.append((chain, outer + nets[2:], model))
    if len(seen) != len(resistors):
        raise MeasurementError("resistor segments with no end on a net of the schematic")
    return [([name], nets, model) for name, nets, model in others] + merged


def core_names(netlist_text, schematic_text=None):
    """For each schematic device of the core, its device names in the netlist.

    A netlist that holds the core's schematic hierarchy gives each device its own name. A flat
    netlist (the extracted core) gives each device the fingers or segments whose nets match;
    a device with no match, or a match left over that is not a dummy, fails.
    """
    if schematic_text is None:
        schematic_text = "\n".join(path.read_text() for path in SCHEMATIC)
    schematic = subcircuits(schematic_text)
    netlist = subcircuits(netlist_text)
    if CORE not in netlist:
        raise MeasurementError(f"the netlist has no subcircuit {CORE}")
    if CORE not in schematic:
        raise MeasurementError(f"the schematic has no subcircuit {CORE}")
    # Wire loads are not drawn devices
    wanted = [device for device in flatten(schematic, CORE) if device[2] in INNER]
    if any(model in netlist for _, _, model in netlist[CORE][1]):
        present = {path for path, _, _ in flatten(netlist, CORE)}
        missing = [path for path, _, _ in wanted if path not in present]
        if missing:
            raise MeasurementError(f"the netlist's core lacks {', '.join(missing)}")
        return {path: [path] for path, _, _ in wanted}
    known = {net for _, nets, _ in wanted for net in nets}
    drawn = [(name, nets, model) for name, nets, model in netlist[CORE][1] if model in INNER]
    by_signature = defaultdict(list)
    for names, nets, model in merge_series(drawn, known):
        by_signature[signature(nets, model)] += names
    names = {}
    for path, nets, model in wanted:
        key = signature(nets, model)
        if key not in by_signature:
            raise MeasurementError(f"no device of the netlist matches {path}")
        names[path] = by_signature.pop(key)
    # Dummies are off (gate on VSS) or shorted (drain on source)
    for key, left in by_signature.items():
        dummy = key[0] in MOS and (key[1] == "vss" or len(key[3]) == 1)
        if not dummy:
            raise MeasurementError(f"devices {' '.join(left)} of the netlist match no schematic device")
    return names


def inverse(names):
    """Netlist device name to schematic device path."""
    return {drawn: path for path, drawns in names.items() for drawn in drawns}


# OUTPUT FOR THE DECKS
def control_lines(names, sets):
    """A .control block that sets each probe list of a deck.

    sets maps a variable to (core instances, schematic devices); the variable then holds the
    netlist path of every finger of those devices, ready for @n.PATH.nsg13_hv_nmos[...], and
    VARIABLE_labels the instance and schematic device of each (xa.xmsense1).
    """
    lines = [".control"]
    for variable, (instances, devices) in sets.items():
        paths, labels = [], []
        for instance in instances:
            for device in devices:
                if device not in names:
                    raise MeasurementError(f"probe {variable} names {device}, which the core does not have")
                paths += [f"{instance}.{drawn}" for drawn in names[device]]
                labels += [f"{instance.split('.')[-1]}.{device.split('.')[-1]}"] * len(names[device])
        lines.append(f"set {variable} = ( {' '.join(paths)} )")
        lines.append(f"set {variable}_labels = ( {' '.join(labels)} )")
    lines.append(".endc")
    return lines


def device_lines(names, instances):
    """Lines 'netlist path  schematic path' for every device of each core instance."""
    return [f"{instance}.{drawn} {instance}.{path}" for instance in instances
            for drawn, path in sorted(inverse(names).items())]


def read_devices(path):
    """The map that device_lines wrote."""
    try:
        pairs = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise MeasurementError(f"{path}: not a list of device pairs")
    return dict(pairs)
