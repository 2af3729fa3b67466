# ==========================================================================
# test_mismatch.py  device lists and seeded threshold offsets
# ==========================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from benches.sim import mismatch
from benches.sim.mismatch import MismatchError

CASES = Path(__file__).resolve().parent / "cases"


def sampler_devices():
    return mismatch.transistors(mismatch.netlist_text("sampler"), "sampler")


# --------------------------------------------------------------------------
# Device lists
# --------------------------------------------------------------------------

def test_sampler_device_list(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    devices = dict(sampler_devices())
    # 11 latch, 8 buffer, 8 SR latch, 2 sign, 5 x 12 trim, 10 NAND gates of 4
    assert len(devices) == 129
    assert devices["ntail"] == 16
    assert devices["nin_p"] == 8
    assert devices["ncross_up_n"] == 4
    assert devices["nvar_add_n4"] == 16
    assert devices["nremove_p3_dn"] == 8
    assert devices["xsel_p0.nup_a"] == 1
    assert devices["xsel_n4.ndn_b"] == 1
    assert sum(1 for name in devices if name.startswith("xsel_")) == 40


def test_hierarchy_and_continuation():
    devices = mismatch.transistors((CASES / "sampler_hierarchy.sp").read_text(), "top")
    assert devices == [("ntop", 2), ("xone.nleft", 3), ("xone.nright", 12),
                       ("xtwo.nleft", 3), ("xtwo.nright", 12)]


def test_signoff_netlist_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sampler_hierarchy.sp"))
    assert "xone" in mismatch.netlist_text("sampler").lower()


def test_signoff_includes_are_followed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sampler_includes.spice"))
    text = mismatch.netlist_text("sampler")
    assert len(mismatch.transistors(text, "top")) == 5
    assert "spare" in mismatch.subcircuits(text)


def test_missing_include_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sampler_include_missing.spice"))
    with pytest.raises(MismatchError):
        mismatch.netlist_text("sampler")


@pytest.mark.parametrize("case, top", [("sampler_unclosed.sp", "sampler"),
                                       ("sampler_nofin.sp", "sampler"),
                                       ("sampler_missing_child.sp", "sampler"),
                                       ("sampler_hierarchy.sp", "sampler")])
def test_garbled_netlist_fails(case, top):
    with pytest.raises(MismatchError):
        mismatch.transistors((CASES / case).read_text(), top)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.sp"))
    with pytest.raises(MismatchError):
        mismatch.netlist_text("sampler")


def test_bad_fin_count_fails():
    text = ".subckt cell a b\nNone a b 0 0 nmos_lvt l=20n nfin=2.5\n.ends\n"
    with pytest.raises(MismatchError):
        mismatch.transistors(text, "cell")


# --------------------------------------------------------------------------
# Offsets
# --------------------------------------------------------------------------

def test_same_seed_same_lines():
    devices = sampler_devices()
    first = mismatch.alter_lines("xdut", devices, 7)
    assert first == mismatch.alter_lines("xdut", devices, 7)
    assert first != mismatch.alter_lines("xdut", devices, 8)
    assert len(first) == len(devices)
    assert first[0].startswith("alter @n.xdut.ntail[delvtrand]=")
    lane = mismatch.alter_lines("xlane.xsd0", devices, 7)
    assert lane[0].startswith("alter @n.xlane.xsd0.ntail[delvtrand]=")
    # the offset belongs to the device, not to the instance path
    assert [line.split("=")[-1] for line in lane] == [line.split("=")[-1] for line in first]


def test_offset_does_not_move_with_order():
    devices = sampler_devices()
    forward = mismatch.offsets(devices, 3)
    backward = mismatch.offsets(list(reversed(devices)), 3)
    assert forward == backward


def test_sigma_follows_fins():
    devices = sampler_devices()
    draws = {name: [] for name, _ in devices}
    for seed in range(400):
        for name, value in mismatch.offsets(devices, seed).items():
            draws[name].append(value)
    fins = dict(devices)
    for count in (1, 4, 16):
        values = np.concatenate([draws[name] for name in draws if fins[name] == count])
        expected = 12e-3 / math.sqrt(count)
        assert np.std(values) == pytest.approx(expected, rel=0.05)
        assert abs(np.mean(values)) < 0.1 * expected


def test_bad_instance_path_fails():
    with pytest.raises(MismatchError):
        mismatch.alter_lines("x dut", sampler_devices(), 1)


def test_seed_constants():
    assert len(mismatch.BENCH_SEEDS) == 64
    assert len(set(mismatch.BENCH_SEEDS)) == 64
    assert list(mismatch.LANE_SEEDS) == ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
    assert set(mismatch.LANE_SEEDS.values()) <= set(mismatch.BENCH_SEEDS)
