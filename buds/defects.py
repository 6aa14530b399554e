import re
from dataclasses import dataclass

from buds import oneshot

SIDES = ("q", "qb")
SUPPLY = "vdd"
BITLINES = ("bl", "blb")  # as the extraction names them, Q side first
DRAIN, GATE, SOURCE, BULK = range(4)

# Capacitor values may carry a SPICE scale suffix. Device geometry may not: the kit wrappers take bare microns.
SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


class DefectError(ValueError):
    pass


@dataclass(frozen=True)
class Token:
    line: int
    start: int
    end: int
    text: str


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple  # drain gate source bulk, as tokens
    model: str
    parameters: dict  # lower-case name to text
    last_line: int

    def net(self, terminal):
        return self.terminals[terminal].text.lower()

    def nodes(self):
        return " ".join(token.text for token in self.terminals)

    def micron(self, name):
        text = self.parameters.get(name)
        if text is None:
            raise DefectError(f"device {self.name} has no {name}")
        try:
            return float(text)
        except ValueError:
            raise DefectError(f"device {self.name} has {name}={text}, not a bare number of microns") from None


@dataclass(frozen=True)
class Access:
    """An extracted access device: its size and the diffusion of its bitline and storage terminals."""
    name: str
    model: str
    w_um: float
    l_um: float
    bitline_area_um2: float
    bitline_perimeter_um: float
    storage_area_um2: float
    storage_perimeter_um: float


@dataclass(frozen=True)
class BitlineLoad:
    """The access devices and wire of each bitline, keyed by deck net, and the SPICE lines of the missing rows.
    wire_ff_per_row holds each bitline's whole wire, between_ff_per_row the part of it between the two."""
    rows: int
    drawn_rows: int
    access: dict
    wire_ff_per_row: dict
    between_ff_per_row: float
    lines: tuple

    @property
    def text(self):
        return "\n".join(self.lines) + "\n"


# NETLIST READING

def spice_value(text):
    match = _VALUE.fullmatch(text)
    if match is None:
        raise DefectError(f"{text} is no SPICE value")
    number, scale = match.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


def subcircuit(lines, cell):
    """(first, last) line of the one subcircuit named cell, its .subckt and .ends lines."""
    found, start, depth = [], None, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if depth == 0 and len(words) > 1 and words[1].lower() == cell.lower():
                start = index
            depth += 1
        elif keyword == ".ends" and depth > 0:
            depth -= 1
            if depth == 0 and start is not None:
                found.append((start, index))
                start = None
    if start is not None:
        raise DefectError(f"subcircuit {cell} has no .ends")
    if not found:
        raise DefectError(f"the netlist holds no subcircuit {cell}")
    if len(found) > 1:
        raise DefectError(f"the netlist holds {len(found)} subcircuits named {cell}")
    return found[0]


def statements(lines, first, last):
    """The tokens of each statement between a .subckt line and its .ends, with continuation lines joined and any
    nested subcircuit left out."""
    current, depth = None, 0
    for index in range(first + 1, last):
        line = lines[index]
        words = line.split()
        if not words or words[0].startswith("*"):
            continue

        # nested subcircuits
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            continue
        if depth:
            if keyword == ".ends":
                depth -= 1
            continue

        tokens = [Token(index, match.start(), match.end(), match.group()) for match in re.finditer(r"\S+", line)]
        if words[0].startswith("+"):
            if current is None:
                raise DefectError(f"line {index + 1} continues no statement: {line.strip()!r}")
            head = tokens.pop(0)
            if head.text != "+":
                tokens.insert(0, Token(index, head.start + 1, head.end, head.text[1:]))
            current += tokens
            continue
        if current:
            yield current
        current = tokens
    if current:
        yield current


def devices(lines, first, last):
    """The transistors of a flat subcircuit. Any instance line too short to be one is an error, never skipped."""
    found = []
    for tokens in statements(lines, first, last):
        head = tokens[0].text
        if head[0].lower() not in "xm":
            continue
        where = f"line {tokens[0].line + 1} ({' '.join(token.text for token in tokens)})"
        positional = [token for token in tokens[1:] if "=" not in token.text]
        if len(positional) < 5:
            raise DefectError(f"{where} has too few fields for drain gate source bulk model")

        # terminals and model
        if head[0].lower() == "x":
            terminals, model = positional[:-1], positional[-1].text
        else:
            terminals, model = positional[:4], positional[4].text
        if "fet" not in model.lower():
            continue
        if len(terminals) != 4:
            raise DefectError(f"{where} has {len(terminals)} terminals, not drain gate source bulk")

        parameters = {}
        for token in tokens[1:]:
            if "=" in token.text:
                name, _, text = token.text.partition("=")
                parameters[name.lower()] = text
        found.append(Device(head, tuple(terminals), model, parameters, tokens[-1].line))
    return found


# The wire per row counts the bitline's cards to the nets that every row has. Its coupling to the one-shot and the
# drivers, which BLB runs past, is in the drawn column once and would be multiplied by seven if taken per row.
ROW_NET = re.compile(r"^(vdd|vss|bl|blb|wl\d+|rwl\d+|xcell\d+_\w+|xratio_xrow\d+_\w+)$")


def capacitors(lines, first, last):
    """(net, net, farads text) of each capacitor card of a subcircuit."""
    found = []
    for tokens in statements(lines, first, last):
        if tokens[0].text[0].lower() != "c":
            continue
        if len(tokens) < 4:
            raise DefectError(f"line {tokens[0].line + 1} ({' '.join(token.text for token in tokens)}) "
                              f"has too few fields for a capacitor")
        found.append((tokens[1].text.lower(), tokens[2].text.lower(), tokens[3].text))
    return found


def describe(found):
    return ", ".join(f"{device.name} ({device.nodes()})" for device in found) or "none"


def between(device, one, other):
    return sorted([device.net(DRAIN), device.net(SOURCE)]) == sorted([one.lower(), other.lower()])


# OPEN PULL-UP

def insert_open(netlist, cut="xcell0", side="q", value="{r_open}", cell="rcrt_column"):
    """The netlist with a resistor Ropen between the cut cell's pull-up on one side and its storage node, in a new
    net {cut}_{side}_open. Every other byte of the text is kept."""
    if side not in SIDES:
        raise ValueError(f"side {side!r} is neither of {', '.join(SIDES)}")
    storage, gate = (f"{cut}_q", f"{cut}_qb") if side == "q" else (f"{cut}_qb", f"{cut}_q")
    opened = f"{storage}_open"
    lines = netlist.splitlines(keepends=True)
    first, last = subcircuit(lines, cell)
    found = devices(lines, first, last)

    # the one pull-up
    pfets = [device for device in found if "pfet" in device.model.lower()]
    pull_ups = [device for device in pfets if device.net(GATE) == gate.lower() and between(device, storage, SUPPLY)]
    if not pull_ups:
        touching = [device for device in pfets if storage.lower() in (device.net(DRAIN), device.net(SOURCE))]
        raise DefectError(f"no pull-up of {cut} side {side} in {cell}: no pfet with gate {gate} between {storage} and "
                          f"VDD; pfets on {storage}: {describe(touching)}")
    if len(pull_ups) > 1:
        raise DefectError(f"{len(pull_ups)} pull-ups of {cut} side {side} in {cell}, where one was expected: "
                          f"{describe(pull_ups)}")
    pull_up = pull_ups[0]

    # names already taken
    for tokens in statements(lines, first, last):
        if tokens[0].text.lower() == "ropen":
            raise DefectError(f"{cell} already holds a resistor Ropen on line {tokens[0].line + 1}")
        if any(token.text.lower() == opened.lower() for token in tokens[1:]):
            raise DefectError(f"{cell} already holds a net {opened} on line {tokens[0].line + 1}")

    # terminal and resistor
    terminal = pull_up.terminals[DRAIN if pull_up.net(DRAIN) == storage.lower() else SOURCE]
    line = lines[terminal.line]
    lines[terminal.line] = line[:terminal.start] + opened + line[terminal.end:]
    after = lines[pull_up.last_line]
    ending = after[len(after.rstrip("\r\n")):] or "\n"
    text = value if isinstance(value, str) else format(value, "g")
    lines.insert(pull_up.last_line + 1, f"Ropen {opened} {storage} {text}{ending}")
    return "".join(lines)


# BITLINE LOAD

def access_device(found, cut, wordline, bitline, storage, cell):
    nfets = [device for device in found if "nfet" in device.model.lower()]
    matches = [device for device in nfets if device.net(GATE) == wordline.lower() and between(device, bitline, storage)]
    if len(matches) != 1:
        on_wordline = [device for device in nfets if device.net(GATE) == wordline.lower()]
        raise DefectError(f"{len(matches)} access devices of {cut} between {bitline.upper()} and {storage} on "
                          f"{wordline} in {cell}, where one was expected; nfets on {wordline}: "
                          f"{describe(on_wordline)}")
    device = matches[0]
    near, far = ("d", "s") if device.net(DRAIN) == bitline else ("s", "d")
    return Access(device.name, device.model, device.micron("w"), device.micron("l"),
                  device.micron(f"a{near}"), device.micron(f"p{near}"),
                  device.micron(f"a{far}"), device.micron(f"p{far}"))


def number(value):
    return format(value, ".12g")


def bitline_load(netlist, rows, cut="xcell0", wordline="WL0", nets=("bl", "blb"), supply="vdd",
                 cell="rcrt_column", drawn_rows=16):
    """The access devices and wire per row of both bitlines, read from the extraction of a column of drawn_rows,
    and the lines that load each deck bitline with the rows up to `rows`: off access devices, half over a stored 0
    and half over a 1, and each bitline's own wire."""
    if isinstance(rows, bool) or not isinstance(rows, int) or rows % 2 or rows <= drawn_rows:
        raise ValueError(f"rows must be an even whole number above the {drawn_rows} drawn, not {rows!r}")
    if (rows - drawn_rows) % 2:
        raise ValueError(f"{drawn_rows} drawn rows leave an odd {rows - drawn_rows} to load")
    missing = rows - drawn_rows
    lines = netlist.splitlines(keepends=True)
    first, last = subcircuit(lines, cell)
    found = devices(lines, first, last)
    cards = capacitors(lines, first, last)

    access, wire, load = {}, {}, []
    for bitline, storage, net in zip(BITLINES, (f"{cut}_q", f"{cut}_qb"), nets):
        access[net] = access_device(found, cut, wordline, bitline, storage, cell)
        farads = sum(spice_value(value) for one, other, value in cards
                     if bitline in (one, other) and ROW_NET.match(other if one == bitline else one))
        wire[net] = 1e15 * farads / drawn_rows
    between_ff = 1e15 * sum(spice_value(value) for one, other, value in cards
                            if sorted((one, other)) == sorted(BITLINES)) / drawn_rows

    # Each bitline keeps its own wire per row. The part of it that is the card between the two bitlines is a
    # capacitor between them, and the rest goes to ground.
    for net, device in access.items():
        size = (f"w={number(device.w_um)} l={number(device.l_um)} "
                f"ad={number(device.bitline_area_um2)} pd={number(device.bitline_perimeter_um)} "
                f"as={number(device.storage_area_um2)} ps={number(device.storage_perimeter_um)}")
        for stored, source in (("zero", "0"), ("one", supply)):
            load.append(f"xload_{net}_{stored} {net} 0 {source} 0 {device.model} {size} m={missing // 2}")
        load.append(f"cload_{net}_wire {net} 0 {1e-15 * missing * (wire[net] - between_ff):.6g}")
    if between_ff:
        load.append(f"cload_between {' '.join(nets)} {1e-15 * missing * between_ff:.6g}")
    return BitlineLoad(rows, drawn_rows, access, wire, between_ff, tuple(load))


def estimate_bitline_ff(load, rows):
    """Hand estimate of each whole bitline in fF: per row the access device's bitline junction and gate-drain
    overlap at zero bias, and the wire."""
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows must be a whole number above 0, not {rows!r}")
    estimate = {}
    for net, device in load.access.items():
        junction = (oneshot.JUNCTION_FF_UM2["nfet"] * device.bitline_area_um2
                    + oneshot.SIDEWALL_FF_UM["nfet"] * device.bitline_perimeter_um)
        overlap = oneshot.OVERLAP_FF_UM * device.w_um
        estimate[net] = rows * (junction + overlap + load.wire_ff_per_row[net])
    return estimate
