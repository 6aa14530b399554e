from buds import runs

R_OPEN = "10000000.0"


def log(code, tap, sound, hold=1100.0, upsets=0, weak=900.0):
    """A command.log of the rcrt bench: a sound sample holding by hold, or the weak CUT flipping by weak."""
    figures = {"weak_flip": -hold if sound else weak, "good_hold": hold if sound else -weak, "pre_stress": 1150.0,
               "bl_level": 402.1, "blb_level": 415.8, "bl_end": 398.4, "blb_end": 431.7, "ratio_upsets": upsets,
               "c_bitline_ff": 118.4, "code": code, "tap": tap, "t_pulse_ps": 512.6, "sound": sound, "cpu_s": 8.4}
    return "".join(f"{name} = {value:g}\n" for name, value in figures.items())


def write(folder, corner, code, tap, seeds, holds=None, upsets=None, weak=900.0, skip=(), values_only=()):
    """A signoff sim output folder of one setting with samples: values.csv and a run folder a sample. holds and
    upsets map seeds to mV and counts (default 1100 mV, none); skip leaves a sample out of both, values_only leaves
    its run folder out."""
    holds, upsets = holds or {}, upsets or {}
    where = f"{corner} code={code}.0 r_open={R_OPEN} tap={tap}.0"
    lines = [",".join(runs.VALUES_HEADER), f"weak_detected,{where},{weak},mV,layout"]
    bench = folder / "spec" / "rcrt"
    nominal = bench / f"{corner}_code_{code}.0_r_open_{R_OPEN}_tap_{tap}.0"
    nominal.mkdir(parents=True)
    (nominal / "command.log").write_text(log(code, tap, 0, weak=weak))
    for seed in seeds:
        if seed in skip:
            continue
        hold = holds.get(seed, 1100.0)
        lines.append(f"good_held,{where} sample {seed},{hold},mV,layout")
        if seed in values_only:
            continue
        run = bench / f"{nominal.name}_sample_{seed}"
        run.mkdir()
        (run / "command.log").write_text(log(code, tap, 1, hold=hold, upsets=upsets.get(seed, 0)))
    lines.append(f"ratio_upsets,{where},0.0,bits,layout")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder
