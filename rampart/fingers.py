"""Merged fingers against Magic's own netlist."""

import sys
import tomllib
from pathlib import Path

import numpy as np

from rampart.sim_runs import Run, execute_all, source_state, write_config
from rampart.tables import MeasurementError

CONFIG = Path("signoff/rampart.toml")
MAGIC_NETLIST = Path("build/extracted/lna_core.spice")
FOLDER = Path("build/fingers")
CORNERS = ("tt", "ss_hot")

# largest difference allowed, in dB; None is printed and not judged
LIMITS = {
    ("ac", "gain_max_db"): 0.05,
    ("ac", "s11_worst_db"): 0.2,
    ("noise", "nf_max_db"): None,
}


def configured_netlist(config):
    """The extracted netlist that a configuration gives lna_core."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    found = [cell.get("extracted") for cell in cells if cell.get("name") == "lna_core"]
    if len(found) != 1 or not found[0]:
        raise MeasurementError(f"{config} gives lna_core no single extracted netlist")
    return Path(found[0])


def figure(figures, bench, corner, name, side):
    value = figures.get((bench, corner), {}).get(name)
    if value is None:
        raise MeasurementError(f"{side}: no {name} from {bench} at {corner}")
    if not np.isfinite(value):
        raise MeasurementError(f"{side}: {name} from {bench} at {corner} is {value}")
    return float(value)


def compare(configured, magic, corners=CORNERS, limits=LIMITS):
    """Rows of (bench, figure, corner, configured, Magic's, difference, limit, passed)."""
    rows = []
    for (bench, name), limit in limits.items():
        for corner in corners:
            ours = figure(configured, bench, corner, name, "configured netlist")
            theirs = figure(magic, bench, corner, name, "Magic's netlist")
            difference = ours - theirs
            passed = limit is None or abs(difference) <= limit
            rows.append((bench, name, corner, ours, theirs, difference, limit, passed))
    return rows


def table(rows):
    lines = ["| Bench | Figure | Corner | Configured | Magic's own | Difference | Limit | Result |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, name, corner, ours, theirs, difference, limit, passed in rows:
        bound = "printed" if limit is None else f"{limit:g}"
        verdict = "printed" if limit is None else ("met" if passed else "missed")
        lines.append(f"| {bench} | {name} | {corner} | {ours:.4f} | {theirs:.4f} | {difference:+.4f} | {bound} | {verdict} |")
    return "\n".join(lines)


def times(runs):
    lines = ["| Netlist | Bench | Corner | CPU time, s |", "|---|---|---|---|"]
    lines += [f"| {run.label} | {run.bench} | {run.corner} | {run.cpu_s:.1f} |" for run in runs]
    return "\n".join(lines)


def by_side(runs, label):
    return {(run.bench, run.corner): run.figures for run in runs if run.label == label}


def main():
    try:
        merged = configured_netlist(CONFIG)
        for path in (merged, MAGIC_NETLIST):
            if not path.is_file():
                raise MeasurementError(f"{path}: no such file; run make extraction")
        commit, changed = source_state()

        # point a copy of the configuration at Magic's netlist
        magic_config = write_config(CONFIG, FOLDER / "rampart_magic.toml", "[[cell]]", "extracted",
                                    str(MAGIC_NETLIST), name="lna_core", maker="rampart/fingers.py")

        # run the benches, the long noise runs first
        benches = sorted({bench for bench, _ in LIMITS}, key=lambda bench: bench != "noise")
        runs = []
        for bench in benches:
            names = tuple(name for (owner, name) in LIMITS if owner == bench)
            for corner in CORNERS:
                for label, config, netlist in (("configured", CONFIG, merged), ("magic", magic_config, MAGIC_NETLIST)):
                    runs.append(Run(label, config, bench, corner, FOLDER / f"{label}_{bench}_{corner}", names, netlist))
        execute_all(runs)
        rows = compare(by_side(runs, "configured"), by_side(runs, "magic"))
    except (OSError, MeasurementError) as error:
        sys.exit(f"fingers: {error}")

    # report on the terminal and in build
    state = f"commit {commit}" + (" with uncommitted changes" if changed else "")
    text = (f"# Merged fingers against Magic's own netlist\n\n"
            f"Written by `make fingers` (rampart/fingers.py) at {state}. The configured netlist is {merged}, "
            f"Magic's own is {MAGIC_NETLIST}.\n\n{table(rows)}\n\n{times(runs)}\n")
    (FOLDER / "fingers.md").write_text(text)
    print(text)
    print(f"wrote {FOLDER / 'fingers.md'}")
    missed = [row for row in rows if not row[7]]
    if missed:
        sys.exit(f"fingers: FAIL, {len(missed)} figures differ by more than their limit")
    print("fingers: PASS")


if __name__ == "__main__":
    main()
