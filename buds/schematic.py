"""Writes the W and L attributes of the bitcell's devices from design/sizing.toml."""

import re
import sys
from pathlib import Path

from buds import sizing

BITCELL_SCH = sizing.ROOT / "xschem" / "bitcell.sch"
_INSTANCE = re.compile(r"^C \{sky130_fd_pr/[^}]+\.sym\} [^{]*\{name=(\w+)\n(.*?)\}$", re.S | re.M)


def with_sizes(text, chosen):
    found = set()

    def rewrite(match):
        name = match[1]
        if name not in sizing.DEVICES:
            raise sizing.SizingError(f"bitcell.sch: device {name} has no role in the sizing")
        found.add(name)
        device = chosen.device(sizing.DEVICES[name])
        body = re.sub(r"(?m)^W=\S+$", f"W={device.w_um:g}", match[2])
        body = re.sub(r"(?m)^L=\S+$", f"L={device.l_um:g}", body)
        return match[0].replace(match[2], body)

    text = _INSTANCE.sub(rewrite, text)
    missing = set(sizing.DEVICES) - found
    if missing:
        raise sizing.SizingError(f"bitcell.sch: devices {sorted(missing)} not found")
    return text


def main(argv=sys.argv[1:]):
    path = Path(argv[0]) if argv else BITCELL_SCH
    text = path.read_text()
    updated = with_sizes(text, sizing.load())
    if updated != text:
        path.write_text(updated)
    return 0


if __name__ == "__main__":
    sys.exit(main())
