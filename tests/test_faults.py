"""Planted bugs, each applied to a copy of the project, that a bench must catch."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from piekick import post as post_module

ROOT = Path(__file__).resolve().parents[1]


def patched_copy(tmp_path, patch):
    copy = tmp_path / "piekick"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache", "results"))
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def sim(copy, bench, corner):
    done = subprocess.run(["signoff", "sim", "signoff/piekick.toml", bench, "--corner", corner], cwd=copy,
                          capture_output=True, text=True, timeout=1800)
    return done.stdout + done.stderr


@pytest.mark.slow
@pytest.mark.xfail(strict=False, reason=(
    "listed miss: with phi tied to vss the pump still holds vpump at 1.21 V at slow_cold (1.43 V without the fault), "
    "so the chain bench refuses rail_lift only for the phase swing, exactly as it does without the fault"))
def test_g1_open_fails_rail_lift(tmp_path):
    copy = patched_copy(tmp_path, "g1_open.patch")
    assert "xdickson vin vss g2 vpump vss dickson" in (copy / "cells/piekick.spice").read_text()
    text = sim(copy, "chain", "slow_cold")
    found = post_module.sim_figures(text, "chain")
    post = (copy / "build/signoff/piekick.sim.chain/spec/chain/slow_cold/post.log")
    printed = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", post.read_text())) if post.is_file() else {}
    assert "v_rail_peak_mv" not in found or found["v_rail_peak_mv"] < 600, text
    # the fault itself must be what the bench sees: vpump below its budget, or the rail short of 600 mV
    assert float(printed.get("vpump_min_v", "inf")) < post_module.VPUMP_MIN or \
        float(printed.get("v_rail_peak_mv", "inf")) < 600, printed
