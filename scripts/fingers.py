#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fingers.py   Merge the parallel fingers of an extracted FET
# ------------------------------------------------------------------------------

"""Magic writes every finger of a FET as an instance of its own, so the
extracted core holds about 900 nfet_01v8 instances, and its transient benches
run ten times slower than the schematic. Fingers with the same four nets,
model and length are one device: they become one instance with the summed
width, nf equal to their count, and the summed drain and source areas and
perimeters, as the schematic writes a multi-finger FET. Drain and source of a
finger drawn the other way round are swapped back, with their areas."""

import argparse
import sys
from collections import OrderedDict

from spice_lines import logical_lines


class FingerError(Exception):
    """A line that can't be read or merged."""


# Magic writes large areas and perimeters with a scale letter (1.52976k)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(word, path):
    lower = word.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lower.endswith(suffix):
            number, scale = lower[:-len(suffix)], SCALES[suffix]
            break
    else:
        number, scale = lower, 1.0
    try:
        return float(number) * scale
    except ValueError:
        raise FingerError(f"{path}: cannot read the value {word}") from None


def merge(lines, path):
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and "fet_" in words[5]
                and all("=" in word for word in words[6:])):
            out.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        params = dict(word.lower().split("=", 1) for word in words[6:])
        missing = {"w", "l", "ad", "as", "pd", "ps"} - set(params)
        if missing:
            raise FingerError(f"{path}: {words[0]} lacks {', '.join(sorted(missing))}")
        if "nf" in params or "m" in params:
            out.append(line)
            continue
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (drain, gate, source, body, model, params["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in ("w", "ad", "as", "pd", "ps"):
            group[name] += value(params[name], path)
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            drain, gate, source, body, model, length = item
            text.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={group['w']:.6g} l={length} "
                        f"nf={group['count']} ad={group['ad']:.6g} as={group['as']:.6g} "
                        f"pd={group['pd']:.6g} ps={group['ps']:.6g}")
        else:
            text.append(item)
    return text, sum(group["count"] for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of the FETs of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(logical_lines(args.netlist), args.netlist)
    except (OSError, FingerError) as error:
        print(f"fingers.py: {error}", file=sys.stderr)
        return 1
    if not fingers:
        print(f"fingers.py: {args.netlist}: no FET finger found", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
