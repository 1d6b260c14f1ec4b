#!/usr/bin/env python3
"""Identical parallel devices as one line with m"""

import argparse
import re
import sys

MULTIPLIER = re.compile(r"^m\s*=\s*(\S+)$", re.I)


def multiplier(field):
    """Whole-number value of an m= field, None for any other field"""
    match = MULTIPLIER.match(field)
    if not match:
        return None
    value = match.group(1).strip("'{}").strip()
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"m must be a positive whole number, not {field}")
    return int(value)


def device_key(line):
    """Every field but the name and m, in order, and the device's m"""
    fields = line.split()
    if "=" in fields:
        raise ValueError(f"unreadable device line {line.strip()!r}")
    counts = [multiplier(field) for field in fields[1:]]
    found = [count for count in counts if count is not None]
    if len(found) > 1:
        raise ValueError(f"{fields[0]} has more than one m")
    rest = tuple(field for field, count in zip(fields[1:], counts) if count is None)
    return rest, found[0] if found else 1


def joined_lines(text):
    """Lines with every + continuation joined to the line it continues"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] = f"{lines[-1]} {line[1:].strip()}"
        else:
            lines.append(line)
    return lines


def merged_line(line, count):
    fields = line.split()
    kept = [fields[0]] + [field for field in fields[1:] if multiplier(field) is None]
    return " ".join(kept) + (f" m={count}" if count > 1 else "")


def collapse_subckt(body):
    """Body lines of one subcircuit with each group of identical devices on its first line"""
    # The mismatch writer splits a line with m into copies with a draw each, in
    # line order, so a group whose members were interleaved with other devices
    # now takes its draws in a different order from the same seed.

    # group devices by every field but the name and m
    groups = {}
    order = []
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "nN":
            order.append(("line", line))
            continue
        if len(fields) < 6:
            raise ValueError(f"short device line {line.strip()!r}")
        key, count = device_key(line)
        if key in groups:
            groups[key]["count"] += count
            groups[key]["members"] += 1
            continue
        groups[key] = {"line": line, "count": count, "members": 1}
        order.append(("device", key))

    # write each group where its first member stood
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        out.append(group["line"] if group["members"] == 1 else merged_line(group["line"], group["count"]))
    return out


def collapse(text):
    """Netlist text with the identical parallel devices of every subcircuit merged"""
    out = []
    body = None
    names = set()
    for line in joined_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if body is not None:
                raise ValueError(f"subckt {line.split()[1]} opens inside another")
            out.append(line)
            body = []
            names = set()
            continue
        if word.startswith(".ends"):
            if body is None:
                raise ValueError(".ends without .subckt")
            out += collapse_subckt(body)
            out.append(line)
            body = None
            continue
        if body is None:
            out.append(line)
            continue
        if word and not word.startswith(("*", ".")):
            if word in names:
                raise ValueError(f"two elements named {line.split()[0]}")
            names.add(word)
        body.append(line)
    if body is not None:
        raise ValueError("subckt is not closed")
    return "\n".join(out) + "\n"


def device_lines(text):
    return sum(1 for line in text.splitlines() if line[:1] in "nN")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        text = handle.read()
    merged = collapse(text)
    print(f"{args.netlist}: {device_lines(text)} device lines, {device_lines(merged)} after merging",
          file=sys.stderr)
    sys.stdout.write(merged)


if __name__ == "__main__":
    main()
