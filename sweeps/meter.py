"""Metered copy of an xschem leaf netlist, with a 0 V source on every device terminal at the supply."""

import argparse
import csv
import re
import sys
from pathlib import Path

KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
KIT_TWO_TERMINAL = re.compile(r"sky130_fd_pr__(cap|res)_\w+", re.IGNORECASE)
SUBCKT = re.compile(r"^\*{0,2}\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\*{0,2}\.ends\b", re.IGNORECASE)
# a token may hold quoted or braced parameter expressions with spaces
TOKEN = re.compile(r"""(?:[^\s'"{]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")
PARAMETER = re.compile(r"^[^'\"{=]+=")
COLUMNS = ("meter", "instance", "terminal", "net")


class MeterError(Exception):
    """A netlist that cannot be metered."""


# PARSING

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.startswith("*+") and lines and SUBCKT.match(lines[-1]):
            lines[-1] += " " + line[2:].strip()
        else:
            lines.append(line)
    return lines


def top_cell(text, source):
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    if len(starts) != 1:
        raise MeterError(f"{source}: {len(starts)} .subckt lines, a leaf netlist has exactly one")
    start = starts[0]
    stop = next((index for index in range(start + 1, len(lines)) if ENDS.match(lines[index])), None)
    if stop is None:
        raise MeterError(f"{source}: the .subckt has no .ends")
    name, ports = SUBCKT.match(lines[start]).groups()
    return name, ports.split(), lines[start + 1:stop]


def split_element(line):
    tokens = TOKEN.findall(line)
    count = next((index for index, token in enumerate(tokens) if PARAMETER.match(token)), len(tokens))
    positional = tokens[:count]
    parameters = line[line.index(tokens[count]):] if count < len(tokens) else ""
    return positional, parameters


def terminals(positional):
    """Node positions, their names, the body's position (or None) and the device's model."""
    name = positional[0]
    kind = name[0].lower()
    if kind == "m" and len(positional) >= 6:
        return [1, 2, 3, 4], ["d", "g", "s", "b"], 4, positional[5]
    if kind == "x" and len(positional) >= 3:
        model = positional[-1]
        if KIT_MOS.fullmatch(model) and len(positional) == 6:
            return [1, 2, 3, 4], ["d", "g", "s", "b"], 4, model
        if KIT_TWO_TERMINAL.fullmatch(model) and len(positional) in (4, 5):
            count = len(positional) - 2
            return [1, 2, 3][:count], ["1", "2", "b"][:count], 3 if count == 3 else None, model
        return None, None, None, model
    if kind in "cr" and len(positional) >= 3:
        return [1, 2], ["1", "2"], None, None
    return None, None, None, None


def driven_net(roles, nodes, supply):
    """The drain, else the source, else the gate; for a two-terminal device, the other end."""
    order = ["d", "s", "g"] if "d" in roles else ["1", "2"]
    for role in order:
        node = nodes[roles.index(role)]
        if node.lower() != supply:
            return node
    return supply


def through_stacks(net, start, devices, ports):
    """Follow a series stack from its inner node to the net that it drives.

    An inner node is no port and no gate, and holds the channels of exactly two transistors
    and nothing else. The far end of the other transistor is the driven net.
    """
    seen = {start.lower(), net.lower()}
    while net.lower() not in ports:
        touching = [(nodes, roles) for nodes, roles in devices if net.lower() in nodes]
        channels = [(nodes, roles) for nodes, roles in touching
                    if "d" in roles and net.lower() in (nodes[roles.index("d")], nodes[roles.index("s")])]
        gated = any("g" in roles and nodes[roles.index("g")] == net.lower() for nodes, roles in touching)
        if len(touching) != 2 or len(channels) != 2 or gated:
            break
        onward = [nodes[roles.index("s")] if nodes[roles.index("d")] == net.lower() else nodes[roles.index("d")]
                  for nodes, roles in channels]
        following = [node for node in onward if node not in seen]
        if len(following) != 1:
            break
        net = following[0]
        seen.add(net)
    return net


# METERING

def meter(text, source, supply="vcc", name=None):
    cell, ports, body = top_cell(text, source)
    supply = supply.lower()
    if supply not in (port.lower() for port in ports):
        raise MeterError(f"{source}: {cell} has no port {supply} (ports {' '.join(ports)})")
    name = name or f"{cell}_metered"

    # ELEMENTS AND THEIR NODES
    parsed = []
    for line in body:
        stripped = line.strip()
        if not stripped or not stripped[0].isalpha():
            parsed.append((line, None))
            continue
        positional, parameters = split_element(stripped)
        parsed.append((stripped, (positional, parameters, *terminals(positional))))
    devices = []
    for _, element in parsed:
        if element:
            positional, _, positions, roles, _, _ = element
            if positions is None:
                devices.append(([token.lower() for token in positional[1:]], []))
            else:
                devices.append(([positional[position].lower() for position in positions], roles))
    taken = {token.lower() for _, element in parsed if element for token in element[0]}
    lower_ports = {port.lower() for port in ports}

    # METERS
    out = [f".subckt {name} {' '.join(ports)}"]
    meters = []
    for line, element in parsed:
        if not element:
            out.append(line)
            continue
        positional, parameters, positions, roles, body_position, model = element
        instance = positional[0]
        if positions is None:
            if supply in (token.lower() for token in positional[1:]):
                what = f"an instance of {model}" if model else "an element"
                raise MeterError(
                    f"{source}: {instance} is {what} on {supply}, and only kit transistors, "
                    f"capacitors and resistors can be metered"
                )
            out.append(line)
            continue

        nodes = [positional[position] for position in positions]
        net = driven_net(roles, nodes, supply)
        if "d" in roles:
            net = through_stacks(net, supply, devices, lower_ports)
        copy = list(positional)
        for position, role in zip(positions, roles):
            if position == body_position or positional[position].lower() != supply:
                continue
            node = f"{instance}_{role}".lower()
            source_name = f"v{node}"
            if node in taken or source_name in taken:
                raise MeterError(f"{source}: the meter node {node} or source {source_name} is already in {cell}")
            taken.update((node, source_name))
            copy[position] = node
            out.append(f"{source_name} {positional[position]} {node} 0")
            meters.append({"meter": source_name, "instance": instance, "terminal": role, "net": net})
        out.append(" ".join(copy) + (" " + parameters if parameters else ""))
    out.append(".ends")

    if not meters:
        raise MeterError(f"{source}: no device of {cell} has a terminal on {supply}")
    return "\n".join(out) + "\n", meters


def write(source, target, supply, name):
    text, meters = meter(Path(source).read_text(errors="replace"), source, supply, name)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* metered copy of {source}\n" + text)
    with open(target.with_suffix(".csv"), "w", newline="") as table:
        writer = csv.DictWriter(table, COLUMNS)
        writer.writeheader()
        writer.writerows(meters)
    return meters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="a leaf netlist written by xschem")
    parser.add_argument("target", help="the metered netlist; its meter table goes beside it as .csv")
    parser.add_argument("--supply", default="vcc")
    parser.add_argument("--name", help="the metered subcircuit's name (default: the cell's, with _metered)")
    args = parser.parse_args(argv)

    try:
        meters = write(args.source, args.target, args.supply, args.name)
    except (MeterError, OSError) as error:
        print(f"sweeps/meter.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.target}: {len(meters)} meters on {len({row['net'] for row in meters})} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
