"""Drawn OTA replicas"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = (1, 2, 3)
INSTANCE = "xotai"
GATES = {"cmo1": "cmg1", "cmo2": "cmg2"}


class DrawnError(Exception):
    """A netlist from which a drawn OTA cannot be cut."""


def replica_name(section):
    """Name the replica subcircuit of one section's OTA."""
    return f"ota_drawn{section}"


def join_lines(text):
    """Join SPICE continuation lines."""
    return re.sub(r"\n\+", " ", text)


def subckt_body(text, name):
    """Return the port list and the lines of one subcircuit."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", join_lines(text),
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if match is None:
        raise DrawnError(f"no subcircuit {name}")
    ports = [word.lower() for word in match.group(1).split() if "=" not in word]
    lines = [line.split("$")[0].strip() for line in match.group(2).splitlines()]
    return ports, [line for line in lines if line and not line.startswith("*")]


def instance_nodes(line):
    """Split an X line into its name, nodes, model and parameters."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), \
        [word for word in words[1:] if "=" in word]


def schematic_map(section):
    """Read how a section wires OTA I, and which OTA devices sit on the gate side of each CMFB output.

    Returns the OTA's ports, OTA I's parameters, a map from section net to OTA port, the section
    nets that only OTA I uses, and for each split net (cmo1, cmo2) the other-node sets of its
    gate-side devices.
    """
    ota_ports, ota_lines = subckt_body((ROOT / "spice/ota.sp").read_text(), "ota")
    schematic = f"spice/pole{section}.sp"
    _, pole_lines = subckt_body((ROOT / schematic).read_text(), f"pole{section}")

    # Map the section's nets onto OTA I's ports
    instances = [instance_nodes(line) for line in pole_lines if line.lower().startswith("x")]
    found = [nodes for name, nodes, model, _ in instances if name == INSTANCE]
    parameters = [words for name, _, _, words in instances if name == INSTANCE]
    if len(found) != 1 or len(found[0]) != len(ota_ports):
        raise DrawnError(f"{schematic} has no {INSTANCE} with the OTA's {len(ota_ports)} ports")
    port_of = {}
    for port, net in zip(ota_ports, found[0]):
        port_of.setdefault(net, port)
    elsewhere = {net for name, nodes, _, _ in instances if name != INSTANCE for net in nodes}
    own = {net for net in found[0] if net not in elsewhere}

    # Collect the gate side of each CMFB output
    # cmg1 and cmg2 join cmo1 and cmo2 in the drawn section, so the replica splits them
    # again to cut the loops there, and knows a device by the nets besides the joined one.
    gate_side = {}
    for output, gate in GATES.items():
        signatures = []
        for line in ota_lines:
            if not line.lower().startswith("x"):
                continue
            _, nodes, _, _ = instance_nodes(line)
            if gate in nodes:
                signatures.append(frozenset(node for node in nodes if node != gate))
        gate_side[output] = set(signatures)
    return ota_ports, parameters[0], port_of, own, gate_side


def cut(netlist_text, section):
    """Return the text of subcircuit ota_drawnN for section N and a line that says what it holds.

    From an extracted poleN (nets named xotai_*), it holds OTA I's devices and every
    capacitor that touches one of its own nets; a capacitor's far end on another block's
    net goes to vss. From a schematic poleN, it wraps the schematic OTA with OTA I's parameters.
    """
    if section not in SECTIONS:
        raise DrawnError(f"there is no section {section}")
    ota_ports, parameters, port_of, own_ports, gate_side = schematic_map(section)
    replica = replica_name(section)
    cell = f"pole{section}"
    header = f".subckt {replica} {' '.join(ota_ports)}"
    _, lines = subckt_body(netlist_text, cell)
    prefix = INSTANCE + "_"
    extracted = any(prefix in line.lower() for line in lines)
    if not extracted:
        if not any(instance_nodes(line)[0] == INSTANCE for line in lines if line.lower().startswith("x")):
            raise DrawnError(f"{cell} holds neither extracted {prefix}* nets nor an instance {INSTANCE}")
        instance = " ".join([f"x{replica}"] + ota_ports + ["ota"] + parameters)
        text = "\n".join([header, instance, f".ends {replica}", ""])
        return text, f"section {section} replica: the schematic OTA of {cell}"

    # Name the OTA's nets as its schematic does
    def is_own(net):
        return net.startswith(prefix) or net in own_ports

    def port_name(net):
        return net[len(prefix):] if net.startswith(prefix) else port_of.get(net)

    # Take OTA I's devices
    joined = {port_of[net] for net in own_ports if port_of.get(net) in gate_side}
    devices = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        name, nodes, model, settings = instance_nodes(line)
        if not any(is_own(node) for node in nodes):
            continue
        names = [port_name(node) for node in nodes]
        if None in names:
            raise DrawnError(f"{name} of OTA I in {cell} reaches a net of another block: {' '.join(nodes)}")

        # Move gate-side devices onto cmg1 or cmg2
        for output in joined:
            if output in names:
                others = frozenset(node for node in names if node != output)
                if others in gate_side[output]:
                    names = [GATES[output] if node == output else node for node in names]
        devices.append(" ".join([name] + names + [model] + settings))

    # Take the capacitors that touch OTA I
    capacitors = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise DrawnError(f"unreadable capacitor line: {line}")
        ends = [node.lower() for node in words[1:3]]
        if not any(is_own(node) for node in ends):
            continue
        names = [port_name(node) or "vss" for node in ends]
        capacitors.append(f"{words[0]} {names[0]} {names[1]} {words[3]}")
    if not devices or not capacitors:
        raise DrawnError(f"OTA I of {cell} gave {len(devices)} devices and {len(capacitors)} capacitors")
    for output in joined:
        gates = sum(1 for line in devices if f" {GATES[output]} " in f" {line} ")
        if gates == 0:
            raise DrawnError(f"no device of OTA I in {cell} lies on the gate side of {output}")
    text = "\n".join([header] + devices + capacitors + [f".ends {replica}", ""])
    summary = (f"section {section} replica: OTA I of the extracted {cell}, {len(devices)} devices, "
               f"{len(capacitors)} capacitors")
    return text, summary


def cut_all(netlist_text):
    """Return the replicas of the three sections' OTAs in one text, and a line for each."""
    texts, summaries = [], []
    for section in SECTIONS:
        text, summary = cut(netlist_text, section)
        texts.append(text)
        summaries.append(summary)
    return "\n".join(texts), summaries
