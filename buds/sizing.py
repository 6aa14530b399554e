"""The six sizes of the bitcell, as kept in design/sizing.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.toml"
START = ROOT / "design" / "start.toml"  # the hand equations' sizing, where the search starts

GRID_UM = 0.005
MIN_W_UM = 0.42
MIN_L_UM = {"pull_down": 0.15, "access": 0.15, "pull_up": 0.35}
MODEL = {"pull_down": "sky130_fd_pr__nfet_01v8_lvt", "access": "sky130_fd_pr__nfet_01v8_lvt",
         "pull_up": "sky130_fd_pr__pfet_01v8_lvt"}
DEVICES = {"PD1": "pull_down", "PD2": "pull_down", "AX1": "access", "AX2": "access", "PU1": "pull_up", "PU2": "pull_up"}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Sizing:
    pull_down: Device
    access: Device
    pull_up: Device

    def device(self, role):
        return getattr(self, role)

    def cell_ratio(self):
        return (self.pull_down.w_um / self.pull_down.l_um) / (self.access.w_um / self.access.l_um)

    def pull_up_ratio(self):
        return (self.pull_up.w_um / self.pull_up.l_um) / (self.access.w_um / self.access.l_um)

    def as_toml(self, note):
        lines = [f"# {note}"]
        for role in MIN_L_UM:
            device = self.device(role)
            lines += [f"[{role}]", f"w_um = {device.w_um:.3f}", f"l_um = {device.l_um:.3f}", ""]
        return "\n".join(lines)


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def check(role, w_um, l_um):
    """A size of the named role, or SizingError naming the value and the bound it breaks."""
    for name, value in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{role}.{name} is not a number: {value!r}")
        if not on_grid(value):
            raise SizingError(f"{role}.{name} = {value} is off the {GRID_UM} um grid")
    if w_um < MIN_W_UM - 1e-9:
        raise SizingError(f"{role}.w_um = {w_um} is below the model bins' {MIN_W_UM} um")
    if l_um < MIN_L_UM[role] - 1e-9:
        raise SizingError(f"{role}.l_um = {l_um} is below the {MIN_L_UM[role]} um allowed for {MODEL[role]}")
    return Device(round(float(w_um), 3), round(float(l_um), 3))


def parse(text, source="sizing"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{source}: {error}") from None
    unknown = set(table) - set(MIN_L_UM)
    if unknown:
        raise SizingError(f"{source}: unknown sections {sorted(unknown)}")
    devices = {}
    for role in MIN_L_UM:
        entry = table.get(role)
        if not isinstance(entry, dict) or set(entry) != {"w_um", "l_um"}:
            raise SizingError(f"{source}: [{role}] must hold exactly w_um and l_um")
        devices[role] = check(role, entry["w_um"], entry["l_um"])
    return Sizing(**devices)


def load(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizing file")
    return parse(path.read_text(), str(path))
