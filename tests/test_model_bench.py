from pathlib import Path

import numpy as np
import pytest

from piekick import model_bench as bench
from piekick.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
STEP = 50e-9


def grid(end):
    # the run ends on the last sample, as ngspice's does
    return np.union1d(np.arange(0, end, STEP), [end])


def square(t, frequency, start=0.0, duty=0.3):
    # the small shift keeps a sample that falls on the falling edge out of the pulse
    phase = ((t - start) * frequency + 1e-9) % 1.0
    return np.where((t >= start) & (phase < duty), 1.0, 0.0)


# front end

def frontend_waves(currents, c_pump, frequency=500e3, tau=10e-6):
    _, windows, ramp, end = bench.frontend_drive()
    t = grid(end)
    amplitude = 0.4 * (1 - np.exp(-t / tau))
    g1 = amplitude * np.sin(2 * np.pi * frequency * t)
    levels = [level for level, _, _ in windows]
    edges = [0.0] + [stop for _, _, stop in windows]
    current = np.zeros_like(t)
    for level, start, stop in zip(levels, edges[:-1], edges[1:]):
        current[(t >= start) & (t < stop)] = currents[level]
    start, stop, length = bench.PUMP_RAMP
    rate = (stop - start) / length
    inside = (t >= ramp[0]) & (t < ramp[1])
    vramp = start + rate * (t[inside] - ramp[0])
    order = sorted(currents)
    current[inside] = np.interp(vramp, order, [currents[v] for v in order]) - c_pump * rate
    waves = {"time": t, "v(g1)": g1, "v(g2)": -g1, "v(vpump)": np.zeros_like(t), "i_pump": current, "i_in": np.zeros_like(t)}
    return waves, windows, ramp


def test_frontend_figures_of_a_known_front_end():
    currents = {level: (0.34 - 0.05 * level) * 1e-6 for level in bench.PUMP_LEVELS}
    waves, windows, ramp = frontend_waves(currents, 38e-12)
    found = bench.frontend_figures(waves, windows, ramp, 32e-12)
    assert found["pump_v"] == tuple(sorted(bench.PUMP_LEVELS))
    assert found["pump_i"] == pytest.approx([currents[v] for v in sorted(currents)], rel=1e-3)
    assert found["f_esro"] == pytest.approx(500e3, rel=1e-3)
    assert found["v_phi"] == pytest.approx(0.8, rel=0.01)
    assert found["c_pump"] == pytest.approx(38e-12, rel=0.02)
    # 90% of the swing at tau ln 10 = 23 us, read at the end of the first cycle that holds it
    assert 23e-6 <= found["t_esro"] <= 23e-6 + 2 / 500e3


def test_frontend_figures_of_a_still_esro():
    currents = {level: 0.0 for level in bench.PUMP_LEVELS}
    waves, windows, ramp = frontend_waves(currents, 20e-12)
    waves["v(g1)"] = 1e-4 * np.sin(2 * np.pi * 500e3 * waves["time"])
    found = bench.frontend_figures(waves, windows, ramp, 32e-12)
    assert found["t_esro"] == float("inf") and found["v_phi"] == 0.0
    # the output capacitor is still measured from the ramp
    assert found["c_pump"] == pytest.approx(20e-12, rel=0.02)


# starter

def starter_waves(frequency, energy, offset, supply, still=(0.2, 0.35)):
    _, windows, end = bench.starter_drive()
    t = grid(end)
    gate, rail_current, starter = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    vpump = np.zeros_like(t)
    for level, first, second in windows:
        span = (t >= first[0] - 10e-6) & (t < second[1])
        vpump[span] = level
        starter[span] = supply[level]
        if level in still:
            continue
        pulse = square(t, frequency[level], first[0] - 10e-6) * span
        gate += level * pulse
        for (start, stop), rail in zip((first, second), bench.RAIL_LEVELS):
            inside = (t >= start - 1e-6) & (t < stop + 1e-6)
            # each packet's charge spread over its on-time
            charge = energy[level] / (rail + offset[level])
            rail_current[inside] = pulse[inside] * charge * frequency[level] / 0.3
    return {"time": t, "v(gate)": gate, "v(vpump)": vpump, "v(rail)": np.zeros_like(t),
            "i_starter": starter, "i_rail": rail_current}, windows


def test_starter_figures_of_a_known_ring():
    levels = bench.STARTER_LEVELS
    # periods of whole samples, so the sampled duty is exactly 0.3
    rates = (50e3, 62.5e3, 80e3, 100e3, 125e3)
    # from 1.0 V up the windows hold only rings of 67 kHz or more
    frequency = {level: rates[i % len(rates)] if level < 1.0 else rates[2 + i % 3] for i, level in enumerate(levels)}
    energy = {level: (150 + 40 * level) * 1e-12 for level in levels}
    offset = {level: 0.45 - 0.05 * level for level in levels}
    supply = {level: (0.05 + 0.1 * level) * 1e-6 for level in levels}
    waves, windows = starter_waves(frequency, energy, offset, supply)
    found = bench.starter_figures(waves, windows)
    running = [i for i, level in enumerate(levels) if level not in (0.2, 0.35)]
    assert found["ring_f"][0] == 0.0 and found["ring_f"][1] == 0.0
    assert [found["ring_f"][i] for i in running] == pytest.approx([frequency[levels[i]] for i in running], rel=1e-3)
    assert [found["packet_energy"][i] for i in running] == pytest.approx([energy[levels[i]] for i in running], rel=1e-3)
    assert [found["packet_offset"][i] for i in running] == pytest.approx([offset[levels[i]] for i in running], rel=1e-3)
    assert found["starter_i"] == pytest.approx([supply[level] for level in levels], rel=1e-3)


def test_starter_figures_count_charge_that_rises_with_the_rail_as_still(capsys):
    levels = bench.STARTER_LEVELS
    offsets = {v: (-1.5 if v == 1.2 else 0.4) for v in levels}
    waves, windows = starter_waves({v: 100e3 for v in levels}, {v: 100e-12 for v in levels}, offsets,
                                   {v: 0.1e-6 for v in levels})
    found = bench.starter_figures(waves, windows)
    index = levels.index(1.2)
    assert found["ring_f"][index] == 0.0 and found["packet_energy"][index] == 0.0
    assert found["ring_f"][index + 1] == pytest.approx(100e3, rel=1e-3)
    assert found["packet_energy"][index - 1] == pytest.approx(100e-12, rel=1e-3)
    assert "1.2 V counted as still" in capsys.readouterr().out


def test_starter_figures_refuse_a_ring_that_fires_single_pulses():
    levels = bench.STARTER_LEVELS
    frequency = {level: 100e3 for level in levels}
    waves, windows = starter_waves(frequency, {v: 100e-12 for v in levels}, {v: 0.4 for v in levels},
                                   {v: 0.1e-6 for v in levels})
    # at 0.8 V the gate fires only now and then, four pulses 10 us apart and then 60 us of nothing
    t = waves["time"]
    level, first, second = next(window for window in windows if window[0] == 0.8)
    for start, stop in (first, second):
        quiet = (t >= start + 35e-6) & (t < stop + 1e-6)
        waves["v(gate)"][quiet] = 0.0
    found = bench.starter_figures(waves, windows)
    index = levels.index(0.8)
    assert found["ring_f"][index] == 0.0 and found["packet_energy"][index] == 0.0
    assert found["ring_f"][index + 1] == pytest.approx(100e3, rel=1e-3)


def test_starter_figures_of_a_slow_ring_at_low_levels():
    levels = bench.STARTER_LEVELS
    frequency = {level: 25e3 if level < 0.75 else 100e3 for level in levels}
    waves, windows = starter_waves(frequency, {v: 50e-12 for v in levels}, {v: 0.4 for v in levels},
                                   {v: 0.02e-6 for v in levels}, still=(0.2,))
    found = bench.starter_figures(waves, windows)
    assert found["ring_f"][levels.index(0.45)] == pytest.approx(25e3, rel=1e-3)
    assert found["packet_energy"][levels.index(0.45)] == pytest.approx(50e-12, rel=1e-3)
    assert found["ring_f"][0] == 0.0


def test_starter_run_ends_after_its_last_window():
    drive, windows, end = bench.starter_drive()
    # the deck writes its stop time to 0.1 ns
    assert round(end * 1e10) / 1e10 > windows[-1][2][1]
    assert [level for level, _, _ in windows] == list(bench.STARTER_LEVELS)


def test_steady_ring():
    edges = np.arange(5e-6, 90e-6, 10e-6)
    assert bench.steady_ring(edges, 0.0, 90e-6)
    # three periods is the least
    assert bench.steady_ring(edges[:4], 0.0, 36e-6)
    assert not bench.steady_ring(edges[:3], 0.0, 26e-6)
    # stopped before the end of the window, or started late in it
    assert not bench.steady_ring(edges[:5], 0.0, 90e-6)
    assert not bench.steady_ring(edges[4:], 0.0, 90e-6)
    # one period twice the others, either way round
    assert not bench.steady_ring(np.array([5, 15, 25, 45, 55, 65, 75, 85]) * 1e-6, 0.0, 90e-6)
    assert not bench.steady_ring(np.array([5, 25, 35, 45, 55, 65, 75, 85]) * 1e-6, 0.0, 90e-6)


def test_starter_tables_at_two_inputs_in_either_order():
    low = {"starter_v": (0.5, 1.0), "starter_i": (1e-8, 2e-8), "ring_f": (0.0, 90e3), "packet_energy": (0.0, 3e-11),
           "packet_offset": (0.0, 0.44)}
    high = {"starter_v": (0.5, 1.0), "starter_i": (1e-8, 2.1e-8), "ring_f": (80e3, 95e3),
            "packet_energy": (5e-11, 1e-10), "packet_offset": (0.41, 0.4)}
    tables = bench.starter_tables([(0.06, low), (0.1, high)])
    assert tables == bench.starter_tables([(0.1, high), (0.06, low)])
    assert tables["starter_vin"] == (0.06, 0.1)
    assert tables["packet_energy"] == ((0.0, 3e-11), (5e-11, 1e-10))
    assert tables["starter_v"] == (0.5, 1.0)
    with pytest.raises(MeasureError):
        bench.starter_tables([(0.06, low), (0.1, {**high, "starter_v": (0.5, 1.1)})])
    with pytest.raises(MeasureError):
        bench.starter_tables([])


def test_header_at_another_input():
    header = "* tt\n.include models.spice\n.temp 27\n.param vdd=0.1\n"
    assert bench.header_at(header, 0.06).splitlines()[-1] == ".param vdd=0.06"
    assert bench.header_at(header, 0.06).splitlines()[:3] == header.splitlines()[:3]
    with pytest.raises(MeasureError):
        bench.header_at("* tt\n.temp 27\n", 0.06)
    with pytest.raises(MeasureError):
        bench.header_at(header + ".param vdd=0.2\n", 0.06)


# monitor

def test_monitor_figures_of_a_known_monitor():
    _, windows, end = bench.monitor_drive()
    t = grid(end)
    rail = np.interp(t, [0, windows[-1][2], end], [0, 0.55, 0.85])
    current = 80e-9 * rail
    stop = np.where(rail > 0.7, rail, 0.0)
    found = bench.monitor_figures({"time": t, "v(rail)": rail, "v(stop)": stop, "i_monitor": current}, windows)
    assert found["v_trip"] == pytest.approx(0.7, abs=1e-3)
    expected = [80e-9 * np.mean(np.interp(np.linspace(a, b, 200), [0, windows[-1][2]], [0, 0.55])) for _, a, b in windows]
    assert found["monitor_i"] == pytest.approx(expected, rel=0.01)


def test_monitor_figures_without_a_trip():
    _, windows, end = bench.monitor_drive()
    t = grid(end)
    rail = np.interp(t, [0, end], [0, 0.85])
    with pytest.raises(MeasureError):
        bench.monitor_figures({"time": t, "v(rail)": rail, "v(stop)": 0 * t, "i_monitor": 0 * t}, windows)


# agreement

def chain_waves(stop_level=0.0):
    t = grid(bench.AGREEMENT_TIME)
    gate = 1.2 * square(t, 125e3)
    # 0.2 nC a packet at 125 kHz is 25 uA
    current = square(t, 125e3) * 0.2e-9 * 125e3 / 0.3
    return {"time": t, "v(xchip.gate)": gate, "v(xchip.vpump)": 1.2 + 0 * t,
            "v(xchip.stop)": stop_level + 0 * t, "i_rail": current}


def test_agreement_current_over_whole_periods():
    current, frequency, vpump = bench.agreement_current(chain_waves(), bench.AGREEMENT_TIME)
    assert current == pytest.approx(25e-6, rel=1e-3)
    assert frequency == pytest.approx(125e3, rel=1e-3)
    assert vpump == pytest.approx(1.2)


def test_agreement_refuses_a_stopped_ring():
    with pytest.raises(MeasureError):
        bench.agreement_current(chain_waves(stop_level=0.6), bench.AGREEMENT_TIME)


# inputs

def test_board_values():
    found = bench.board_values((Path(bench.ROOT) / "benches" / "board.spice").read_text())
    assert found["c_hold"] == pytest.approx(1e-9)
    assert found["r_leak"] == pytest.approx(1e9)
    assert found["l_esro2"] / found["l_esro1"] == pytest.approx(2.2e-3 / 470e-6)


def test_board_without_a_hold_capacitor():
    with pytest.raises(MeasureError):
        bench.board_values(".param l_esro1=470u l_esro2=2.2m\nrleak rail 0 1g\n")


def test_stage_capacitor_from_the_drawn_units():
    netlist = (CASES / "dickson_extracted.spice").read_text()
    # four 22.3 um units at 2 fF/um2
    assert bench.stage_capacitor(netlist) == pytest.approx(4 * 22.3 * 22.3 * 2e-15)
    with pytest.raises(MeasureError):
        bench.stage_capacitor(netlist.replace("stage1", "node1"))


def test_printed_value_once():
    assert bench.printed("c2 = 3.2e-11\n", "c2") == pytest.approx(3.2e-11)
    with pytest.raises(MeasureError):
        bench.printed("c2 = 1\nc2 = 2\n", "c2")
    with pytest.raises(MeasureError):
        bench.printed("c3 = 1\n", "c2")


@pytest.mark.parametrize("line", ["Error: no such vector v(g3)", "doAnalyses: TRAN:  Timestep too small",
                                  "run simulation(s) aborted", "Warning: singular matrix:  check node x"])
def test_ngspice_failures_are_seen(line):
    assert bench.ERROR_LINE.search("Circuit: model\n" + line + "\n")


def test_frontend_figures_of_an_esro_still_growing():
    currents = {level: 0.3e-6 for level in bench.PUMP_LEVELS}
    waves, windows, ramp = frontend_waves(currents, 38e-12, tau=400e-6)
    with pytest.raises(MeasureError, match="still moves"):
        bench.frontend_figures(waves, windows, ramp, 32e-12)


def test_a_chain_that_never_starts_gives_the_horizon(monkeypatch, tmp_path, capsys):
    from test_model import flat
    still = flat(ring_f=(0.0, 0.0, 0.0), packet_energy=(0.0, 0.0, 0.0), packet_offset=(0.0, 0.0, 0.0))
    monkeypatch.setattr(bench, "parameters", lambda where, vin: still)
    assert still.starter_vin == bench.STARTER_INPUTS
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.1")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    bench.main()
    printed = capsys.readouterr().out
    assert "model_started = 0" in printed
    assert "t_startup_ms = 100" in printed
    assert "vpump_release_v" not in printed and "rail_current_error_pct" not in printed
    assert (tmp_path / "parameters.json").is_file()
