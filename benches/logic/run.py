#!/usr/bin/env python3
# ==========================================================================
# run.py  logic bench: cocotb cases around the lane model
# ==========================================================================

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from logic_sim import ROOT, BenchError, build, simulate  # noqa: E402
from benches.sim.spice import print_cpu, runs_at_once  # noqa: E402
from model.loop import LoopParams  # noqa: E402

# Under signoff seven other benches run beside this one, so it keeps to two
# processes there to hold the whole run near one process a core.
WORKERS = 4
SIGNOFF_WORKERS = 2

# --------------------------------------------------------------------------
# Parameters of the cases
# --------------------------------------------------------------------------


def offset_params():
    """Sampler d2 offset beyond the trim range (31 codes of 3 mV)."""
    params = LoopParams.nominal()
    offsets = list(params.offsets_mv)
    offsets[2] = 150.0
    params.offsets_mv = offsets
    params.source = "nominal, d2 offset 150 mV"
    return params


def trimmed_params():
    """Offsets within the trim range on data and edge samplers."""
    params = LoopParams.nominal()
    params.offsets_mv = [0.0, 40.0, -20.0, 0.0, 10.0, 0.0, 0.0, -25.0]
    params.source = "nominal, offsets on d1, d2, e0 and e3"
    return params


def band_edge_params():
    """4 GHz falls at code 249 of band 1 and code 23 of band 2.

    A 450 ppm step with the nominal band spacing leaves no overlap above code
    243, so the first DAC search ends within 12 codes of the top.
    """
    params = LoopParams.nominal()
    step = 450e-6
    band_step = 255 * 500e-6 / 1.25
    bands = np.arange(4)[:, None] - 1
    codes = np.arange(256)[None, :] - 128
    base = 4e9 * 0.9998 / (1 + step * 121)
    params.f_table = base * (1 + step * codes + band_step * bands)
    params.source = "nominal, 450 ppm steps, target at the top of band 1"
    return params


def harmonic_hint(params, ratio):
    """Band and code whose ring runs nearest ratio times a quarter of 16 Gb/s, in the band where it is most central."""
    target = 4e9 * ratio
    choices = []
    for band in range(4):
        code = int(np.argmin(np.abs(params.f_table[band] - target)))
        choices.append((abs(params.f_table[band, code] / target - 1) > 2e-3, abs(code - 128), band, code))
    _, _, band, code = min(choices)
    return [band, code]


def cases(folder):
    nominal = folder / "nominal.json"
    LoopParams.nominal().to_json(nominal)
    offset = folder / "offset.json"
    offset_params().to_json(offset)
    trimmed = folder / "trimmed.json"
    trimmed_params().to_json(trimmed)
    edge = folder / "band_edge.json"
    band_edge_params().to_json(edge)
    params = LoopParams.nominal()
    common = {"params": str(nominal), "data_ppm": 0}
    found = [
        {"name": "reset_in_tracking", "kind": "reset", **common},
        {"name": "hold_long_run", "kind": "hold", **common, "zeros_at_us": 28.0, "zeros": 256, "release_us": 30.0},
        {"name": "band_edge", "kind": "band_edge", "params": str(edge), "data_ppm": 0, "band": 2},
        {"name": "train_p5000", "kind": "train", "params": str(nominal), "data_ppm": 5000},
        {"name": "train_0", "kind": "train", **common},
        {"name": "train_m5000", "kind": "train", "params": str(nominal), "data_ppm": -5000},
        {"name": "cal_offsets", "kind": "cal_trims", "params": str(trimmed), "data_ppm": 0},
        {"name": "wrong_order", "kind": "wrong_order", **common, "limit_us": 60.0},
        {"name": "cal_fail", "kind": "cal_fail", "params": str(offset), "data_ppm": 0},
        {"name": "restart_under_hold", "kind": "restart", **common},
        {"name": "flipped_bits", "kind": "flipped_bit", **common, "positions": [3, 12, 8, 9]},
        {"name": "stuck_low", "kind": "stuck", **common},
        {"name": "hold_in_band_search", "kind": "hold_search", **common, "search": "band", "hold_us": 2.0},
        {"name": "hold_in_dac_search", "kind": "hold_search", **common, "search": "dac", "hold_us": 2.0},
        {"name": "codes_at_hand_off", "kind": "codes_readback", **common},
        {"name": "payload_no_retrain", "kind": "payload", **common, "relock": True, "payload_at_us": 27.0,
         "payload_us": 5.0},
        {"name": "payload_then_broken", "kind": "payload", "params": str(nominal), "data_ppm": 5000,
         "relock": True, "payload_at_us": 27.0, "payload_us": 3.0, "break_us": 1.6},
        {"name": "vote_count", "kind": "vote_count", **common, "words": 4000},
        {"name": "step_p2000", "kind": "rate_step", **common, "step_ppm": 2000},
        {"name": "step_m2000", "kind": "rate_step", **common, "step_ppm": -2000},
        {"name": "step_p3000", "kind": "rate_step", **common, "step_ppm": 3000},
        {"name": "spread_5000_33khz", "kind": "spread", **common, "spread_ppm": 5000, "spread_hz": 33e3},
        {"name": "random_samples", "kind": "random_samples", **common},
        {"name": "refless_wrong_order", "kind": "wrong_order", **common, "refless": True, "limit_us": 200.0},
        {"name": "refless_swapped_pair", "kind": "wrong_order", **common, "refless": True, "inverted": True,
         "limit_us": 200.0},
    ]
    for megahertz in (100, 1000):
        for ppm in (5000, 0, -5000):
            found.append({"name": f"refless_{'p' if ppm > 0 else 'm' if ppm < 0 else ''}{abs(ppm)}_{megahertz}mhz",
                          "kind": "train", "params": str(nominal), "data_ppm": ppm, "refless": True,
                          "clk_ref_mhz": megahertz})
    for band in range(4):
        for code in (0, 255):
            found.append({"name": f"start_band{band}_code{code}", "kind": "false_lock", **common, "refless": True,
                          "hint": [band, code]})
    for label, ratio in (("8_7", 8 / 7), ("6_5", 6 / 5)):
        found.append({"name": f"start_at_{label}", "kind": "false_lock", **common, "refless": True,
                      "hint": harmonic_hint(params, ratio)})
    return found


# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------


def run_case(spec, folder, build_dir):
    try:
        return simulate(spec, folder / spec["name"], build_dir)
    except BenchError as error:
        return {"name": spec["name"], "error": str(error)}


def main():
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--only", nargs="*", help="case names")
    parser.add_argument("--workers", type=int,
                        default=runs_at_once(SIGNOFF_WORKERS, WORKERS))
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.workers < 1:
        print(f"--workers must be at least 1, not {args.workers}")
        return 1
    selected = [spec for spec in cases(folder) if not args.only or spec["name"] in args.only]
    if not selected:
        print("no case selected")
        return 1

    try:
        build_dir = build(folder)
    except BenchError as error:
        print(error)
        return 1

    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(run_case, selected, [folder] * len(selected), [build_dir] * len(selected)))

    failures = 0
    unknown = 0
    broken = 0
    for result in results:
        if "error" in result:
            broken += 1
            failures += 1
            print(f"case {result['name']}: no result ({result['error']})")
            continue
        failures += not result["passed"]
        unknown += result.get("unknown_outputs", 0)
        print(f"case {result['name']}: {'passed' if result['passed'] else 'FAILED'}")
        for text, ok in result["checks"]:
            print(f"    {'ok  ' if ok else 'MISS'} {text}")

    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown}")
    print_cpu()
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
