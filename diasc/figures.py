"""Figures printed by ngspice decks as 'name = value' lines, and the tables that wrdata writes."""

import math
import re
from pathlib import Path

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
_FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|no simulations run")


class FigureError(Exception):
    """A simulation result that is missing or can't be read."""


def read_figures(log_path, names):
    """Return {name: value} for each wanted figure printed in an ngspice log.

    Fails on a missing or empty log, an ngspice error, a wanted figure that is
    absent or printed twice with different values, and a value that is not a
    finite number.
    """
    path = Path(log_path)
    if not path.is_file():
        raise FigureError(f"{path}: no such simulation log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FigureError(f"{path}: the simulation log is empty")

    for line in text.splitlines():
        if _FAILURE.search(line):
            raise FigureError(f"{path}: ngspice failed: {line.strip()}")

    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"{path}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}: {name} is not finite: {word!r}")
        if name in found and found[name] != value:
            raise FigureError(f"{path}: {name} printed twice, {found[name]} and {value}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: no value printed for {', '.join(missing)}")
    return found


def read_columns(path, columns, error, bench):
    """The rows of numbers under a header of columns, as wrdata writes them with wr_vecnames set.

    A missing or empty file, another header, a row of another length, a word
    that is not a number and a value that is not finite each raise error with
    the file and the line.
    """
    path = Path(path)
    columns = tuple(columns)
    if not path.is_file():
        raise error(f"{path}: no such file; the {bench} bench writes it")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path}: can't be read: {failure}") from None
    if not lines or not lines[0].strip():
        raise error(f"{path}: the file is empty")
    if tuple(lines[0].split()) != columns:
        raise error(f"{path}:1: expected the columns {' '.join(columns)}, found {lines[0].strip()[:200]!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns):
            raise error(f"{path}:{number}: {len(words)} columns, expected {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}:{number}: a value is not a number: {line.strip()[:200]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: a value is not finite: {line.strip()[:200]!r}")
        rows.append(values)
    return rows
