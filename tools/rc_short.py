#!/usr/bin/env python3

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

RESISTOR = re.compile(r"^(Rw\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$")
TRANSISTOR = re.compile(r"^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet\w*\b", re.IGNORECASE)
SHORT_OHM = "1m"
CONTACTS = "contacts"  # the copy with every transistor's source and drain contact resistance shorted


def net_of(node):
    """Net of an RC piece: ports and nets keep their name, their other pieces are NET__*."""
    return node.split("__", 1)[0]


def wire_nets(lines):
    nets = Counter()
    for line in lines:
        match = RESISTOR.match(line)
        if match:
            nets[net_of(match.group(2))] += 1
    return nets


def shorted(lines, net):
    """The netlist with every wire resistor of one net set to 1 mohm."""
    out, count = [], 0
    for line in lines:
        match = RESISTOR.match(line)
        if match and net_of(match.group(2)) == net and net_of(match.group(3)) == net:
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} {SHORT_OHM}{match.group(5)}"
            count += 1
        out.append(line)
    if not count:
        raise SystemExit(f"rc-short: no wire resistor of net {net}")
    return out, count


def shorted_contacts(lines):
    """The netlist with every wire resistor that ends on a transistor's source or drain set to
    1 mohm: the contact, li and diffusion resistance of each finger, which sits in series with
    its terminal alone."""
    terminals = set()
    for line in lines:
        match = TRANSISTOR.match(line)
        if match:
            terminals.update(match.groups())
    out, count = [], 0
    for line in lines:
        match = RESISTOR.match(line)
        if match and (match.group(2) in terminals or match.group(3) in terminals):
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} {SHORT_OHM}{match.group(5)}"
            count += 1
        out.append(line)
    if not count:
        raise SystemExit("rc-short: no wire resistor ends on a transistor's source or drain")
    return out, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copies of an RC netlist, each with the wire resistance of one net shorted.")
    parser.add_argument("netlist", type=Path, help="the core's RC netlist")
    parser.add_argument("out", type=Path, help="folder for NET/CELL.spice")
    parser.add_argument("--nets", help="nets to short, with commas between them (default: every net with wire resistors)")
    parser.add_argument("--list", action="store_true", help="print the nets with wire resistors and stop")
    args = parser.parse_args(argv)
    lines = args.netlist.read_text().splitlines()
    nets = wire_nets(lines)
    if not nets:
        raise SystemExit(f"rc-short: {args.netlist} holds no wire resistor")
    if args.list:
        print(" ".join(sorted(nets)))
        return 0

    # One copy for each net, and one with every net shorted
    chosen = args.nets.split(",") if args.nets else sorted(nets)
    for net in chosen:
        copy, count = shorted(lines, net)
        target = args.out / net / args.netlist.name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("\n".join(copy) + "\n")
        print(f"{net}: {count} wire resistors shorted in {target}")
    every = lines
    for net in nets:
        every, _ = shorted(every, net)
    target = args.out / "all" / args.netlist.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(every) + "\n")
    print(f"all: every wire resistor shorted in {target}")
    contacts, count = shorted_contacts(lines)
    target = args.out / CONTACTS / args.netlist.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(contacts) + "\n")
    print(f"{CONTACTS}: {count} wire resistors at transistors' sources and drains shorted in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
