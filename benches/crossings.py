#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  crossing-run figures into the datasheet
# ----------------------------------------------------------------------------
"""Usage: crossings.py RUNS DOC

Reads each BENCH.CORNER.log that `make crossings` leaves in RUNS, with the run
folder beside it, and rewrites the marked blocks of DOC: the crossing table,
the headroom table and the run record. Every figure that a run printed is
listed; a run that printed nothing, or a row with no verdict, is a failure."""

import datetime
import os
import re
import sys
import textwrap
import tomllib

LIMITS = ["signoff/rctune.limits.toml", "signoff/rctune.toml"]
BENCH_ORDER = ["loop", "iref", "bias", "headroom"]
CORNER_ORDER = ["slow_cold", "fast_hot_lowv", "fast_cold", "slow_lowrc", "fast_highrc"]
HEADROOM = "headroom"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
STATUS = re.compile(r"^exit status (\d+)$")


class CollectError(Exception):
    pass


# ---------------------------------------------------------------- specification rows
def rows_by_figure():
    rows = {}
    for path in LIMITS:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            rows.setdefault(spec["figure"], []).append(spec)
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"{spec['min']}{unit} min"
    return f"{spec['max']}{unit} max"


# ---------------------------------------------------------------- one run
def read_run(runs, stem):
    bench, corner = stem.split(".", 1)
    log_path = os.path.join(runs, stem + ".log")
    with open(log_path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("signoff sim "):
        raise CollectError(f"{log_path}: no command on its first line")
    found = [STATUS.match(line) for line in lines]
    codes = [int(match.group(1)) for match in found if match]
    if len(codes) != 1:
        raise CollectError(f"{log_path}: no single exit status")

    verdicts = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)

    figures = {}
    folder = os.path.join(runs, stem, "spec", bench, corner)
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))

    errors = [shorten(line, f"{bench} {corner}: ") for line in lines[1:]
              if "error" in line.lower() and not line.startswith("row ")]
    return {
        "bench": bench,
        "corner": corner,
        "command": lines[0],
        "status": codes[0],
        "figures": figures,
        "verdicts": verdicts,
        "errors": errors,
        "time": os.path.getmtime(log_path),
    }


def shorten(line, prefix):
    """The first message of a signoff summary line, without the folder it names."""
    text = line.strip().removeprefix(prefix)
    text = text.split("; see ")[0].split(" and ")[0]
    return text.rstrip(".,")


def value_text(values):
    if len({f"{value:.5g}" for value in values}) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g} to {max(values):.5g} ({len(values)} values)"


def table_rows(run, rows):
    """Bench, corner, figure, value, limit and status for every figure of one run."""
    out = []
    bench, corner = run["bench"], run["corner"]
    if run["status"] != 0 or not run["figures"]:
        reason = run["errors"][0] if run["errors"] else "no figures printed"
        out.append([bench, corner, "(run)", "none", "", f"failed, exit status {run['status']}: {reason}"])

    judged = set()
    for name, values in run["figures"].items():
        specs = rows.get(f"{bench}.{name}", [])
        if not specs:
            out.append([bench, corner, name, value_text(values), "", "no row"])
            continue
        for spec in specs:
            judged.add(spec["name"])
            verdict = run["verdicts"].get(spec["name"])
            status = verdict if verdict else "no verdict"
            out.append([bench, corner, name, value_text(values), limit_text(spec), f"{spec['name']}: {status}"])

    # a row whose figure was never printed is missed
    for figure, specs in rows.items():
        if not figure.startswith(bench + "."):
            continue
        for spec in specs:
            if spec["name"] in judged:
                continue
            verdict = run["verdicts"].get(spec["name"], "no value")
            out.append([bench, corner, figure.split(".", 1)[1], "none", limit_text(spec),
                        f"{spec['name']}: {verdict}"])
    return out


def failed(row):
    status = row[5]
    return status.startswith("failed") or (status != "no row" and ": met" not in status)


# ---------------------------------------------------------------- reStructuredText
def simple_table(header, rows):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def replace_block(text, name, lines):
    begin, end = f".. begin {name}", f".. end {name}"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise CollectError(f"the document needs exactly one '{begin}' and one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def order(run):
    def position(items, item):
        return items.index(item) if item in items else len(items)
    return (position(BENCH_ORDER, run["bench"]), position(CORNER_ORDER, run["corner"]), run["corner"])


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    runs_folder, document = sys.argv[1:]
    stems = sorted(name[:-4] for name in os.listdir(runs_folder) if name.endswith(".log") and "." in name[:-4])
    if not stems:
        raise CollectError(f"no BENCH.CORNER.log in {runs_folder}")
    runs = sorted((read_run(runs_folder, stem) for stem in stems), key=order)
    rows = rows_by_figure()

    header = ["Bench", "Corner", "Figure", "Value", "Limit", "Status"]
    crossing = [row for run in runs if run["bench"] != HEADROOM for row in table_rows(run, rows)]
    headroom = [row[1:4] + ["" if row[5] == "no row" else row[5]]
                for run in runs if run["bench"] == HEADROOM for row in table_rows(run, rows)]
    if not crossing or not headroom:
        raise CollectError("both crossing runs and headroom runs are needed")

    dates = sorted({datetime.datetime.fromtimestamp(run["time"], datetime.timezone.utc).date().isoformat()
                    for run in runs})
    misses = sum(1 for row in crossing if failed(row)) + sum(1 for row in headroom if row[3])
    record = textwrap.wrap(f"The runs below were made on {' and '.join(dates)} (UTC), each from the project's "
                           f"root, and {misses} table entries are failures or missed rows.", 78)
    record += ["", "::", ""]
    record += [f"    {run['command']}    # exit status {run['status']}" for run in runs]

    with open(document) as handle:
        text = handle.read()
    text = replace_block(text, "crossing table", simple_table(header, crossing))
    text = replace_block(text, "headroom table", simple_table(["Corner", "Figure", "Value", "Failure"], headroom))
    text = replace_block(text, "run record", record)
    with open(document, "w") as handle:
        handle.write(text)
    print(f"crossings: {len(runs)} runs, {len(crossing) + len(headroom)} figures, {misses} failures into {document}")


if __name__ == "__main__":
    try:
        main()
    except (CollectError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
