#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py  parallel fingers of the extracted vco as one device
# ------------------------------------------------------------------------------
"""Usage: merge_fingers.py IN OUT

Magic extracts every finger as a transistor of its own. Fingers with the same model, W, L
and nets (drain and source in either order) become one instance with m and mult set to
their count, which ngspice multiplies and the kit's mismatch scales by 1/sqrt(mult), and
their junction areas and perimeters averaged on each net, so that their sums stay as
extracted.
Capacitors and every other line pass through unchanged."""
import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        sys.exit(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or not any("fet" in f for f in fields[5:6]):
            out.append(("line", line))
            continue
        drain, gate, source, body, model = fields[1:6]
        params = OrderedDict(f.split("=", 1) for f in fields[6:])
        if {"m", "mult"} & set(params):
            sys.exit(f"{fields[0]} is already multiplied")
        key = (model, tuple(sorted((drain, source))), gate, body, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "nets": (drain, gate, source, body),
                           "params": params, "sums": dict.fromkeys(JUNCTION, 0.0), "count": 0}
            out.append(("group", key))
        group = groups[key]
        group["count"] += 1
        # a finger drawn the other way round gives its drain junction to the group's source
        swapped = drain != group["nets"][0]
        for name in JUNCTION:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            group["sums"][name] += number(params.get(own, "0"))
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        group = groups[item]
        count = group["count"]
        params = OrderedDict(group["params"])
        for name in JUNCTION:
            params[name] = f"{group['sums'][name] / count:.6g}"
        params["mult"] = str(count)
        params["m"] = str(count)
        text.append(" ".join([group["name"], *group["nets"], item[0]]
                             + [f"{k}={v}" for k, v in params.items()]))
    return text, sum(g["count"] for g in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as src:
        lines = src.read().replace("\n+", " ").splitlines()
    text, fingers, devices = merge(lines)
    if fingers == 0:
        sys.exit(f"{sys.argv[1]} holds no transistor")
    with open(sys.argv[2], "w") as dst:
        dst.write(f"* {sys.argv[1]}, parallel fingers merged by layout/merge_fingers.py\n")
        dst.write("\n".join(text) + "\n")
    print(f"{fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main()
