#!/usr/bin/env python3
"""Merge the fingers of Magic's extracted MOS devices under the schematic's device names."""
import argparse
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SIZE_TOLERANCE = 0.01


class MergeError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text}")
    scale = SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def format_value(value, unit):
    scale = SUFFIX[unit]
    return f"{value / scale:.6g}{unit}"


def logical_lines(text):
    """Join continuation lines; yield each card as the list of its physical lines."""
    card = []
    for line in text.splitlines():
        if line.startswith("+") and card:
            card.append(line)
            continue
        if card:
            yield card
        card = [line]
    if card:
        yield card


class Mos:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.params = params

    @property
    def length(self):
        return parse_value(self.params["l"])

    @property
    def width(self):
        return parse_value(self.params["w"])

    @property
    def fingers(self):
        return int(round(parse_value(self.params.get("ng", "1"))))

    def key(self):
        pair = tuple(sorted((self.drain.lower(), self.source.lower())))
        return (self.model.lower(), pair, self.gate.lower(), self.bulk.lower(), round(self.length * 1e9, 1))

    def describe(self):
        return (f"{self.name} ({self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"l={format_value(self.length, 'u')})")


def parse_mos(card):
    """Return a Mos for an X card whose model is one of the kit's MOS subcircuits, else None."""
    fields = " ".join(line.lstrip("+") for line in card).split(";")[0].split()
    if not fields or fields[0][0].lower() != "x":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or not MOS_MODEL.match(positional[4]):
        return None
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    if "m" in params and parse_value(params["m"]) != 1:
        raise MergeError(f"{fields[0]}: m={params['m']} is not handled")
    return Mos(fields[0], positional[:4], positional[4], params)


def read_subckt(path):
    """Return (header card, body cards) of the one subcircuit in a netlist file."""
    with open(path) as handle:
        cards = list(logical_lines(handle.read()))
    starts = [index for index, card in enumerate(cards) if card[0].lower().startswith(".subckt")]
    if len(starts) != 1:
        raise MergeError(f"{path}: expected exactly one .subckt, found {len(starts)}")
    start = starts[0]
    end = next((index for index in range(start, len(cards)) if cards[index][0].lower().startswith(".ends")), None)
    if end is None:
        raise MergeError(f"{path}: no .ends")
    return cards[start], cards[start + 1:end]


def split_fingers(fingers, devices):
    """Share one group's fingers among schematic devices with identical nets, widest finger first."""
    remaining = {device.name: device.width for device in devices}
    shares = {device.name: [] for device in devices}
    for finger in sorted(fingers, key=lambda item: -item.width):
        name = max(remaining, key=lambda item: remaining[item])
        shares[name].append(finger)
        remaining[name] -= finger.width
    return shares


def merged_card(name, device, fingers):
    """One device card with the schematic's name and terminal order and the fingers' summed sizes."""
    totals = dict.fromkeys(SUMMED, 0.0)
    present = set()
    extra = {}
    for finger in fingers:
        swapped = finger.drain.lower() != device.drain.lower()
        for key in SUMMED:
            own = SWAPPED.get(key, key) if swapped else key
            if own in finger.params:
                totals[key] += parse_value(finger.params[own])
                present.add(key)
        for key, value in finger.params.items():
            if key in SUMMED or key in ("l", "ng", "m"):
                continue
            if extra.setdefault(key, value) != value:
                raise MergeError(f"{name}: fingers differ in {key} ({extra[key]}, {value})")

    first = fingers[0]
    drain, source = first.drain, first.source
    if drain.lower() != device.drain.lower():
        drain, source = source, drain
    ng = sum(finger.fingers for finger in fingers)
    sizes = [f"w={format_value(totals['w'], 'u')}", f"l={first.params['l']}", f"ng={ng}"]
    sizes += [f"{key}={format_value(totals[key], unit)}"
              for key, unit in (("ad", "p"), ("as", "p"), ("pd", "u"), ("ps", "u")) if key in present]
    sizes += [f"{key}={value}" for key, value in extra.items()]
    return f"{name} {drain} {first.gate} {source} {first.bulk} {first.model} " + " ".join(sizes)


def merge(extracted_path, schematic_path):
    """Return the merged netlist text; raise MergeError listing every schematic device that fails to match."""
    header, body = read_subckt(extracted_path)
    _, schematic_body = read_subckt(schematic_path)

    schematic = [device for device in (parse_mos(card) for card in schematic_body) if device]
    groups = {}
    others = []
    for card in body:
        device = parse_mos(card)
        if device:
            groups.setdefault(device.key(), []).append(device)
        else:
            others.append(card)

    by_key = {}
    for device in schematic:
        by_key.setdefault(device.key(), []).append(device)

    errors = []
    merged = {}
    for key, devices in by_key.items():
        fingers = groups.get(key)
        if not fingers:
            errors += [f"no extracted device for {device.describe()}" for device in devices]
            continue
        # Parallel schematic devices (XMTA1, XMTA2) keep their own names, so the fingers are shared out by w.
        # A share that misses its device's w by more than 1% is an error like any other size mismatch.
        shares = {devices[0].name: fingers} if len(devices) == 1 else split_fingers(fingers, devices)
        for device in devices:
            share = shares[device.name]
            width = sum(finger.width for finger in share)
            if not share or abs(width / device.width - 1) > SIZE_TOLERANCE:
                errors.append(f"{device.describe()}: w={format_value(device.width, 'u')} in the schematic, "
                              f"{format_value(width, 'u')} in {len(share)} extracted fingers")
                continue
            merged[device.name] = merged_card(device.name, device, share)
    if errors:
        raise MergeError("\n".join(errors))

    unmatched = [fingers for key, fingers in groups.items() if key not in by_key]
    for fingers in unmatched:
        first = fingers[0]
        print(f"merge_fingers: note: {first.describe()} and {len(fingers) - 1} more fingers match no schematic "
              f"device; kept merged under {first.name}", file=sys.stderr)

    cell = header[0].split()[1]
    lines = [f"* {cell}: generated by tools/merge_fingers.py from Magic's extraction ({extracted_path}), "
             f"with the schematic's device names from {schematic_path}; do not edit"]
    lines += header
    lines += [merged[device.name] for device in schematic]
    lines += [merged_card(fingers[0].name, fingers[0], fingers) for fingers in unmatched]
    for card in others:
        lines += card
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's netlist, from signoff extract")
    parser.add_argument("schematic", help="the cell's schematic netlist")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    try:
        text = merge(arguments.extracted, arguments.schematic)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
