#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# op_check.py  fails a run whose operating point needed the fallback
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_run_log  # noqa: E402


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    check_run_log(folder)
    print("op_fallbacks = 0")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"op_check: {error}", file=sys.stderr)
        sys.exit(1)
