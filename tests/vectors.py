# ----------------------------------------------------------------------------
# vectors.py  wrdata files and figure lines for the post-script tests
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CLEAN_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 213\n"
FALLBACK_LOG = "Note: Source stepping failed\nNote: Transient op started\n"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_vectors(path, scale_name, scale, vectors):
    """A file as wrdata writes it with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.17e}" for value in row) for row in rows]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_post(script, folder):
    """Exit status and the figures that a post script printed."""
    result = subprocess.run([sys.executable, os.path.join(BENCHES, script), str(folder)],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures
