# ==========================================================================
# test_logic_counter.py  the model's counter against the logic's RTL
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.loop import LogicCounter, VoteCounter, Word

ROOT = Path(__file__).resolve().parent.parent
WORDS = 3000


def biased_words(count, seed):
    """Random words whose edges take the new bit with a slowly wandering bias."""
    rng = np.random.default_rng(seed)
    bias = 0.5 + 0.45 * np.sin(np.arange(count) / 97.0) * np.cos(np.arange(count) / 401.0)
    words, last = [], 0
    for word in range(count):
        data = rng.integers(0, 2, 16)
        previous = np.concatenate([[last], data[:-1]])
        edges = np.where(rng.random(16) < bias[word], data, previous)
        words.append((data, edges))
        last = int(data[-1])
    return words


def pack(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


def rtl_codes(words, folder):
    """Codes of rx_vote and rx_walk_counter in Icarus after each word's clk1g edge."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is needed for this test")
    lines = [f"{(pack(data) << 16) | pack(edges):08x}" for data, edges in words]
    (folder / "words.hex").write_text("\n".join(lines) + "\n")
    sources = [ROOT / "tests" / "cases" / "walk_counter_tb.sv", ROOT / "rtl" / "rx_vote.sv",
               ROOT / "rtl" / "rx_walk_counter.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp")] + [str(path) for path in sources],
                   check=True, cwd=folder)
    run = subprocess.run(["vvp", "-n", "tb.vvp", f"+count={len(words)}"], check=True, cwd=folder,
                         capture_output=True, text=True)
    codes = [int(line.split()[2]) for line in run.stdout.splitlines() if line.startswith("CODE ")]
    if len(codes) != len(words):
        pytest.fail(f"the RTL gave {len(codes)} codes for {len(words)} words:\n{run.stdout[-2000:]}")
    return codes


def model_codes(words, counter_class=LogicCounter):
    counter = counter_class(128)
    return [counter.cycle(data, edges) for data, edges in words]


def test_counter_follows_rtl_cycle_by_cycle(tmp_path):
    words = biased_words(WORDS, seed=7)
    expected = rtl_codes(words, tmp_path)
    assert len(set(expected)) > 5, "the words should move the code"
    assert model_codes(words) == expected


def test_plan_counter_differs_from_rtl(tmp_path):
    # the plan's counter updates with no pipeline, so it leads the logic
    words = biased_words(WORDS, seed=7)
    expected = rtl_codes(words, tmp_path)
    planned = VoteCounter(128)
    codes = [planned.update(Word(list(data), list(edges), 0.0)) for data, edges in words]
    assert codes != expected


def test_vote_reaches_the_ring_five_words_after_its_window():
    counter = LogicCounter(128)
    late = Word([0, 1] * 8, [0, 1] * 8, 0.0)      # every edge sample already took the new bit
    codes = [counter.update(late) for _ in range(3 * 16 + 8)]
    # the third window's last word is word 45 (the first window holds 14 words after the pipeline
    # fills); update i returns the code of word i + 1
    first = codes.index(129)
    assert first + 1 == 45 + 5
    assert set(codes[:first]) == {128}


def test_early_words_step_the_code_down():
    counter = LogicCounter(128)
    early = Word([0, 1] * 8, [1, 0] * 8, 0.0)     # every edge sample still holds the old bit
    codes = [counter.update(early) for _ in range(6 * 16 + 8)]
    assert codes[-1] == 126


def test_counter_saturates():
    counter = LogicCounter(255)
    late = Word([0, 1] * 8, [0, 1] * 8, 0.0)
    assert max(counter.update(late) for _ in range(200)) == 255
    counter = LogicCounter(0)
    early = Word([0, 1] * 8, [1, 0] * 8, 0.0)
    assert min(counter.update(early) for _ in range(200)) == 0
