#!/usr/bin/env python3
"""Fail a deck run whose operating point did not converge as a DC solution."""

import os
import re
import sys
from pathlib import Path

# ngspice lines that mean the operating point came from its transient fallback or failed
FALLBACK = re.compile(r"Transient op started|Transient op failed|source stepping failed|"
                      r"no convergence in operating point|Timestep too small", re.IGNORECASE)
# a log that holds no analysis is no proof of a converged point
ANALYSIS = re.compile(r"Doing analysis at TEMP")


def check(text):
    """Return a list of the lines that void the run (empty when the log is clean)."""
    if not ANALYSIS.search(text):
        return ["the log holds no analysis"]
    return [line.strip() for line in text.splitlines() if FALLBACK.search(line)]


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        sys.exit("oplog: give a log file or set SIGNOFF_DIR")
    if not log.is_file():
        sys.exit(f"oplog: no log at {log}")
    bad = check(log.read_text(errors="replace"))
    if bad:
        sys.exit(f"oplog: {log}: operating point not a DC solution: {bad[0]}")
    print(f"oplog: {log.name} clean")


if __name__ == "__main__":
    main(sys.argv)
