#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_run.py  block decks of the model bench
# ----------------------------------------------------------------------------
"""Runs the decks under benches/model/ at one corner.

A deck names the corner's models and cells as $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, the project as $ROOT and the kit as $PDK_ROOT; each runs
in its own folder under $SIGNOFF_DIR and prints figures as "name = number".

    python3 benches/model_run.py DECK [name=value ...]

runs one deck (a name under benches/model/, or a path such as
benches/core.sp) in the corner that the SIGNOFF_* variables name.
"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_operating_points  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
OWN_CELL = re.compile(r"^\.include\s+\$ROOT/build/netlist/(\w+)\.spice$", re.IGNORECASE)
ERRORS = re.compile(r"\berror\b|no such vector|timestep too small", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"{', '.join(missing)} not set: the decks run only under signoff")
    for name in names[1:]:
        if not os.path.isfile(os.environ[name]):
            raise DeckError(f"{name} names no file: {os.environ[name]}")
    return {name: os.path.abspath(os.environ[name]) for name in names}


def netlist_cells(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}


def add_corner(text, env):
    """Give a deck written for signoff's own deck runs the corner's models and
    cells, and drop its includes of cells that the corner's netlist defines."""
    if "$SIGNOFF_HEADER" in text:
        return text
    cells = netlist_cells(env["SIGNOFF_NETLIST"])
    lines = text.split("\n")
    kept = [lines[0], ".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
    for line in lines[1:]:
        match = OWN_CELL.match(line.strip())
        if match and match.group(1).lower() in cells:
            continue
        kept.append(line)
    return "\n".join(kept)


def expand(text, env, params, lines=()):
    """The deck with the corner's files, and with parameter overrides and
    extra netlist lines (sources that a bench script writes) ahead of .control,
    since the last .param wins."""
    text = add_corner(text, env)
    text = text.replace("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"])
    text = text.replace("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"])
    text = text.replace("$ROOT", ROOT)
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    added = [f".param {name} = {value}" for name, value in params.items()] + list(lines)
    if added:
        marker = text.find("\n.control")
        if marker < 0:
            raise DeckError("deck has no .control block for its parameters")
        text = text[:marker] + "\n" + "\n".join(added) + text[marker:]
    return text


def parse_figures(log_text):
    """Figures printed as "name = number". A line of that form whose value is
    not a finite number is a failed measurement, not a line to skip."""
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DeckError(f"unparsed figure line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise DeckError(f"figure {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def deck_path(name):
    """A model deck by name (benches/model/NAME.sp), or another bench's deck by path."""
    if name.endswith(".sp"):
        return os.path.join(ROOT, name)
    return os.path.join(DECKS, f"{name}.sp")


def run_deck(name, params=None, timeout=5400, needs=(), folder=None, lines=()):
    """Run a deck and return its figures and run folder; raise on any failure."""
    env = environment()
    with open(deck_path(name)) as handle:
        text = expand(handle.read(), env, params or {}, lines)
    folder = os.path.join(env["SIGNOFF_DIR"], folder or os.path.splitext(os.path.basename(name))[0])
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, "run.log")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise DeckError(f"{name}: ngspice ran past {timeout} s") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if ERRORS.search(line):
            raise DeckError(f"{name}: '{line.strip()}' in {log}")
    try:
        check_operating_points(result.stdout + result.stderr)
    except MeasureError as error:
        raise DeckError(f"{name}: {error}") from error
    figures = parse_figures(result.stdout)
    missing = [figure for figure in needs if figure not in figures]
    if missing:
        raise DeckError(f"{name}: no figure {', '.join(missing)} in {log}")
    return figures, folder


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    params = dict(item.split("=", 1) for item in argv[2:])
    try:
        figures, _ = run_deck(argv[1], params)
    except DeckError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
