#!/usr/bin/env python3
# ==========================================================================
# margins.py  lane margins at two settings of one corner
# ==========================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable

# --------------------------------------------------------------------------
# Margins
# --------------------------------------------------------------------------

# (label, bench, figure, unit, source)
MARGINS = [
    ("eye height at the sampler inputs", "lane", "eye_height_mv", "mV", "schematic"),
    ("eye width at the sampler inputs", "lane", "eye_width_ui", "UI", "schematic"),
    ("start phase against the lock phase", "lane", "start_phase_error_ui", "UI", "schematic"),
    ("free-running error", "lane", "free_run_error_ppm", "ppm", "schematic"),
    ("bit errors over the checked bits", "lane", "errors", "", "schematic"),
    ("bits checked", "lane", "bits_checked", "", "schematic"),
    ("energy per bit", "lane", "energy_pj_per_bit", "pJ", "schematic"),
    ("DAC cover, lowest frequency", "model", "cover_low_ghz", "GHz", "model"),
    ("DAC cover, highest frequency", "model", "cover_high_ghz", "GHz", "model"),
    ("DAC largest step", "model", "dac_step_max_ppm", "ppm", "model"),
    ("Kp per net vote", "model", "kp_ppm", "ppm", "model"),
    ("training time", "model", "train_us", "us", "model"),
    ("drift over 64 identical bits", "model", "drift_ui", "UI", "model"),
    ("timing margin at 1e-12", "model", "margin_ui", "UI", "model"),
    ("sampler offset after trim, 64 seeds", "sampler", "offset_trimmed_mv", "mV", "schematic"),
    ("ring start", "startup", "start_ns", "ns", "schematic"),
]

BENCHES = ["model", "lane", "sampler", "startup"]
SETTINGS = ["wire", "temp", "vdd", "rscale", "cscale"]


class MarginError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Settings and figures
# --------------------------------------------------------------------------

def setting(text):
    """{name: value} from 'wire=2' or 'temp=0,vdd=0.665'."""
    found = {}
    for part in text.split(","):
        name, _, value = part.partition("=")
        name = name.strip()
        if name not in SETTINGS:
            raise MarginError(f"unknown setting {name!r} in {text!r}")
        try:
            found[name] = float(value)
        except ValueError:
            raise MarginError(f"setting {name} is not a number in {text!r}") from None
    return found


def label(values):
    return ", ".join(f"{name} {value:g}" for name, value in values.items())


def figures(text):
    """name = number lines of a bench's output; a name printed twice keeps its last value."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def bench_environment(corner):
    """The environment of a bench run by hand at the corner, without signoff's own paths."""
    environment = dict(os.environ, SIGNOFF_CORNER=corner)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environment.pop(name, None)
    return environment


def command(bench, corner, values, folder):
    """argv and environment of one bench at the corner with the setting."""
    environment = bench_environment(corner)
    for name, value in values.items():
        environment[f"SIGNOFF_{name.upper()}"] = f"{value:g}"
    if bench in ("model", "lane"):
        argv = [PYTHON, "benches/lane.py", bench, "--out", str(folder)]
    elif bench == "sampler":
        argv = [PYTHON, "benches/sampler.py", "--out", str(folder)]
    elif bench == "startup":
        argv = [PYTHON, "benches/run_block.py", "benches/startup.sp", "--corner", corner, "--out", str(folder)]
        argv += [item for name, value in values.items() for item in (f"--{name}", f"{value:g}")]
    else:
        raise MarginError(f"unknown bench {bench!r}")
    return argv, environment


def run(bench, corner, values, folder):
    """One bench run: (figures, exit code, last error line)."""
    return launch(*command(bench, corner, values, folder), folder)


def launch(argv, environment, folder):
    """A bench's command run in its folder: (figures, exit code, last error line)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    process = subprocess.Popen(argv, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    stdout, stderr = process.communicate()
    (folder / "bench.log").write_text(stdout + stderr)
    errors = [line for line in stderr.splitlines() if line.strip()]
    return figures(stdout), process.returncode, (errors[-1] if errors else "")


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def cell(outcome, name):
    found, code, error = outcome
    if code != 0:
        return f"failed ({error})" if error else f"failed (exit {code})"
    if name not in found:
        return "not printed"
    return f"{found[name]:.4g}"


def difference(first, second, name):
    if first[1] != 0 or second[1] != 0 or name not in first[0] or name not in second[0]:
        return ""
    return f"{second[0][name] - first[0][name]:+.3g}"


def table(corner, settings, outcomes, benches):
    """RST list-table of every margin whose bench ran, at each setting, and the difference."""
    if len(settings) != 2:
        raise MarginError("the table compares exactly two settings")
    first, second = settings
    rows = [f"   * - Margin\n     - Source\n     - {label(first)}\n     - {label(second)}\n     - Difference"]
    for text, bench, name, unit, source in MARGINS:
        if bench not in benches:
            continue
        a, b = outcomes[(label(first), bench)], outcomes[(label(second), bench)]
        name_unit = f"{text} ({unit})" if unit else text
        rows.append(f"   * - {name_unit}\n     - {source}\n     - {cell(a, name)}\n     - {cell(b, name)}\n"
                    f"     - {difference(a, b, name)}")
    return "\n".join(rows)


def single_table(corner, values, outcomes, benches):
    """RST list-table of every margin whose bench ran, at one setting."""
    rows = [f"   * - Margin\n     - Source\n     - {corner}, {label(values)}"]
    for text, bench, name, unit, source in MARGINS:
        if bench not in benches:
            continue
        name_unit = f"{text} ({unit})" if unit else text
        rows.append(f"   * - {name_unit}\n     - {source}\n     - {cell(outcomes[(label(values), bench)], name)}")
    return "\n".join(rows)


def document(title, corner, settings, outcomes, benches, runs):
    lines = [f".. Generated by benches/margins.py from the runs listed below; rerun the make target to renew it.",
             "", title, "=" * len(title), "",
             f"The benches below ran at the corner {corner} of the lock with the settings given,",
             "each in its own run folder. A figure from the model comes from the model bench's",
             "model built from schematic block simulations at that setting, one from the",
             "schematic from a transistor bench.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    if len(settings) == 2:
        lines.append(table(corner, settings, outcomes, benches))
    else:
        lines.append(single_table(corner, settings[0], outcomes, benches))
    lines += ["", "The runs:", ""]
    lines += [f"* ``{' '.join(run)}``" for run in runs]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="lane margins at settings of one corner")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--set", dest="settings", action="append", required=True,
                        help="a setting such as wire=2 or temp=0; one or two")
    parser.add_argument("--bench", dest="benches", action="append", choices=BENCHES,
                        help="benches to run (all four unless given)")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once")
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--table", required=True, help="RST file written")
    parser.add_argument("--title", default="Lane margins")
    arguments = parser.parse_args()
    try:
        settings = [setting(text) for text in arguments.settings]
        if not 1 <= len(settings) <= 2:
            raise MarginError("give one or two settings")
    except MarginError as error:
        sys.exit(f"margins: {error}")
    benches = arguments.benches or BENCHES

    jobs = [(values, bench) for values in settings for bench in benches]
    folders = {(label(values), bench): Path(arguments.out) / label(values).replace(", ", "_").replace(" ", "")
               / bench for values, bench in jobs}
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {(label(values), bench): pool.submit(run, bench, arguments.corner, values,
                                                        folders[(label(values), bench)])
                   for values, bench in jobs}
        outcomes = {key: future.result() for key, future in futures.items()}
    runs = []
    for values, bench in jobs:
        argv, environment = command(bench, arguments.corner, values, folders[(label(values), bench)])
        given = " ".join(f"{name}={environment[name]}" for name in sorted(environment)
                         if name.startswith("SIGNOFF_"))
        runs.append([given] + [Path(argv[0]).name] + argv[1:])
    Path(arguments.table).write_text(document(arguments.title, arguments.corner, settings, outcomes,
                                              benches, runs))
    failed = [f"{key[1]} at {key[0]}" for key, outcome in outcomes.items() if outcome[1] != 0]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    if failed:
        sys.exit("margins: failed: " + "; ".join(failed))


if __name__ == "__main__":
    main()
