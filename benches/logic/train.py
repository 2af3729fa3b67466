#!/usr/bin/env python3
# ==========================================================================
# train.py  training of rx_logic on the lane model
# ==========================================================================

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_sim import BenchError, build, simulate  # noqa: E402


def train(params_json, data_ppm, folder, seed=1, refless=False, clk_ref_mhz=1000.0, hint=None,
          first_start_only=False):
    """Train the logic from reset on the model with these parameters.

    refless selects the reference-less sweep, clk_ref_mhz the reference's
    rate and hint the sweep's first start (band, code), else the register's
    reset value. first_start_only ends the run as soon as the sweep leaves
    its first start. Returns train_us (reset release to LOCKED, or to the
    end of the run when it never locked), band, code, trims (d0..e3,
    signed), passed (LOCKED within the mode's limit and, unless
    first_start_only, still locked with no errored word 2 us later; with
    first_start_only, locked at the first start), cause (the sequencer's
    cause code, 0 when none), state, start (the sweep's start at which it
    locked, 0 the hint; None in reference mode or unlocked), starts (starts
    tried) and trace, a list of (time_us, band, code) every 16 words.
    Raises BenchError when the simulation gives no result.
    """
    params_json = Path(params_json).resolve()
    if not params_json.is_file():
        raise BenchError(f"no loop parameters at {params_json}")
    folder = Path(folder).resolve()
    build_dir = build(folder)
    spec = {"name": "train", "kind": "train", "params": str(params_json), "data_ppm": float(data_ppm),
            "seed": int(seed), "refless": bool(refless), "clk_ref_mhz": float(clk_ref_mhz),
            "hint": None if hint is None else [int(hint[0]), int(hint[1])],
            "first_start_only": bool(first_start_only)}
    result = simulate(spec, folder / "train", build_dir)
    for key in ("train_us", "band", "code", "trims", "cause", "state", "start", "passed", "trace"):
        if key not in result:
            raise BenchError(f"training result lacks {key}; see {folder / 'train' / 'sim.log'}")
    locked = result["state"] == "LOCKED"
    return {"train_us": result["train_us"], "band": result["band"], "code": result["code"],
            "trims": result["trims"], "passed": result["passed"], "cause": result["cause"],
            "state": result["state"], "start": result["start"] if refless and locked else None,
            "starts": result["start"] + 1 if refless else None,
            "trace": [tuple(sample) for sample in result["trace"]]}


def main():
    parser = argparse.ArgumentParser(description="train the logic on the lane model")
    parser.add_argument("params", help="LoopParams JSON")
    parser.add_argument("data_ppm", type=float)
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--refless", action="store_true", help="reference-less sweep")
    parser.add_argument("--clk-ref-mhz", type=float, default=1000.0)
    parser.add_argument("--hint", type=int, nargs=2, metavar=("BAND", "CODE"), help="first start of the sweep")
    parser.add_argument("--first-start-only", action="store_true", help="end when the sweep leaves its first start")
    args = parser.parse_args()
    try:
        result = train(args.params, args.data_ppm, args.folder, args.seed, args.refless, args.clk_ref_mhz,
                       args.hint, args.first_start_only)
    except BenchError as error:
        print(error)
        return 1
    result.pop("trace")
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
