#!/usr/bin/env python3
# ==========================================================================
# dac.py  band and DAC current into a held VRING, every code of every band
# ==========================================================================
#
# The block bench of the frequency DAC and the band source: the bias block
# feeds both, VRING is held at the ring's level near 4 GHz, and every code
# is counted through in one transient, as the model's sources run does. It
# is the shortest run that shows a DAC fault, so the DAC's circuit fault is
# aimed at its monotonic row.

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.sim import blocks, spice  # noqa: E402

CELLS = ["bias", "band_source", "freq_dac"]
# VRING of the loaded ring at 4 GHz is 0.360 V at tt and 0.365 V at ss
# (model bench stairs, schematic), and the DAC's block bench holds 0.36 V.
VRING = 0.36


class BenchError(RuntimeError):
    pass


def figures(currents):
    """DAC and band figures from the 4 x 256 current table (A) into VRING.

    A step is the current of one code less that of the code below it, in
    the band; the LSB is the mean step. The overlap of neighbouring bands
    is the DAC's full scale over the current between their code-0 levels.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (4, 256) or not np.all(np.isfinite(currents)):
        raise BenchError("the current table must be 4 x 256 finite values")
    steps = np.diff(currents, axis=1)
    lsb = float(np.mean(steps))
    if lsb <= 0:
        raise BenchError(f"the DAC's mean step is {lsb * 1e6:.3g} uA, not positive")
    band_steps = np.diff(currents[:, 0])
    if np.any(band_steps <= 0):
        raise BenchError("the band currents do not rise from band 0 to band 3")
    return {"lsb_ua": lsb * 1e6,
            "step_min_lsb": float(np.min(steps)) / lsb,
            "step_max_lsb": float(np.max(steps)) / lsb,
            "dnl_max_lsb": float(np.max(np.abs(steps / lsb - 1))),
            "current_monotonic": int(np.all(steps > 0)),
            "full_scale_ua": float(np.mean(currents[:, 255] - currents[:, 0])) * 1e6,
            "band_step_ua": float(np.max(band_steps)) * 1e6,
            "band_overlap": float(np.min(255 * lsb / band_steps))}


def main():
    parser = argparse.ArgumentParser(description="DAC and band source current at the corner that signoff gives")
    parser.add_argument("--out", help="run folder when signoff gives none")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment()
    folder = spice.run_folder("dac", corner["name"], arguments.out)
    try:
        header = spice.header_path(folder, corner)
        blocks.use_netlist(spice.netlist_lines(CELLS))
        found = figures(blocks.source_currents(folder, header, VRING))
    except (spice.SpiceError, blocks.BlockError, BenchError) as error:
        print(f"dac: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    spice.print_cpu()


if __name__ == "__main__":
    main()
