#!/usr/bin/env python3
# ==========================================================================
# jtol.py  jitter tolerance sweep on the model at three corners
# ==========================================================================

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import jtol  # noqa: E402
from model.loop import LoopParams  # noqa: E402
from model.oscillator import lock_point  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
SUMMARY_POINTS = 5
ASSUMPTIONS = (
    "Model estimates: the phase-domain loop model with the logic's counter (model.loop.LogicCounter, "
    "cycle-exact against rx_vote and rx_walk_counter), built from schematic block runs at each corner. "
    "A run passes when the lane neither slips nor errs over its judged bits and the statistical eye's error "
    "rate at the loop's phases averages at most 1e-12. A run judges {bits} bits after {settle} bits of "
    "settling, or four jitter periods where that is longer, so a pass rests on the estimate and not on a "
    "count of 1e6 bits. The statistical eye holds the channel's ISI, 1 mV rms noise at the samplers and "
    "0.01 UI rms random jitter. The ring adds {noise:.4f} UI rms of white frequency noise a UI, from the "
    "feed's current noise at tt (feed_noise_tb, schematic) and an estimate for the ring's own devices, taken "
    "alike at every corner. Samplers are untrimmed (offsets as simulated). An amplitude passes when it passes "
    "on each of {seeds} seeds. Amplitudes lie on a grid of {steps} steps an octave through the mask, up to "
    "{cap} UIpp, and the search walks it one step at a time from the mask, up while amplitudes pass or down "
    "until one passes. The tolerance is the last amplitude passed below the first that failed, so no "
    "amplitude tried below it failed.")


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def model_inputs(folder):
    """Loop parameters, statistical eye and lock band of a model bench's run folder."""
    folder = Path(folder)
    params = LoopParams.from_json(folder / "loop_params.json")
    bathtub = jtol.Bathtub.from_json(folder / "statistical_eye.json")
    band, _ = lock_point(params.f_table)
    return params, bathtub, band


def model_run(corner, folder):
    """The model bench at a corner into folder, for a corner that has no run yet."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    environment["SIGNOFF_CORNER"] = corner
    print(f"jtol: no model run at {corner}, running the model bench into {folder}", file=sys.stderr)
    subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "model", "--out", str(folder)],
                   check=True, env=environment)


# --------------------------------------------------------------------------
# Tasks
# --------------------------------------------------------------------------

def point_task(task):
    corner, folder, offset, frequency, octave_steps = task
    params, bathtub, band = model_inputs(folder)
    found = jtol.tolerance(params, bathtub, offset, frequency, band=band, octave_steps=octave_steps)
    return corner, "point", found


def track_task(task):
    corner, folder, sign = task
    params, bathtub, band = model_inputs(folder)
    found = jtol.tracked_offset(params, bathtub, sign, band)
    return corner, "track", found


def sweep(folders, jobs, frequencies, offsets, track=True, octave_steps=jtol.SWEEP_OCTAVE_STEPS):
    points = [(corner, str(folder), offset, frequency, octave_steps) for corner, folder in folders.items()
              for offset in offsets for frequency in frequencies]
    tracks = [(corner, str(folder), sign) for corner, folder in folders.items() for sign in (1, -1)] if track else []
    result = {corner: {"points": [], "tracked": []} for corner in folders}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(track_task, task) for task in tracks] + \
                  [pool.submit(point_task, task) for task in points]
        for future in futures:
            corner, kind, found = future.result()
            if kind == "point":
                result[corner]["points"].append(found)
                failing = found["first_failing_uipp"]
                print(f"jtol: {corner} {found['offset_ppm']:+.0f} ppm {found['freq_hz'] / 1e6:g} MHz: "
                      f"{found['tolerance_uipp']:.3f} UIpp{' or more' if found['capped'] else ''} "
                      f"(mask {found['mask_uipp']:.3g}, first failure "
                      f"{'none' if failing is None else f'{failing:.3f}'})", file=sys.stderr)
            else:
                result[corner]["tracked"].append(found)
                print(f"jtol: {corner} tracked {found['tracked_ppm']:+.0f} ppm", file=sys.stderr)
    return result


# --------------------------------------------------------------------------
# Record and plot
# --------------------------------------------------------------------------

def record(result, commit, sources, octave_steps=jtol.SWEEP_OCTAVE_STEPS):
    corners = {}
    for corner, found in result.items():
        tracked = sorted(run["tracked_ppm"] for run in found["tracked"])
        corners[corner] = {
            "model_run": sources[corner],
            "points": [{name: point[name] for name in ("offset_ppm", "freq_hz", "tolerance_uipp", "mask_uipp",
                                                       "ratio", "first_failing_uipp", "capped", "floored",
                                                       "bits", "seeds", "octave_steps")}
                       for point in sorted(found["points"], key=lambda p: (p["offset_ppm"], p["freq_hz"]))],
            "tracked_ppm": tracked,
            "tracked_capped": [run["capped"] for run in sorted(found["tracked"], key=lambda r: r["tracked_ppm"])]}
    frequencies = sorted({point["freq_hz"] for found in result.values() for point in found["points"]})
    text = ASSUMPTIONS.format(bits=jtol.MEASURE_BITS, settle=jtol.SETTLE_BITS, noise=jtol.RING_NOISE_UI,
                              seeds=len(jtol.SEEDS), steps=octave_steps, cap=f"{jtol.SEARCH_CAP_UIPP:g}")
    return {"commit": commit, "source": "model", "assumptions": {"text": text},
            "mask": [[frequency, float(jtol.mask_uipp(frequency))] for frequency in frequencies],
            "corners": corners}


def plot(path, recorded):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    styles = {0.0: "-", 5000.0: "--", -5000.0: ":"}
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    grid = np.logspace(5, np.log10(2e8), 200)
    axes.loglog(grid / 1e6, jtol.mask_uipp(grid), color="black", linewidth=1.2, label="mask")
    for corner, found in recorded["corners"].items():
        for offset in sorted({point["offset_ppm"] for point in found["points"]}):
            points = [point for point in found["points"] if point["offset_ppm"] == offset]
            frequency = np.array([point["freq_hz"] for point in points]) / 1e6
            tolerance = np.array([point["tolerance_uipp"] for point in points])
            axes.loglog(frequency, tolerance, color=colours.get(corner, "grey"), linestyle=styles.get(offset, "-"),
                        linewidth=0.9, marker=".", label=f"{corner} {offset:+.0f} ppm")
            capped = np.array([point["capped"] for point in points])
            if np.any(capped):
                axes.scatter(frequency[capped], tolerance[capped], marker="^", color=colours.get(corner, "grey"),
                             s=14, zorder=3)
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("tolerated jitter (UIpp, model estimate)")
    axes.set_title(f"Jitter tolerance at 1e-12 (model), commit {recorded['commit']}; ^ search cap", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # A palette keeps the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=16).save(path, optimize=True)


def summary(recorded):
    """Each corner's points against the mask, worst first, and the bits judged."""
    lines = [f"judged bits: {jtol.MEASURE_BITS} a run after {jtol.SETTLE_BITS} of settling (or four jitter "
             f"periods), on each of seeds {', '.join(str(seed) for seed in jtol.SEEDS)}"]
    for corner, found in recorded["corners"].items():
        lines.append(f"{corner}: tracked {found['tracked_ppm']} ppm, worst against the mask first:")
        for point in jtol.ranked(found["points"])[:SUMMARY_POINTS]:
            lines.append(f"  {point['ratio']:6.3f} of the mask  {point['tolerance_uipp']:7.3f} UIpp"
                         f"{' or more' if point['capped'] else ''} at {point['freq_hz'] / 1e6:g} MHz "
                         f"{point['offset_ppm']:+.0f} ppm (mask {point['mask_uipp']:.3g})")
    return lines


def main():
    parser = argparse.ArgumentParser(description="jitter tolerance and tracked offset on the model")
    parser.add_argument("--model-runs", default="build/signoff/lane/spec/model",
                        help="folder with a model bench run folder a corner (loop_params.json, statistical_eye.json)")
    parser.add_argument("--out", default="build/jtol")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corners, all three if none")
    parser.add_argument("--frequency", action="append", type=float, help="jitter frequencies in Hz")
    parser.add_argument("--offset", action="append", type=float, help="data offsets in ppm")
    parser.add_argument("--no-track", action="store_true", help="leave out the tracked offset")
    parser.add_argument("--octave-steps", type=int, default=jtol.SWEEP_OCTAVE_STEPS,
                        help="amplitude grid steps an octave")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--commit", default="unknown")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    folders, sources = {}, {}
    for corner in arguments.corner or CORNERS:
        folder = Path(arguments.model_runs) / corner
        if not (folder / "loop_params.json").is_file() or not (folder / "statistical_eye.json").is_file():
            folder = out / "model" / corner
            if not (folder / "statistical_eye.json").is_file():
                model_run(corner, folder)
        folders[corner] = folder
        sources[corner] = str(folder)
    try:
        for folder in folders.values():
            model_inputs(folder)
        result = sweep(folders, arguments.jobs, arguments.frequency or jtol.FREQUENCIES_HZ,
                       arguments.offset if arguments.offset is not None else jtol.OFFSETS_PPM,
                       not arguments.no_track, arguments.octave_steps)
    except (jtol.JitterError, ValueError) as error:
        print(f"jtol: {error}", file=sys.stderr)
        return 1
    recorded = record(result, arguments.commit, sources, arguments.octave_steps)
    (out / "jtol.json").write_text(json.dumps(recorded, indent=1) + "\n")
    plot(out / "jtol.png", recorded)
    for line in summary(recorded):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
