#!/usr/bin/env python3
"""Write the simulated netlist of a drawn cell from Magic's extraction, under the schematic's device names."""
import argparse
import re
import sys
from collections import defaultdict

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
RESISTOR_MODEL = "rppd"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SIZE_TOLERANCE = 0.01
GROUND = ("0", "gnd")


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


def fields_of(card):
    return " ".join(line.lstrip("+") for line in card).split(";")[0].split()


def split_fields(fields):
    """(positional fields after the name, {parameter: value})"""
    positional = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    return positional, params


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


class Resistor:
    def __init__(self, name, nets, params):
        self.name = name
        self.ends = nets[:2]
        self.bulk = nets[2]
        self.params = params

    @property
    def length(self):
        return parse_value(self.params["l"])

    @property
    def width(self):
        return parse_value(self.params["w"])

    def shorted(self):
        return self.ends[0].lower() == self.ends[1].lower() == self.bulk.lower()

    def card(self, name, ends):
        sizes = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{name} {ends[0]} {ends[1]} {self.bulk} {RESISTOR_MODEL} {sizes}"


def parse_mos(card):
    """Return a Mos for an X card whose model is one of the kit's MOS subcircuits, else None."""
    fields = fields_of(card)
    if not fields or fields[0][0].lower() != "x":
        return None
    positional, params = split_fields(fields)
    if len(positional) != 5 or not MOS_MODEL.match(positional[4]):
        return None
    if "m" in params and parse_value(params["m"]) != 1:
        raise MergeError(f"{fields[0]}: m={params['m']} is not handled")
    return Mos(fields[0], positional[:4], positional[4], params)


def parse_resistor(card):
    fields = fields_of(card)
    if not fields or fields[0][0].lower() != "x":
        return None
    positional, params = split_fields(fields)
    if len(positional) != 4 or positional[3].lower() != RESISTOR_MODEL:
        return None
    if "m" in params and parse_value(params["m"]) != 1:
        raise MergeError(f"{fields[0]}: m={params['m']} is not handled")
    return Resistor(fields[0], positional[:3], params)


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


def merge_mos(schematic, fingers_by_key):
    """{schematic name: card} and the unmatched finger groups."""
    by_key = {}
    for device in schematic:
        by_key.setdefault(device.key(), []).append(device)

    errors = []
    merged = {}
    for key, devices in by_key.items():
        fingers = fingers_by_key.get(key)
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
    unmatched = [fingers for key, fingers in fingers_by_key.items() if key not in by_key]
    return merged, unmatched


# resistor chains

def chains(resistors, fixed):
    """Series chains of resistors, each as ([its nodes from end to end], [its resistors in that order]).
    A node is inside a chain when exactly two resistor ends and nothing in fixed touch it."""
    ends = defaultdict(list)
    for resistor in resistors:
        for end in resistor.ends:
            ends[end.lower()].append(resistor)

    def inner(node):
        return node.lower() not in fixed and len(ends[node.lower()]) == 2

    def beyond(resistor, node):
        return resistor.ends[1] if resistor.ends[0].lower() == node.lower() else resistor.ends[0]

    found, seen = [], set()
    for resistor in resistors:
        if id(resistor) in seen:
            continue
        # back to one end of the chain, then forward over it
        start, current = resistor.ends[0], resistor
        while inner(start):
            current = next(other for other in ends[start.lower()] if other is not current)
            if current is resistor:
                raise MergeError(f"{resistor.name} lies on a loop of resistors")
            start = beyond(current, start)
        nodes, steps = [start], []
        while True:
            seen.add(id(current))
            steps.append(current)
            nodes.append(beyond(current, nodes[-1]))
            if not inner(nodes[-1]):
                break
            current = next(other for other in ends[nodes[-1].lower()] if other is not current)
        found.append((nodes, steps))
    return found


def fixed_nodes(ports, cards):
    """Ports and the nodes of every element but resistors of the kit, capacitors and ties to ground."""
    nodes = {port.lower() for port in ports}
    for card in cards:
        fields = fields_of(card)
        if not fields or fields[0][0].upper() == "C":
            continue
        positional, _ = split_fields(fields)
        if fields[0][0].upper() == "X" and positional[-1].lower() != RESISTOR_MODEL:
            nodes.update(node.lower() for node in positional[:-1])
        elif fields[0][0].upper() == "R" and len(positional) >= 2 and positional[1].lower() not in GROUND:
            nodes.update(node.lower() for node in positional[:2])
    return nodes


def fits(drawn, own):
    return all(abs(size(drawn) / size(own) - 1) <= SIZE_TOLERANCE
               for size in (lambda item: item.length, lambda item: item.width))


def name_resistors(schematic_resistors, schematic_fixed, drawn_resistors, drawn_fixed):
    """{schematic name: card} for the drawn resistors. A chain is matched by its two end nodes and its segments'
    sizes, and named from the end that the schematic's chain starts at."""
    wanted = defaultdict(list)
    for nodes, steps in chains(schematic_resistors, schematic_fixed):
        wanted[frozenset((nodes[0].lower(), nodes[-1].lower()))].append((nodes, steps))

    cards, errors = {}, []
    for nodes, steps in chains(drawn_resistors, drawn_fixed):
        candidates = wanted.get(frozenset((nodes[0].lower(), nodes[-1].lower())), [])
        match = None
        for index, (own_nodes, own_steps) in enumerate(candidates):
            if own_nodes[0].lower() != nodes[0].lower():
                nodes, steps = nodes[::-1], steps[::-1]
            if len(steps) == len(own_steps) and all(map(fits, steps, own_steps)):
                match = candidates.pop(index)
                break
        if match is None:
            names = " ".join(resistor.name for resistor in steps)
            errors.append(f"no schematic chain of {len(steps)} resistors from {nodes[0]} to {nodes[-1]} "
                          f"fits {names}")
            continue
        own_nodes, own_steps = match
        for index, (drawn, own) in enumerate(zip(steps, own_steps)):
            pair = (nodes[index], nodes[index + 1])
            if own.ends[0].lower() != own_nodes[index].lower():
                pair = pair[::-1]
            cards[own.name] = drawn.card(own.name, pair)
    for left in wanted.values():
        for own_nodes, own_steps in left:
            errors += [f"no extracted resistor for {resistor.name} (chain from {own_nodes[0]} to {own_nodes[-1]})"
                       for resistor in own_steps]
    if errors:
        raise MergeError("\n".join(errors))
    return cards


# resistor bodies

def magic_names(magic_spice, extracted_cards):
    """{Magic's node name: the extracted netlist's}, from the device cards, which both write in one order."""
    _, magic_body = read_subckt(magic_spice)
    own = [fields_of(card) for card in magic_body if fields_of(card) and fields_of(card)[0][0].lower() == "x"]
    theirs = [fields_of(card) for card in extracted_cards if fields_of(card) and fields_of(card)[0][0].lower() == "x"]
    if len(own) != len(theirs):
        raise MergeError(f"{magic_spice} holds {len(own)} devices and the extraction {len(theirs)}")
    names = {}
    for mine, other in zip(own, theirs):
        (my_nodes, my_params), (other_nodes, other_params) = split_fields(mine), split_fields(other)
        if my_nodes[-1].lower() != other_nodes[-1].lower() or len(my_nodes) != len(other_nodes) or any(
                parse_value(my_params[key]) != parse_value(other_params.get(key, "0")) for key in ("w", "l")):
            raise MergeError(f"{mine[0]} of {magic_spice} is not {other[0]} of the extraction")
        for node, net in zip(my_nodes[:-1], other_nodes[:-1]):
            if names.setdefault(node, net) != net:
                raise MergeError(f"Magic's node {node} is both {names[node]} and {net} in the extraction")
    return names


def place_name(node, unit):
    """The extraction's name of a node that it left unnamed: Magic's a_X_Y# at (X, Y) in Magic's units."""
    match = re.fullmatch(r"a_(n?\d+)_(n?\d+)#", node)
    if not match:
        return None
    x, y = (float(text.replace("n", "-")) * unit for text in match.groups())
    word = f"net@({round(x, 3):.9g},{round(y, 3):.9g})".replace("-", "n")
    return re.sub(r"[^\w!\[\]]+", "_", word).strip("_")


def resistor_bodies(magic_ext, names):
    """{body node: (end, end)} of every resistor in Magic's .ext, in the extraction's node names.
    Magic writes a resistor's body as its 'gate' node, which its SPICE netlist leaves out."""
    unit = None
    bodies = {}
    with open(magic_ext) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["scale"] and len(words) == 4:
                unit = parse_value(words[3]) * 1e-2
            if words[:3] != ["device", "rsubckt", RESISTOR_MODEL]:
                continue
            if unit is None:
                raise MergeError(f"{magic_ext}: a device comes before the scale line")
            quoted = re.findall(r'"([^"]*)"', line)
            if len(quoted) != 4:
                raise MergeError(f"{magic_ext}: cannot read '{line.strip()[:80]}'")
            _, body, *ends = quoted
            if any(end not in names for end in ends):
                raise MergeError(f"{magic_ext}: the ends {ends[0]} and {ends[1]} of body {body} are no device nodes")
            bodies[place_name(body, unit) or body] = tuple(names[end] for end in ends)
    if unit is None:
        raise MergeError(f"{magic_ext}: no scale line")
    return bodies


def fold_bodies(capacitors, bodies):
    """Capacitors with each body node replaced by its resistor's two ends, half the value at each end.
    That is the pi section of a line whose capacitance is spread evenly along it. The half that would join an
    end to itself (coupling to the resistor's own end) is dropped."""
    folded = defaultdict(float)
    for first, second, farads in capacitors:
        firsts = [(node, 0.5) for node in bodies[first]] if first in bodies else [(first, 1.0)]
        seconds = [(node, 0.5) for node in bodies[second]] if second in bodies else [(second, 1.0)]
        for a, share_a in firsts:
            for b, share_b in seconds:
                if a.lower() != b.lower():
                    folded[tuple(sorted((a, b)))] += farads * share_a * share_b
    return folded


def merge(extracted_path, schematic_path, magic_ext=None, magic_spice=None):
    """Return the merged netlist text; raise MergeError listing every schematic device that fails to match."""
    header, body = read_subckt(extracted_path)
    schematic_header, schematic_body = read_subckt(schematic_path)
    ports = fields_of(header)[2:]

    mos_groups, resistors, capacitors, ties, others = {}, [], [], {}, []
    for card in body:
        fields = fields_of(card)
        device = parse_mos(card)
        resistor = parse_resistor(card)
        if device:
            mos_groups.setdefault(device.key(), []).append(device)
        elif resistor:
            resistors.append(resistor)
        elif fields and fields[0][0].upper() == "C" and len(fields) == 4:
            capacitors.append((fields[1], fields[2], parse_value(fields[3])))
        elif fields and fields[0][0].upper() == "R" and len(fields) == 4 and fields[2].lower() in GROUND:
            ties[fields[1]] = card
        else:
            others.append(card)

    # capacitor-only nodes, each folded onto the ends of the resistor whose body it is
    device_nodes = fixed_nodes(ports, body) | {node.lower() for resistor in resistors for node in (*resistor.ends, resistor.bulk)}
    loose = sorted({node for a, b, _ in capacitors for node in (a, b)
                    if node.lower() not in device_nodes and node.lower() not in GROUND})
    bodies = {}
    if loose:
        if not (magic_ext and magic_spice):
            raise MergeError(f"{len(loose)} nodes touch only capacitors ({', '.join(loose[:3])}); "
                             "Magic's .ext and netlist are needed to fold them")
        bodies = resistor_bodies(magic_ext, magic_names(magic_spice, body))
        strays = [node for node in loose if node not in bodies]
        if strays:
            raise MergeError(f"{len(strays)} capacitor-only nodes are no resistor body: {', '.join(strays[:5])}")
    for node in loose:
        ties.pop(node, None)
    others += list(ties.values())
    folded = fold_bodies(capacitors, {node: bodies[node] for node in loose})

    schematic_mos = [device for device in (parse_mos(card) for card in schematic_body) if device]
    merged, unmatched = merge_mos(schematic_mos, mos_groups)
    for fingers in unmatched:
        first = fingers[0]
        print(f"merge_fingers: note: {first.describe()} and {len(fingers) - 1} more fingers match no schematic "
              f"device; kept merged under {first.name}", file=sys.stderr)

    # shorted dummies carry no current and no noise, so they are left out
    kept = [resistor for resistor in resistors if not resistor.shorted()]
    schematic_resistors = [device for device in (parse_resistor(card) for card in schematic_body) if device]
    named = name_resistors(schematic_resistors, fixed_nodes(fields_of(schematic_header)[2:], schematic_body),
                           kept, fixed_nodes(ports, body))

    cell = header[0].split()[1]
    sources = " and ".join(path for path in (magic_ext, magic_spice) if path)
    lines = [f"* {cell}: generated by tools/merge_fingers.py from Magic's extraction ({extracted_path}"
             + (f", bodies from {sources}" if sources else "") + f"), with the schematic's device names from "
             f"{schematic_path}; do not edit"]
    lines.append(f"* resistor bodies folded onto their resistors' ends: {len(loose)}; "
                 f"shorted dummy resistors left out: {len(resistors) - len(kept)}")
    lines += header
    lines += [merged[device.name] for device in schematic_mos]
    lines += [merged_card(fingers[0].name, fingers[0], fingers) for fingers in unmatched]
    lines += [named[resistor.name] for resistor in schematic_resistors]
    for card in others:
        lines += card
    lines += [f"Cw{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(folded.items()))]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="the extraction from signoff extract")
    parser.add_argument("schematic", help="the cell's schematic netlist")
    parser.add_argument("--magic-ext", help="Magic's .ext of the flattened cell, which names each resistor's body")
    parser.add_argument("--magic-spice", help="Magic's own netlist of that .ext, for its node names")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    try:
        text = merge(arguments.extracted, arguments.schematic, arguments.magic_ext, arguments.magic_spice)
    except (MergeError, OSError, KeyError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
