#!/usr/bin/env python3
# ==========================================================================
# deck_cpu.py  ngspice analysis time of a deck bench
# ==========================================================================

import os
import re
import sys
from pathlib import Path

READING = re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.M)
NUMBER = re.compile(r"\d+(\.\d*)?([eE][-+]?\d+)?")


class DeckCpuError(RuntimeError):
    pass


def analysis_seconds(log):
    """Sum of ngspice's analysis-time readings in a deck's log.

    The deck reads the time before each reset, which clears it, and once at
    the end, so every reading closes its own stretch of analyses.
    """
    readings = READING.findall(log)
    if not readings:
        raise DeckCpuError("the log holds no analysis-time reading")
    total = 0.0
    for text in readings:
        text = text.strip()
        if not NUMBER.fullmatch(text):
            raise DeckCpuError(f"unreadable analysis time {text!r}")
        total += float(text)
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.is_file():
            raise DeckCpuError(f"no deck log {log}")
        seconds = analysis_seconds(log.read_text(errors="replace"))
    except DeckCpuError as error:
        print(f"deck_cpu: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {seconds:.2f}")


if __name__ == "__main__":
    main()
