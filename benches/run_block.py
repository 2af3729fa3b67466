#!/usr/bin/env python3
# ==========================================================================
# run_block.py  one block testbench at one corner
# ==========================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.sim import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--vdd", type=float, help="supply in V, for a crossed corner")
    parser.add_argument("--temp", type=float, help="temperature in C, for a crossed corner")
    parser.add_argument("--rscale", type=float, help="resistor scale, for a crossed corner")
    parser.add_argument("--cscale", type=float, help="capacitor scale, for a crossed corner")
    parser.add_argument("--out")
    arguments = parser.parse_args()

    deck = Path(arguments.deck)
    if not deck.is_file():
        sys.exit(f"run_block: no deck {deck}")
    table = spice.corners()
    if arguments.corner not in table:
        sys.exit(f"run_block: unknown corner {arguments.corner}")
    corner = table[arguments.corner]
    for name in ("wire", "rscale", "cscale"):
        if getattr(arguments, name) is not None:
            corner["params"][name] = getattr(arguments, name)
    for name in ("vdd", "temp"):
        if getattr(arguments, name) is not None:
            corner[name] = getattr(arguments, name)

    crossed = "".join(f"-{name}{getattr(arguments, name)}" for name in ("vdd", "temp", "rscale", "cscale", "wire")
                      if getattr(arguments, name) is not None)
    folder = Path(arguments.out or spice.ROOT / "build" / "blocks" / f"{deck.stem}-{arguments.corner}{crossed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header_text(corner))
    text = deck.read_text()
    if "header.spice" not in text:
        # A sign-off deck: the header and the blocks go in after its title
        title, _, body = text.partition("\n")
        cells = sorted((spice.ROOT / "cells").glob("*.sp"))
        text = "\n".join([title, ".include header.spice"] + [f".include {cell}" for cell in cells] + [body])
    try:
        log = spice.run(text, folder, deck.stem)
    except spice.SpiceError as error:
        sys.exit(f"run_block: {error}")
    for name, value in spice.values(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
