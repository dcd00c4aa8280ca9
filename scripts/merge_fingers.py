"""Merges the parallel fingers of Magic's extracted netlist back into one MOS with ng.

Magic writes one device per finger. Fingers with the same model, gate, bulk, length and finger
width whose drain and source join the same two nets become one device with the summed width, ng
set to the finger count, and the junction areas and perimeters summed on each side. Every other
line, the wiring capacitors included, is kept as it is.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any card")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(card):
    """(name, [d, g, s, b], model, {param: text}) of a MOS card, or None for any other card."""
    words = card.split()
    if not words or words[0][0] not in "xX":
        return None
    model_index = next((index for index, word in enumerate(words) if word in MOS_MODELS), None)
    if model_index is None:
        return None
    if model_index != 5:
        raise NetlistError(f"MOS card without four terminals: {card!r}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"MOS parameter without a value: {card!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOS card without {key}: {card!r}")
        value(params[key])
    return words[0], words[1:5], words[5], params


def merge(cards):
    """The cards with parallel fingers merged; the merged device stands where its first finger stood."""
    out = []
    groups = {}
    for card in cards:
        mos = parse_mos(card)
        if mos is None:
            out.append(card)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        fingers = int(params.get("ng", "1"))
        finger_width = value(params["w"]) / fingers
        key = (model, gate, bulk, round(value(params["l"]) * 1e12), round(finger_width * 1e12),
               frozenset((drain, source)))
        group = groups.get(key)
        if group is None:
            group = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                     "model": model, "params": params, "w": 0.0, "ng": 0,
                     "drain_side": [0.0, 0.0], "source_side": [0.0, 0.0], "junctions": True}
            groups[key] = group
            out.append(group)
        group["w"] += value(params["w"])
        group["ng"] += fingers
        junction = {side: [value(params[a]) if a in params else None for a in (area, perimeter)]
                    for side, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps"))}
        if any(item is None for pair in junction.values() for item in pair):
            group["junctions"] = False
            continue
        same = drain == group["drain"]
        for index in range(2):
            group["drain_side"][index] += junction["d" if same else "s"][index]
            group["source_side"][index] += junction["s" if same else "d"][index]
    return [card if isinstance(card, str) else mos_card(card) for card in out]


def mos_card(group):
    params = dict(group["params"])
    params["w"] = f"{group['w'] * 1e6:.6g}u"
    params["ng"] = str(group["ng"])
    if group["junctions"]:
        params["ad"] = f"{group['drain_side'][0] * 1e12:.6g}p"
        params["pd"] = f"{group['drain_side'][1] * 1e6:.6g}u"
        params["as"] = f"{group['source_side'][0] * 1e12:.6g}p"
        params["ps"] = f"{group['source_side'][1] * 1e6:.6g}u"
    else:
        for key in ("ad", "pd", "as", "ps"):
            params.pop(key, None)
    order = ["w", "l", "ng", "ad", "as", "pd", "ps"]
    keys = [key for key in order if key in params] + [key for key in params if key not in order]
    terminals = " ".join((group["drain"], group["gate"], group["source"], group["bulk"]))
    return f"{group['name']} {terminals} {group['model']} " + " ".join(f"{key}={params[key]}" for key in keys)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"merge_fingers: no extracted netlist {source}")
    cards = join_continuations(source.read_text().splitlines())
    if not any(card.lower().startswith(".subckt") for card in cards):
        sys.exit(f"merge_fingers: {source} holds no .subckt")
    try:
        merged = merge(cards)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    before = sum(parse_mos(card) is not None for card in cards)
    after = sum(parse_mos(card) is not None for card in merged)
    header = f"* {source.name} with parallel fingers merged by scripts/merge_fingers.py: {before} MOS to {after}"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header] + merged) + "\n")
    print(f"{source.name}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
