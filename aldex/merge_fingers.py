"""Merge the fingers of an extracted block into one device each, for simulation.

    python3 -m aldex.merge_fingers EXTRACTED.spice MERGED.spice

Magic extracts a drawn block finger by finger (build/extracted/CELL.spice from
`signoff extract`), so the balun's 60 schematic devices become about 750 and a
whole-circuit transient takes several times as long, with the same circuit.
This writes the same netlist with the fingers of each device joined:

- MOS fingers are parallel when they share model, gate, bulk, length, finger
  width and the pair of source/drain nets. They become one finger of width w
  with m = n, the multiplier that signoff keeps in an extracted netlist (it
  writes nf = 1 there). ad, as, pd and ps are summed per net and shared out
  over the n copies, so each drain and source keeps its drawn junction area.
  The kit's mismatch scales with 1/sqrt(l w mult), so mult = n as well gives
  one draw the spread of the n fingers' mean, as signoff's own schematic
  netlists do for m.
- Shorted dummies (every terminal on one net) are joined the same way and keep
  their junction capacitance.
- Resistors, MIM capacitors and every wiring capacitor are copied unchanged,
  so the netlist holds all of Magic's capacitance.

Generated files are written under build/ and never committed.
"""

import collections
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$", re.IGNORECASE)


def parse_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unparsed number {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_params(words):
    params = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = parse_number(value)
    return params


def fmt(value):
    return f"{value:.6g}"


def merge(lines):
    """Return the merged netlist's lines; MOS fingers joined, the rest kept."""
    header, body, devices = [], [], collections.OrderedDict()
    in_subckt = False
    for line in lines:
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            in_subckt = True
            header.append(stripped)
            continue
        if stripped.lower().startswith(".ends"):
            in_subckt = False
            continue
        if not stripped or stripped.startswith("*"):
            if not in_subckt:
                header.append(stripped)
            continue
        if stripped.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        words = stripped.split()
        model_at = next((i for i, w in enumerate(words) if MOS.match(w)), None)
        if words[0][0] in "Xx" and model_at == 5:
            drain, gate, source, bulk = words[1:5]
            model = words[5]
            p = parse_params(words[6:])
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in p:
                    raise NetlistError(f"{words[0]}: no {key}")
            low, high = sorted((drain, source))
            key = (model, gate, bulk, low, high, p["l"], p["w"])
            entry = devices.setdefault(key, collections.Counter())
            entry["n"] += 1
            # junction area and perimeter on each of the two nets
            entry[("a", drain)] += p["ad"]
            entry[("p", drain)] += p["pd"]
            entry[("a", source)] += p["as"]
            entry[("p", source)] += p["ps"]
        elif words[0][0] in "XxCcRr":
            body.append(stripped)
        else:
            raise NetlistError(f"unexpected line {stripped!r}")
    if not header or not header[-1].lower().startswith(".subckt"):
        raise NetlistError("no .subckt line")
    merged = []
    for index, (key, entry) in enumerate(devices.items()):
        model, gate, bulk, low, high, length, width = key
        n = entry["n"]
        if low == high:
            ad = as_ = entry[("a", low)] / 2
            pd = ps = entry[("p", low)] / 2
        else:
            ad, as_ = entry[("a", low)], entry[("a", high)]
            pd, ps = entry[("p", low)], entry[("p", high)]
        merged.append(
            f"XF{index} {low} {gate} {high} {bulk} {model} L={fmt(length)} W={fmt(width)} "
            f"ad={fmt(ad / n)} as={fmt(as_ / n)} pd={fmt(pd / n)} ps={fmt(ps / n)} m={n} mult={n}")
    name = header[-1].split()[1]
    return header + merged + body + [f".ends {name}"]


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m aldex.merge_fingers EXTRACTED.spice MERGED.spice")
    try:
        with open(argv[1]) as source:
            lines = merge(source.read().splitlines())
    except (OSError, NetlistError) as error:
        raise SystemExit(f"merge_fingers: {argv[1]}: {error}")
    with open(argv[2], "w") as out:
        out.write(f"* Written by aldex/merge_fingers.py from {argv[1]}: fingers joined\n")
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
