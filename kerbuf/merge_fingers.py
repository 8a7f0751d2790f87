"""Merge the parallel finger devices of an extracted netlist into one device each.

Magic extracts one device per finger. Fingers with the same model, gate, bulk, channel
nets and length become one device with the summed width, one finger count each, and the
summed junction areas and perimeters, turned to the first finger's drain and source.
Every other line, the wiring capacitances among them, is kept as it is.

    python3 -m kerbuf.merge_fingers EXTRACTED MERGED
"""

import argparse
import re
import sys

from kerbuf import netlist

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}      # each key's partner across the channel


class MergeError(ValueError):
    pass


def statements(text):
    """Logical lines, continuations joined; comments and blank lines kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+"):
            if not lines or lines[-1].lstrip().startswith("*") or not lines[-1].strip():
                raise MergeError("continuation line after a comment or at the start")
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, params) of a kit MOS line, or None for any other line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    if not words or not words[0].lower().startswith("x"):
        return None
    nodes = [word for word in words if "=" not in word]
    if nodes[-1] not in MOS_MODELS:
        return None
    if len(nodes) != 6:
        raise MergeError(f"{nodes[0]} has {len(nodes) - 2} nodes, a {nodes[-1]} has 4")
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{nodes[0]} has no {key}")
    if netlist.value(params.get("m", "1")) != 1 or netlist.value(params.get("ng", "1")) != 1:
        raise MergeError(f"{nodes[0]} is not a single finger (m or ng is not 1)")
    return (*nodes[:6], params)


def merge(text):
    """The netlist with the fingers of each parallel group merged into its first finger's line."""
    lines = statements(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            continue
        name, drain, gate, source, bulk, model, params = device
        key = (model, gate, bulk, frozenset((drain, source)), round(netlist.value(params["l"]) * 1e12))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((index, device))

    replaced = {}
    for key in order:
        fingers = groups[key]
        first_index, (name, drain, gate, source, bulk, model, params) = fingers[0]
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, (_, finger_drain, _, finger_source, _, _, finger_params) in fingers:
            turned = finger_drain != drain
            total["w"] += netlist.value(finger_params["w"])
            for junction in ("ad", "as", "pd", "ps"):
                if junction not in finger_params:
                    raise MergeError(f"{fingers[0][1][0]} and its fingers need ad, as, pd and ps")
                target = JUNCTIONS[junction] if turned else junction
                total[target] += netlist.value(finger_params[junction])
        extra = " ".join(f"{k}={v}" for k, v in params.items() if k not in ("w", "l", "ng", "m", *total))
        replaced[first_index] = (
            f"{name} {drain} {gate} {source} {bulk} {model} w={total['w'] * 1e6:.6g}u l={params['l']}"
            f" ng={len(fingers)} ad={total['ad'] * 1e12:.6g}p as={total['as'] * 1e12:.6g}p"
            f" pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u" + (f" {extra}" if extra else ""))
        for index, _ in fingers[1:]:
            replaced[index] = None

    result = []
    for index, line in enumerate(lines):
        if index in replaced:
            if replaced[index] is not None:
                result.append(replaced[index])
        else:
            result.append(line)
    return "\n".join(result) + "\n", sum(len(fingers) for fingers in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise MergeError(f"{args.extracted} holds no subcircuit")
        merged, fingers, devices = merge(text)
        if fingers == 0:
            raise MergeError(f"{args.extracted} holds no kit MOS device")
        with open(args.merged, "w") as handle:
            handle.write(f"* {args.merged}: written by kerbuf.merge_fingers from {args.extracted}\n")
            handle.write(merged)
    except (OSError, MergeError, netlist.NetlistError) as error:
        print(f"merge fingers: {error}", file=sys.stderr)
        return 1
    print(f"merge fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
