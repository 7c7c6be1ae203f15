#!/usr/bin/env python3
import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
SHARED = ("ad", "as", "pd", "ps")
SWAPPED = ("as", "ad", "ps", "pd")


class ParseError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ParseError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def written(value):
    return f"{value:.10g}"


def logical_lines(lines):
    joined = []
    for index, raw in enumerate(lines, 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise ParseError(f"line {index}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((index, line))
    return joined


def parse_instance(tokens, where):
    positional = []
    parameters = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ParseError(f"{where}: bad parameter '{token}'")
            parameters.append((key.lower(), value))
        elif parameters:
            raise ParseError(f"{where}: '{token}' follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise ParseError(f"{where}: instance without nodes and model")
    return positional[:-1], positional[-1], parameters


def merge(lines):
    entries = []
    groups = {}
    counts = {"mosfets_in": 0, "mosfets_out": 0, "capacitors_in": 0, "capacitors_out": 0}

    for index, line in logical_lines(lines):
        where = f"line {index}"
        tokens = line.split()
        head = tokens[0].lower() if tokens else "*"

        # COMMENTS AND CARDS
        if head.startswith("*") or head in (".subckt", ".ends", ".end"):
            entries.append(("text", line))
            continue

        # CAPACITORS
        if head.startswith("c"):
            if len(tokens) != 4:
                raise ParseError(f"{where}: capacitor needs two nodes and a value: {line}")
            counts["capacitors_in"] += 1
            key = ("c",) + tuple(sorted(tokens[1:3]))
            if key not in groups:
                groups[key] = len(entries)
                entries.append(("capacitor", {"tokens": tokens, "line": line, "value": 0.0, "count": 0}))
            group = entries[groups[key]][1]
            group["value"] += number(tokens[3], where)
            group["count"] += 1
            continue

        # RESISTORS
        if head.startswith("r"):
            if len(tokens) != 4:
                raise ParseError(f"{where}: resistor needs two nodes and a value: {line}")
            number(tokens[3], where)
            entries.append(("text", line))
            continue

        if not head.startswith("x"):
            raise ParseError(f"{where}: cannot parse: {line}")

        # OTHER DEVICES
        nodes, model, parameters = parse_instance(tokens, where)
        if not re.search(r"[np]fet", model, re.I):
            entries.append(("text", line))
            continue

        # MOSFETS
        if len(nodes) != 4:
            raise ParseError(f"{where}: MOSFET {tokens[0]} has {len(nodes)} nodes, not 4")
        values = dict(parameters)
        if len(values) != len(parameters):
            raise ParseError(f"{where}: a parameter is given twice in {tokens[0]}")
        counts["mosfets_in"] += 1
        multiplier = number(values.pop("m"), where) if "m" in values else 1.0
        drain, gate, source, bulk = nodes
        channel = tuple(sorted((drain, source)))
        others = tuple(sorted((k, v) for k, v in values.items() if k not in SHARED))
        key = ("x", model, gate, bulk, channel, others)
        if key not in groups:
            groups[key] = len(entries)
            entries.append(("mosfet", {"tokens": tokens, "nodes": nodes, "model": model,
                                       "parameters": parameters, "line": line, "m": 0.0, "count": 0,
                                       "totals": dict.fromkeys(SHARED, 0.0)}))
        group = entries[groups[key]][1]
        group["m"] += multiplier
        group["count"] += 1

        # Totals are kept on the group's first instance's drain and source, so a
        # finger drawn the other way round adds its drain terms to the source side.
        reversed_ = drain != group["nodes"][0]
        for own, side in zip(SHARED, SWAPPED if reversed_ else SHARED):
            if own in values:
                group["totals"][side] += multiplier * number(values[own], where)

    output = []
    for kind, payload in entries:
        if kind == "text":
            output.append(payload)
        elif kind == "capacitor":
            counts["capacitors_out"] += 1
            if payload["count"] == 1:
                output.append(payload["line"])
            else:
                output.append(" ".join(payload["tokens"][:3] + [written(payload["value"])]))
        else:
            counts["mosfets_out"] += 1
            output.append(payload["line"] if payload["count"] == 1 else mosfet_line(payload))
    return output, counts


def mosfet_line(group):
    multiplier = group["m"]
    fields = [group["tokens"][0], *group["nodes"], group["model"]]
    for key, value in group["parameters"]:
        if key in SHARED:
            value = written(group["totals"][key] / multiplier)
        if key != "m":
            fields.append(f"{key}={value}")
    given = {key for key, _ in group["parameters"]}
    for key in SHARED:
        if key not in given and group["totals"][key]:
            fields.append(f"{key}={written(group['totals'][key] / multiplier)}")
    fields.append(f"m={written(multiplier)}")
    return " ".join(fields)


def main():
    parser = argparse.ArgumentParser(
        description="Merge the fingers of each extracted MOSFET into one instance with m, "
                    "and the capacitors between each pair of nets into one.")
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    arguments = parser.parse_args()

    with open(arguments.netlist) as handle:
        lines = handle.readlines()
    try:
        merged, counts = merge(lines)
    except ParseError as error:
        sys.exit(f"merge_fingers: {arguments.netlist}: {error}")

    with open(arguments.output, "w") as handle:
        handle.write(f"* Generated by layout/merge_fingers.py from {arguments.netlist}, do not edit\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {counts['mosfets_in']} MOSFETs to {counts['mosfets_out']}, "
          f"{counts['capacitors_in']} capacitors to {counts['capacitors_out']}, wrote {arguments.output}")


if __name__ == "__main__":
    main()
