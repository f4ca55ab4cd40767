"""Bench runs through the sign-off command, so that models, corners and seeds are sign-off's."""

import re
import shutil
import subprocess
from pathlib import Path

from diasc.figures import FigureError, read_figures

# how `signoff sim` names a row whose figure misses its limit
MISSED = re.compile(r"^row \S+, missed on the schematic: ", re.MULTILINE)


def run_bench(root, config, bench, corner, names, schematic=True):
    """Run one bench at one corner with `signoff sim` and return its figures."""
    name = Path(config).stem
    out = Path(root) / "build" / "signoff" / f"{name}.sim.{bench}"
    runs = run_bench_runs(root, config, bench, corner, names, out, schematic=schematic, relative=True)
    return runs[0][1]


def run_bench_runs(root, config, bench, corner, names, out, schematic=True, at=None, samples=0, seed=None,
                   relative=False, missed_rows=False):
    """Run one bench at one corner into its own folder and return [(run, figures)].

    at sets deck parameters. With samples, that many mismatch samples run in
    place of the nominal one, and each is returned under its folder's name.
    With missed_rows, a run whose figures miss a row of the specification is
    still read: `signoff sim` then exits with 1 and says which row it missed.
    """
    if shutil.which("signoff") is None:
        raise FigureError("the signoff command is not on PATH")
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1"]
    if not relative:
        command += ["--out", str(out)]
    if schematic:
        command.append("--schematic")
    for key, value in (at or {}).items():
        command += ["--at", f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"]
    if samples:
        command += ["--samples", str(samples)]
        if seed is not None:
            command += ["--seed", str(seed)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    missed = missed_rows and result.returncode == 1 and MISSED.search(result.stdout)
    if result.returncode != 0 and not missed:
        raise FigureError(f"{' '.join(command)} failed ({result.returncode}): "
                          f"{(result.stdout + result.stderr).strip()}")

    folder = Path(out) / "spec" / bench
    logs = sorted(log for log in folder.glob("*/run.log")
                  if log.parent.name == corner or log.parent.name.startswith(corner + "_"))
    expected = samples or 1
    if not logs:
        raise FigureError(f"{folder}: no simulation log of a run at {corner}")
    if len(logs) != expected:
        raise FigureError(f"{folder}: {len(logs)} runs at {corner}, expected {expected}")
    return [(log.parent.name, read_figures(log, names)) for log in logs]
