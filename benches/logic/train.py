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


def train(params_json, data_ppm, folder, seed=1):
    """Train the logic from reset on the model with these parameters.

    Returns train_us (reset release to LOCKED, or to the end of the run when
    it never locked), band, code, trims (d0..e3, signed), passed (LOCKED
    within 50 us and still locked with no errored word 2 us later), cause
    (the sequencer's cause code, 0 when none), state and trace, a list of
    (time_us, band, code) every 16 words. Raises BenchError when the
    simulation gives no result.
    """
    params_json = Path(params_json).resolve()
    if not params_json.is_file():
        raise BenchError(f"no loop parameters at {params_json}")
    folder = Path(folder).resolve()
    build_dir = build(folder)
    spec = {"name": "train", "kind": "train", "params": str(params_json),
            "data_ppm": float(data_ppm), "seed": int(seed)}
    result = simulate(spec, folder / "train", build_dir)
    for key in ("train_us", "band", "code", "trims", "cause", "state"):
        if key not in result:
            raise BenchError(f"training result lacks {key}; see {folder / 'train' / 'sim.log'}")
    return {"train_us": result["train_us"], "band": result["band"], "code": result["code"],
            "trims": result["trims"], "passed": result["passed"], "cause": result["cause"],
            "state": result["state"], "trace": [tuple(sample) for sample in result["trace"]]}


def main():
    parser = argparse.ArgumentParser(description="train the logic on the lane model")
    parser.add_argument("params", help="LoopParams JSON")
    parser.add_argument("data_ppm", type=float)
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    try:
        result = train(args.params, args.data_ppm, args.folder, args.seed)
    except BenchError as error:
        print(error)
        return 1
    result.pop("trace")
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
