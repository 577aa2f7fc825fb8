"""Merge the fingers that Magic extracts one by one back into one MOS instance each."""

import argparse
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text, line):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text, re.I)
    if not match:
        raise NetlistError(f"cannot read the value {text!r} in: {line}")
    return float(match[1]) * SCALE[match[2].lower()]


def parse_mos(line):
    """(name, [d, g, s, b], model, {key: text}) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or not MOS.match(positional[-1]):
        return None
    if len(positional) != 5 or any("=" not in word for word in words[1 + len(positional):]):
        raise NetlistError(f"a MOS line needs four nodes, a model and key=value parameters: {line}")
    values = dict(word.split("=", 1) for word in words[6:])
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise NetlistError(f"a MOS line without {' and '.join(missing)}: {line}")
    return words[0], positional[:4], positional[4], values


def spelled(name):
    """A schematic net's name as signoff writes it in an extraction."""
    return re.sub(r"[^\w!\[\]]+", "_", name)


def merge(lines, probes=()):
    """The netlist with every group of fingers on the same gate, body, source-drain pair and other parameters as
    one device, and the probed inner nets named as in the schematic."""
    renamed = {spelled(name): name for name in probes}
    groups, out = {}, []
    for line in lines:
        line = " ".join(renamed.get(word, word) for word in line.split())
        found = parse_mos(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, values = found
        others = tuple(sorted((key, text) for key, text in values.items() if key not in SUMMED))
        key = (model.lower(), gate, body, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, body), "model": model, "others": others,
                           "w": 0.0, "count": 0, "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            out.append(key)
        group = groups[key]
        group["w"] += value(values["w"], line)
        group["count"] += 1
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] += value(values.get(area, "0"), line)
            group["perimeter"][node] += value(values.get(perimeter, "0"), line)
    return [text if isinstance(text, str) else device_line(groups[text]) for text in out]


def device_line(group):
    drain, gate, source, body = group["nodes"]
    words = [group["name"], drain, gate, source, body, group["model"]]
    words += [f"w={group['w'] * 1e6:.6g}u", f"ng={group['count']}"]
    words += [f"{key}={text}" for key, text in group["others"]]
    words += [f"ad={group['area'][drain] * 1e12:.6g}p", f"pd={group['perimeter'][drain] * 1e6:.6g}u",
              f"as={group['area'][source] * 1e12:.6g}p", f"ps={group['perimeter'][source] * 1e6:.6g}u"]
    return " ".join(words)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's flat netlist from signoff extract")
    parser.add_argument("merged", help="the netlist with one instance a device")
    parser.add_argument("--probe", nargs="*", default=[], help="inner nets labelled in the layout, such as xcell.x1.mid")
    args = parser.parse_args()
    with open(args.extracted) as source:
        lines = merge(source, args.probe)
    with open(args.merged, "w") as target:
        target.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
