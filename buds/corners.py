"""Process corners of the specification and the ngspice lines that select them."""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from buds.sizing import ROOT

LIMITS = ROOT / "signoff" / "sram6t.limits.toml"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict, compare=False)


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no limits file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")

    corners = {}
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                            str(entry.get("res", "typ")), str(entry.get("cap", "typ")), dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')}: {error!r}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process}, not one of {PROCESSES}")
        if corner.name in corners:
            raise CornerError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    return corners


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name}; the specification has {', '.join(corners)}")
    return corners[name]


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the sky130 models cannot be found")
    library = Path(root) / KIT_LIBRARY
    if not library.is_file():
        raise CornerError(f"no {KIT_LIBRARY} under PDK_ROOT ({root})")
    return library


def model_lines(corner, seed=None):
    """Models, temperature and supply of a corner. A seed (1 or more) selects the mismatch section and draws that sample.

    The kit pairs its R and C corners with typical devices only, so res and cap are not applied here. The bitcell
    and its benches hold no kit passives.
    """
    section = corner.process
    lines = []
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise CornerError(f"mismatch seed {seed!r} is not a whole number of 1 or more")
        section += "_mm"
        lines.append(f".option seed={seed}")
    lines.insert(0, f".lib {kit_library()} {section}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines
