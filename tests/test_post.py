import re
import struct
import tomllib
from pathlib import Path

import numpy as np
import pytest

from piekick import post
from piekick.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def test_spice_numbers():
    assert post.spice_number("470u") == pytest.approx(470e-6)
    assert post.spice_number("2.2m") == pytest.approx(2.2e-3)
    assert post.spice_number("1meg") == pytest.approx(1e6)
    assert post.spice_number("5") == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        post.spice_number("abc")


def test_deck_parameters_last_one_wins():
    found = post.deck_parameters(".param l_esro1=470u q_coil=20\n.param vdd=0.1\n.param vdd=0.06 t={1m}\n")
    assert found["q_coil"] == pytest.approx(20)
    assert "t" not in found
    assert found["l_esro1"] == pytest.approx(470e-6)
    assert found["vdd"] == pytest.approx(0.06)


def test_emit_refuses_nan(capsys):
    with pytest.raises(MeasureError):
        post.emit("x", float("nan"))


DRIFT = r"i=i\((v\w+)\)\*\(1/\(1 - 2\.5e-3\*\(temper - 27\)\) - 1\)"


def drawn_cells():
    config = tomllib.loads((ROOT / "signoff/piekick.toml").read_text())
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def test_every_xhigh_po_carries_the_drift():
    """Each string of res_xhigh_po in a schematic cell, joined at nodes other than the supplies, feeds a drift source.

    A drawn cell is simulated from its extraction, which has no drift source, and LVS refuses one in its schematic.
    """
    supplies = {"vss", "vpump", "rail", "0"}
    found = 0
    drawn = drawn_cells()
    assert "dickson" in drawn
    for path in sorted((ROOT / "cells").glob("*.spice")):
        if path.stem in drawn:
            continue
        text = path.read_text()
        resistors = re.findall(r"(?im)^x\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po\b", text)
        if not resistors:
            continue
        found += len(resistors)
        controls = {name.lower() for name in re.findall(rf"(?im)^b\S*\s+\S+\s+\S+\s+{DRIFT}", text)}
        ammeters = {name.lower(): {a.lower(), b.lower()} for name, a, b in re.findall(r"(?im)^(v\S*)\s+(\S+)\s+(\S+)\s+0\s*$", text)}
        ends = set().union(*(ammeters[name] for name in controls if name in ammeters))
        strings = []
        for pair in resistors:
            nodes = {node.lower() for node in pair} - supplies
            for string in [string for string in strings if string & nodes]:
                strings.remove(string)
                nodes |= string
            strings.append(nodes)
        for string in strings:
            assert string & ends, f"{path.name}: the string through {sorted(string)} has no drift source"
    assert found, "no res_xhigh_po in the cells"


# stress gating

NETLIST = """
.subckt piekick vin g1 lx rail vss
xm1 g1 g1 vss vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xm2 lx gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
.ends
xchip vin g1 lx rail 0 piekick
"""


def write_raw(path, columns):
    names = list(columns)
    points = len(columns["time"])
    head = ("Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
            + "".join(f"\t{n}\t{name}\tvoltage\n" for n, name in enumerate(names)) + "Binary:\n")
    rows = np.column_stack([columns[name] for name in names])
    path.write_bytes(head.encode() + b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows))


def chain_waves(working, width=3e-6, release=None):
    t = np.linspace(0, 400e-6, 40001)
    gate = np.zeros_like(t)
    if working:
        for start in np.arange(10e-6, 100e-6, 10e-6):
            gate[(t >= start) & (t < start + width)] = 1.2
    rail = np.where(t > 100e-6, 0.75, 0.3) if working else np.full_like(t, 0.2)
    stop = np.where(t > 110e-6, rail, 0.0) if working else np.zeros_like(t)
    held = np.zeros_like(t) if release is None else np.where(t < release, 1.0, 0.0)
    return {"time": t, "v(vin)": np.full_like(t, 0.2), "v(g1)": 0.5 * np.sin(2e6 * np.pi * t),
            "v(lx)": 0.2 + gate, "v(rail)": rail, "v(xchip.gate)": gate, "v(xchip.stop)": stop,
            "v(xchip.vpump)": np.full_like(t, 1.5), "i(vlx)": gate * 1e-3, "v(release)": held}


def stress_folder(tmp_path, working, widths=(3e-6, 3e-6, 3e-6), trip_in_hold=False, runs=post.STRESS_RUNS):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.sp").write_text(NETLIST)
    for run, width in zip(runs, widths):
        release = None if run == "cold" else 120e-6 if trip_in_hold and run == "warm" else 5e-6
        write_raw(tmp_path / f"stress_{run}.raw", chain_waves(working, width, release))
    return tmp_path


def test_stress_gives_figures_of_a_working_chain(tmp_path, capsys):
    post.stress(stress_folder(tmp_path, True))
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["v1v8_max_v"]) == pytest.approx(1.4)
    assert float(printed["vnative_max_v"]) == pytest.approx(0.5, rel=0.01)
    assert float(printed["t_pulse_max_step_us"]) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("widths, run", [((5e-6, 3e-6, 3e-6), "cold"), ((3e-6, 3e-6, 5e-6), "step")])
def test_stress_widest_pulse_over_every_run(tmp_path, capsys, widths, run):
    post.stress(stress_folder(tmp_path, True, widths))
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["t_pulse_max_us"]) == pytest.approx(5.0, abs=0.05)
    assert float(printed[f"t_pulse_max_{run}_us"]) == pytest.approx(5.0, abs=0.05)
    assert float(printed["t_pulse_max_warm_us"]) == pytest.approx(3.0, abs=0.05)


def test_stress_withholds_figures_of_a_dead_chain(tmp_path, capsys):
    with pytest.raises(MeasureError, match="did not do its job"):
        post.stress(stress_folder(tmp_path, False))
    assert "v1v8_max_v" not in capsys.readouterr().out


def test_stress_withholds_figures_when_the_rail_trips_while_held(tmp_path, capsys):
    with pytest.raises(MeasureError, match="warm: stop rose"):
        post.stress(stress_folder(tmp_path, True, trip_in_hold=True))
    assert "v1v8_max_v" not in capsys.readouterr().out


@pytest.mark.parametrize("release, passes", [(92e-6, True), (95e-6, False)])
def test_stress_counts_a_packet_that_ends_after_the_release(tmp_path, capsys, release, passes):
    # the last pulse runs from 90 to 93 us
    folder = stress_folder(tmp_path, True)
    write_raw(folder / "stress_warm.raw", chain_waves(True, release=release))
    if passes:
        post.stress(folder)
        assert "v1v8_max_v =" in capsys.readouterr().out
    else:
        with pytest.raises(MeasureError, match="warm: no gate pulse ended after the release"):
            post.stress(folder)


def test_stress_needs_every_run(tmp_path):
    with pytest.raises(MeasureError, match="stress_step.raw"):
        post.stress(stress_folder(tmp_path, True, runs=("cold", "warm")))


def test_post_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["monitor"]) == 1
    assert post.main(["nobench"]) == 2


def chain_folder(tmp_path, swing, vpump):
    t = np.linspace(0, 400e-6, 80001)
    gate = np.zeros_like(t)
    for start in (210e-6, 220e-6):
        gate[(t >= start) & (t < start + 4e-6)] = 1.2
    columns = {"time": t, "v(g1)": 0.1 + swing / 2 * np.sin(2 * np.pi * 450e3 * t),
               "v(rail)": np.interp(t, [0, 200e-6, 215e-6, 225e-6, 400e-6], [0.4, 0.4, 0.55, 0.72, 0.70]),
               "v(release)": np.where(t < 200e-6, 1.0, 0.0), "v(xchip.vpump)": np.full_like(t, vpump),
               "v(xchip.gate)": gate, "v(xchip.stop)": np.where(t > 226e-6, 0.7, 0.0)}
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    (tmp_path / "chain.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows))
    return tmp_path


def test_chain_figures_of_a_working_chain(tmp_path, capsys):
    post.chain(chain_folder(tmp_path, 0.8, 1.2))
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["t_stop_us"]) == pytest.approx(24.0, abs=0.1)
    assert float(printed["v_rail_peak_mv"]) == pytest.approx(720, abs=1)


@pytest.mark.parametrize("swing, vpump", [(0.5, 1.2), (0.8, 0.85)])
def test_chain_refuses_a_chain_below_its_budgets(tmp_path, capsys, swing, vpump):
    with pytest.raises(MeasureError, match="no chain figure"):
        post.chain(chain_folder(tmp_path, swing, vpump))
    assert "v_rail_peak_mv =" not in capsys.readouterr().out


def test_sim_figures_reads_one_run_line():
    text = "esro tt vdd=0.02: c2_pf=45.9, f_khz=450.9, phi_vpp_mv=146\nrow esro_sustain, met\n"
    assert post.sim_figures(text, "esro") == {"c2_pf": 45.9, "f_khz": 450.9, "phi_vpp_mv": 146.0}
    assert post.sim_figures("chain slow_cold: the post of bench chain exited with 1: error: chain", "chain") == {}
    assert post.sim_figures("", "chain") == {}


# starter start-up bench

def startup_folder(tmp_path, stop_works=True, missing=None):
    t = np.linspace(0, 200e-6, 40001)
    phase = np.mod(t, 10e-6)
    gate = np.where((phase > 1e-6) & (phase <= 5.5e-6), 1.1, 0.0)
    stop = np.where(t > 150e-6, 0.76, 0.0)
    if stop_works:
        gate = np.where(t > 151e-6, 0.0, gate)
    columns = {"time": t, "v(gate)": gate, "v(vpump)": np.full_like(t, 1.1), "v(stop)": stop,
               "v(xcsro.r1)": np.where(t > 150e-6, 1.1, -0.01), "i_supply": np.full_like(t, 0.2e-6)}
    names = [name for name in columns if name != missing]
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows)
    for run in ("fast", "slow"):
        (tmp_path / f"startup_{run}.txt").write_text(text)
    return tmp_path


def test_csro_startup_figures(tmp_path, capsys):
    post.csro_startup(startup_folder(tmp_path))
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["t_on_slow_us"]) == pytest.approx(4.5, abs=0.05)
    assert float(printed["f_ring_slow_khz"]) == pytest.approx(100, rel=0.01)
    assert float(printed["i_supply_fast_ua"]) == pytest.approx(0.2, rel=0.01)


def test_csro_startup_widest_pulse_of_the_ramp(tmp_path, capsys):
    folder = startup_folder(tmp_path)
    text = (folder / "startup_slow.txt").read_text().splitlines()
    rows = np.array([[float(word) for word in line.split()] for line in text[1:]])
    # the first pulse 8.5 us wide, the rest 4.5 us
    rows[(rows[:, 0] > 5.5e-6) & (rows[:, 0] <= 9.5e-6), 1] = 1.1
    (folder / "startup_slow.txt").write_text(text[0] + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row)
                                                                       for row in rows))
    post.csro_startup(folder)
    printed = printed_figures(capsys)
    assert printed["t_on_max_slow_us"] == pytest.approx(8.5, abs=0.05)
    assert printed["t_on_max_fast_us"] == pytest.approx(4.5, abs=0.05)


def test_csro_startup_refuses_a_ring_that_does_not_stop(tmp_path):
    with pytest.raises(MeasureError, match="after stop"):
        post.csro_startup(startup_folder(tmp_path, stop_works=False))


def test_csro_startup_refuses_a_missing_column(tmp_path):
    with pytest.raises(KeyError):
        post.csro_startup(startup_folder(tmp_path, missing="i_supply"))


# ESRO figures

def write_esro_run(folder, doublings=0.0, c2_line="c2_pf = 32\n"):
    """A 500 kHz phase ending at 0.6 V peak to peak after 0.8 ms, the block bench's columns."""
    t = np.arange(0, 0.8e-3, 20e-9)
    envelope = 0.3 * 2 ** (doublings * (t - t[-1]) / t[-1])
    g1 = envelope * np.sin(2 * np.pi * 500e3 * t)
    rows = np.column_stack([t, g1, -g1, np.full_like(t, 1.2), np.full_like(t, 80e-6)])
    lines = ["time v(g1) v(g2) v(vpump) i_in"] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "esro_block.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(c2_line)
    (folder / "run.sp").write_text(".param l_esro1=470u l_esro2=2.2m\n")


def test_esro_block_known_phase(tmp_path, capsys):
    write_esro_run(tmp_path)
    post.esro_block(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phi_vpp_mv"]) == pytest.approx(600, rel=0.01)
    assert float(printed["f_khz"]) == pytest.approx(500, rel=0.01)
    assert float(printed["f0_khz"]) == pytest.approx(1 / (2 * np.pi * np.sqrt(32e-12 * 2.67e-3)) / 1e3, rel=1e-3)
    assert float(printed["i_in_ua"]) == pytest.approx(80, rel=1e-3)


def test_esro_block_refuses_a_growing_envelope(tmp_path):
    write_esro_run(tmp_path, doublings=4.0)
    with pytest.raises(MeasureError):
        post.esro_block(tmp_path)


def test_esro_block_needs_c2(tmp_path):
    write_esro_run(tmp_path, c2_line="nothing here\n")
    with pytest.raises(MeasureError):
        post.esro_block(tmp_path)


# starter at forced vpump levels

def starter_low_folder(tmp_path, levels, extra_pulse=None, missing=None):
    """vpump held at each (level, ring period or None, pulse width, starter nA, pump nA) for 200 us in turn.

    extra_pulse (time, width) puts one more gate pulse in the run.
    """
    step = 50e-9
    t = np.arange(0, 200e-6 * len(levels), step)
    vpump, gate = np.zeros_like(t), np.zeros_like(t)
    i_starter, i_pump = np.zeros_like(t), np.zeros_like(t)
    for index, (level, period, width, starter, pump) in enumerate(levels):
        start = 200e-6 * index
        inside = (t >= start) & (t < start + 200e-6)
        vpump[inside], i_starter[inside], i_pump[inside] = level, starter * 1e-9, pump * 1e-9
        if period:
            phase = np.mod(t - start - 5e-6, period)
            gate[inside & (t >= start + 5e-6) & (phase < width)] = level
    if extra_pulse:
        when, width = extra_pulse
        gate[(t >= when) & (t < when + width)] = np.interp(when, t, vpump)
    columns = {"time": t, "v(vpump)": vpump, "v(gate)": gate, "i_pump": i_pump, "i_starter": i_starter}
    write_table(tmp_path / "starter_low.txt", {name: values for name, values in columns.items() if name != missing})
    return tmp_path


LOW_LEVELS = [(0.5, None, 0, 12.0, 40.0), (0.6, 40e-6, 4e-6, 15.0, 30.0), (0.7, 20e-6, 4e-6, 20.0, 25.0),
              (1.0, 10e-6, 4e-6, 60.0, 10.0), (1.5, 8e-6, 4e-6, 150.0, -50.0)]


# cold start until the trip

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def coldstart_folder(tmp_path, trip=152e-6, end=182e-6, horizon="0.6m", early_stop=False, stop_falls=False, log=True):
    t = np.linspace(0, end, int(end / 50e-9) + 1)
    rail = np.interp(t, [0, 100e-6, 101e-6, 150e-6, 151e-6], [0, 0.3, 0.45, 0.45, 0.72])
    gate = np.zeros_like(t)
    for start in np.arange(90e-6, 151e-6, 10e-6):
        gate[(t >= start) & (t < start + 4e-6)] = 0.9
    stop = np.where(t > trip, rail, 0.0) if trip else np.zeros_like(t)
    if early_stop:
        # the reference still settling lifts stop with the rail low
        stop = np.where((t > 20e-6) & (t < 40e-6), 0.25, stop)
    if stop_falls:
        stop = np.where(t > trip + 10e-6, 0.0, stop)
    write_table(tmp_path / "coldstart.txt", {"time": t, "v(vin)": np.full_like(t, 0.1), "v(g1)": np.zeros_like(t),
                                              "v(rail)": rail, "v(xchip.vpump)": np.full_like(t, 1.1),
                                              "v(xchip.gate)": gate, "v(xchip.stop)": stop})
    (tmp_path / "run.sp").write_text(f".param seed_sigma=3n\n.param horizon=0.6m tail=30u\n.param horizon={horizon}\n")
    (tmp_path / "run.log").write_text("Transient analysis time = 245.5\n" if log else "")
    return tmp_path


def printed_figures(capsys):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def test_starter_low_figures(tmp_path, capsys):
    post.starter_low(starter_low_folder(tmp_path, LOW_LEVELS))
    printed = printed_figures(capsys)
    assert printed["vpump_run_v"] == pytest.approx(0.6)
    assert printed["i_starter_run_na"] == pytest.approx(15.0, rel=1e-3)
    assert printed["i_pump_run_na"] == pytest.approx(30.0, rel=1e-3)
    assert printed["starter_share"] == pytest.approx(0.5, rel=1e-3)
    assert printed["f_ring_run_khz"] == pytest.approx(25.0, rel=1e-3)
    assert printed["t_on_clamp_us"] == pytest.approx(4.0, rel=0.01)
    assert printed["width_ratio"] == pytest.approx(1.0, rel=0.01)
    # surplus 5 nA at 0.7 V and -50 nA at 1.0 V
    assert printed["vpump_loaded_v"] == pytest.approx(0.7 + 0.3 * 5 / 55, abs=1e-3)
    assert printed["run_margin_mv"] == pytest.approx(1e3 * (0.1 + 0.3 * 5 / 55), abs=1)


def test_starter_low_no_margin_without_a_loaded_level(tmp_path, capsys):
    levels = [(level, period, width, starter, pump + 200.0) for level, period, width, starter, pump in LOW_LEVELS]
    post.starter_low(starter_low_folder(tmp_path, levels))
    printed = printed_figures(capsys)
    assert "vpump_loaded_v" not in printed and "run_margin_mv" not in printed
    assert printed["vpump_run_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("when", [210e-6, 930e-6])
def test_starter_low_widest_pulse_anywhere(tmp_path, capsys, when):
    """A 9 us pulse counts whether it comes early, below the running level, or late."""
    post.starter_low(starter_low_folder(tmp_path, LOW_LEVELS, extra_pulse=(when, 9e-6)))
    assert printed_figures(capsys)["width_ratio"] == pytest.approx(9 / 4, rel=0.01)


def test_starter_low_lowest_level_runs_at_every_level_above(tmp_path, capsys):
    levels = list(LOW_LEVELS)
    levels[2] = (0.7, None, 0, 20.0, 25.0)
    post.starter_low(starter_low_folder(tmp_path, levels))
    printed = printed_figures(capsys)
    assert printed["vpump_run_v"] == pytest.approx(1.0)
    assert printed["starter_share"] == pytest.approx(6.0, rel=1e-3)


def test_starter_low_gate_must_reach_vpump(tmp_path):
    folder = starter_low_folder(tmp_path, LOW_LEVELS)
    text = (folder / "starter_low.txt").read_text().splitlines()
    columns = np.array([[float(word) for word in line.split()] for line in text[1:]])
    columns[:, 2] *= 0.8
    (folder / "starter_low.txt").write_text(text[0] + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row)
                                                                        for row in columns) + "\n")
    with pytest.raises(MeasureError, match="does not run at the top level"):
        post.starter_low(folder)


def test_starter_low_refuses_a_pump_that_gives_nothing(tmp_path):
    levels = list(LOW_LEVELS)
    levels[1] = (0.6, 40e-6, 4e-6, 15.0, -30.0)
    with pytest.raises(MeasureError, match="no current"):
        post.starter_low(starter_low_folder(tmp_path, levels))


def test_starter_low_refuses_a_missing_column(tmp_path):
    with pytest.raises(KeyError):
        post.starter_low(starter_low_folder(tmp_path, LOW_LEVELS, missing="i_pump"))


def test_starter_low_refuses_a_garbled_file(tmp_path):
    (tmp_path / "starter_low.txt").write_text((ROOT / "tests/cases/starter_low_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        post.starter_low(tmp_path)


# auxiliary stage

def aux_folder(tmp_path, periods=20, vpump_slope=0.0, missing=None):
    """10 us periods: a 4 us gate pulse, the coil ramping to 1 mA, then 100 uA into the rail for 1 us."""
    t = np.arange(0, periods * 10e-6, 20e-9)
    phase = np.mod(t, 10e-6)
    gate = np.where((phase >= 1e-6) & (phase < 5e-6), 1.2, 0.0)
    i_aux = np.where(gate > 0, 1e-3 * (phase - 1e-6) / 4e-6, 0.0)
    i_rail = np.where((phase >= 5e-6) & (phase < 6e-6), 100e-6, 0.0)
    vpump = 1.2 + vpump_slope * t
    columns = {"time": t, "v(xchip.gate)": gate, "v(xchip.vpump)": vpump, "i_rail": i_rail, "i_aux": i_aux}
    write_table(tmp_path / "aux.txt", {name: values for name, values in columns.items() if name != missing})
    return tmp_path


def test_aux_figures(tmp_path, capsys):
    post.aux(aux_folder(tmp_path))
    printed = printed_figures(capsys)
    assert printed["i_rail_ua"] == pytest.approx(10.0, rel=0.01)
    assert printed["q_packet_nc"] == pytest.approx(0.1, rel=0.01)
    assert printed["ring_khz"] == pytest.approx(100, rel=0.01)
    assert printed["i_peak_ma"] == pytest.approx(1.0, rel=0.01)


def test_aux_refuses_a_vpump_still_rising(tmp_path):
    # 10% over the 100 us of the last ten packets
    with pytest.raises(MeasureError, match="vpump moves"):
        post.aux(aux_folder(tmp_path, vpump_slope=1.2e3))


def test_aux_needs_eleven_packets(tmp_path):
    with pytest.raises(MeasureError, match="gate periods"):
        post.aux(aux_folder(tmp_path, periods=10))


def test_aux_refuses_a_missing_column(tmp_path):
    with pytest.raises(KeyError):
        post.aux(aux_folder(tmp_path, missing="v(xchip.vpump)"))
@pytest.mark.parametrize("early_stop", [False, True])
def test_coldstart_trip_time(tmp_path, capsys, early_stop):
    post.coldstart(coldstart_folder(tmp_path, early_stop=early_stop))
    printed = printed_figures(capsys)
    assert printed["t_trip_ms"] == pytest.approx(0.152, abs=0.0005)
    assert printed["v_rail_peak_mv"] == pytest.approx(720, abs=1)
    assert printed["cpu_s"] == pytest.approx(245.5)


def test_coldstart_gives_no_trip_time_when_stop_falls_again(tmp_path, capsys):
    post.coldstart(coldstart_folder(tmp_path, stop_falls=True))
    out = capsys.readouterr().out
    assert "t_trip_ms =" not in out and "no t_trip_ms" in out


def test_coldstart_without_a_trip_by_the_horizon(tmp_path, capsys):
    post.coldstart(coldstart_folder(tmp_path, trip=None, end=200e-6, horizon="0.2m"))
    out = capsys.readouterr().out
    assert "t_trip_ms =" not in out and "no trip by the 0.2 ms horizon" in out
    assert "v_rail_peak_mv = 720" in out


def test_coldstart_refuses_a_run_cut_short(tmp_path):
    with pytest.raises(MeasureError, match="before its"):
        post.coldstart(coldstart_folder(tmp_path, trip=None, end=200e-6, horizon="0.6m"))


def test_coldstart_refuses_a_log_without_its_run_time(tmp_path):
    with pytest.raises(MeasureError):
        post.coldstart(coldstart_folder(tmp_path, log=False))


# clamp loop

def clamp_folder(tmp_path, on_ring=0.0, off_ring=0.0, decay=3.607e-6):
    """vpump at 1.76 V with the pump's sawtooth, 20 mV lower while the load is on, each edge followed by a ring.

    The level moves with a 2 us time constant. With the default decay each half period of 10 us leaves a
    quarter of the ring's last peak.
    """
    t = np.arange(0, 500e-6, 20e-9)
    ripple = 0.05 * (np.mod(t, 2e-6) / 2e-6 - 0.5)
    vpump = 1.76 + ripple
    for start, sign, ring in ((300e-6, -1.0, on_ring), (400e-6, 1.0, off_ring)):
        after = np.clip(t - start, 0, None)
        vpump += (t >= start) * sign * (0.02 * (1 - np.exp(-after / 2e-6))
                                        + ring * np.exp(-after / decay) * np.sin(2 * np.pi * after / 10e-6))
    step = np.where((t >= 300e-6) & (t < 400e-6), 1.0, 0.0)
    write_table(tmp_path / "clamp_step.txt", {"time": t, "v(g1)": 0.5 * np.sin(2 * np.pi * 500e3 * t),
                                               "v(vpump)": vpump, "v(step)": step})
    return tmp_path


def test_clamp_step_of_a_damped_loop(tmp_path, capsys):
    post.clamp_step(clamp_folder(tmp_path))
    printed = printed_figures(capsys)
    assert printed["vpump_on_v"] == pytest.approx(1.74, abs=1e-3)
    assert printed["vpump_off_v"] == pytest.approx(1.76, abs=1e-3)
    assert printed["overshoot_on_mv"] < 1 and printed["overshoot_off_mv"] < 1
    assert printed["rings"] == 0


@pytest.mark.parametrize("on_ring, off_ring", [(0.04, 0.0), (0.0, 0.04)])
def test_clamp_step_takes_the_worse_edge(tmp_path, capsys, on_ring, off_ring):
    # from the old level (20 mV) about 14 mV past the new one, then 5 mV back: two rings outside a 2 mV band
    post.clamp_step(clamp_folder(tmp_path, on_ring, off_ring))
    printed = printed_figures(capsys)
    assert printed["rings"] == 2
    assert {printed["rings_on"], printed["rings_off"]} == {0, 2}
    ringing_edge = "on" if on_ring else "off"
    assert 9 < printed[f"overshoot_{ringing_edge}_mv"] < 18


def test_clamp_step_refuses_a_lasting_ring(tmp_path, capsys):
    with pytest.raises(MeasureError, match="undecided"):
        post.clamp_step(clamp_folder(tmp_path, on_ring=0.04, decay=1.0))
    assert "rings =" not in capsys.readouterr().out


def test_clamp_step_refuses_a_missing_column(tmp_path):
    folder = clamp_folder(tmp_path)
    text = (folder / "clamp_step.txt").read_text().splitlines()
    (folder / "clamp_step.txt").write_text("\n".join(" ".join(line.split()[:3]) for line in text) + "\n")
    with pytest.raises(KeyError):
        post.clamp_step(folder)


# make start60

def start60_tool():
    import importlib.util

    spec = importlib.util.spec_from_file_location("start60", ROOT / "tools/start60.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASES = ROOT / "tests/cases/start60"
START60_TEXT = {
    "slow_cold": "coldstart slow_cold vdd=0.06: cpu_s=2412.5, v_rail_peak_mv=702.4, vpump_end_v=0.71, t_trip_ms=1.834\n",
    "fs_cold": "coldstart fs_cold vdd=0.06: cpu_s=6120, v_rail_peak_mv=351.2, vpump_end_v=0.62\n",
    "fs_hot": "coldstart fs_hot vdd=0.06: the post of bench coldstart exited with 1: error: coldstart: the run ended at "
              "2.1 ms, before its 5 ms horizon, with no trip; see post.log\n",
}


def test_start60_reads_a_trip_and_two_misses():
    tool = start60_tool()
    rows = {corner: tool.read_run(corner, text, CASES / corner) for corner, text in START60_TEXT.items()}
    assert rows["slow_cold"]["result"] == "trip"
    assert rows["slow_cold"]["t_trip_ms"] == pytest.approx(1.834)
    assert rows["slow_cold"]["horizon_ms"] == pytest.approx(5.0)
    assert rows["fs_cold"]["result"] == "miss"
    assert rows["fs_cold"]["t_trip_ms"] is None
    assert "no trip by the 5 ms horizon" in rows["fs_cold"]["reason"]
    assert rows["fs_hot"]["result"] == "miss"
    assert rows["fs_hot"]["reason"].startswith("the post of bench coldstart exited with 1")


def test_start60_counts_a_silent_run_as_a_miss(tmp_path):
    row = start60_tool().read_run("sf_hot", "", tmp_path)
    assert row["result"] == "miss" and row["reason"] == "the run printed nothing"


def test_start60_keeps_misses_in_its_results(tmp_path):
    tool = start60_tool()
    rows = [tool.read_run(corner, text, CASES / corner) | {"wall_min": "1.0"} for corner, text in START60_TEXT.items()]
    tool.write_results(rows, tmp_path, 0.06, "signoff sim")
    with open(tmp_path / "start60.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(__import__("csv").DictReader(lines))
    assert [row["corner"] for row in table] == ["slow_cold", "fs_cold", "fs_hot"]
    assert [row["result"] for row in table] == ["trip", "miss", "miss"]
    assert table[0]["t_trip_ms"] == "1.834" and table[1]["t_trip_ms"] == ""
    assert "generated by tools/start60.py" in (tmp_path / "README.md").read_text().lower()
    tool.plot(rows, {corner: CASES / corner for corner in START60_TEXT}, tmp_path / "start60.png", 0.06)
    assert (tmp_path / "start60.png").stat().st_size > 1000
