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


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str  # BENCH.NAME or CELL.area_um2
    minimum: float | None
    maximum: float | None


def _table(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no limits file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def load(path=LIMITS):
    table = _table(path)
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


def limit(name, path=LIMITS):
    """The specification row of that name, with exactly one bound."""
    rows = [row for row in _table(path).get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise CornerError(f"{path}: {len(rows)} [[spec]] rows named {name}, not one")
    row = rows[0]
    try:
        found = Limit(name, str(row["figure"]), *(None if row.get(key) is None else float(row[key]) for key in ("min", "max")))
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{path}: row {name}: {error!r}") from None
    if (found.minimum is None) == (found.maximum is None):
        raise CornerError(f"{path}: row {name} must have exactly one of min and max")
    return found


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
    """Models, temperature and supply of a corner. A seed (1 or more) switches mismatch on and draws that sample.

    The lines are those of the library's section for the corner, cut to the MOS models, because `.lib` also reads
    the discrete models and takes about 3 s a run against 0.2 s. The kit pairs its R and C corners with typical
    devices only, so res and cap are not applied here. The bitcell and its benches hold no kit passives.
    """
    mismatch = 0
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise CornerError(f"mismatch seed {seed!r} is not a whole number of 1 or more")
        mismatch = 1
    folder = kit_library().parent / "continuous"
    lines = [f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {folder / name}" for name in (f"parameters_fet_{corner.process}.spice", "parameters_res_nom.spice",
                                                      "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice")]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def library_lines(corner, seed=None):
    """The same corner through the library's own `.lib` section, for comparison with model_lines."""
    lines = [f".lib {kit_library()} {corner.process}{'_mm' if seed is not None else ''}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
