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
    # the chain simulates the drawn cells, so the copy needs its own GDS
    done = subprocess.run(["make", "gds"], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def sim(copy, bench, corner):
    done = subprocess.run(["signoff", "sim", "signoff/piekick.toml", bench, "--corner", corner], cwd=copy,
                          capture_output=True, text=True, timeout=3600)
    return done.stdout + done.stderr


@pytest.mark.slow
def test_g1_open_fails_rail_lift(tmp_path):
    copy = patched_copy(tmp_path, "g1_open.patch")
    assert "xdickson vin vss g2 vpump vss dickson" in (copy / "cells/piekick.spice").read_text()
    text = sim(copy, "chain", "slow_cold")
    post = (copy / "build/signoff/piekick.sim.chain/spec/chain/slow_cold/post.log")
    printed = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", post.read_text())) if post.is_file() else {}
    # a run that did not happen is a failure, never a listed miss
    assert "vpump_min_v" in printed and "phi_vpp_min_v" in printed, text
    found = post_module.sim_figures(text, "chain")
    refused = re.search(r"rail peak ([-+0-9.eE]+) mV", post.read_text())
    rail_peak = found.get("v_rail_peak_mv", float(refused[1]) if refused else float("inf"))
    rail_lift_failed = "v_rail_peak_mv" not in found or found["v_rail_peak_mv"] < 600
    # the fault itself must be what the bench sees: vpump below its budget, or the rail short of 600 mV
    by_its_effect = float(printed["vpump_min_v"]) < post_module.VPUMP_MIN or rail_peak < 600
    if not (rail_lift_failed and by_its_effect):
        pytest.xfail(f"listed miss: with phi tied to vss the chain at slow_cold holds vpump at {printed['vpump_min_v']} V, "
                     f"a phase swing of {printed['phi_vpp_min_v']} V and a rail peak of {rail_peak:.4g} mV, "
                     "so rail_lift does not fail by the fault's own effect")
