import numpy as np
import pytest

from model import runs

# The plan's nominal blocks: 1.2 nH, band 16 at 3.668 GHz and 0.6 V, 20 MHz a
# band, 87 MHz/V, 10 uA a pump code, the filter of the plan.
INDUCTANCE = 1.2e-9


def capacitance(frequency):
    return 1 / ((2 * np.pi * frequency) ** 2 * INDUCTANCE)


def nominal(**changes):
    unit = capacitance(3.668e9) - capacitance(3.688e9)
    params = {
        "vdd_v": 1.2, "tank_l_h": INDUCTANCE, "tank_c_fixed_f": capacitance(3.668e9) + 16 * unit,
        "tank_c_unit_f": unit, "tank_c_droop_f_per_band2": 0.0,
        "tank_c_vtune1_f_per_v": -2 * capacitance(3.668e9) / 3.668e9 * 87e6,
        "tank_c_vtune2_f_per_v2": 0.0, "tank_c_vtune3_f_per_v3": 0.0,
        "icp_vcp_v": [0.3, 0.6, 0.9],
        "icp_up_a": [[10.5e-6 * code] * 3 for code in range(32)],
        "icp_dn_a": [[9.5e-6 * code] * 3 for code in range(32)],
        "lpf_r1_ohm": 16.1e3, "lpf_c1_f": 86.4e-12, "lpf_c2_f": 0.85e-12, "lpf_r3_ohm": 17.2e3,
        "lpf_c3_f": 0.95e-12, "c_vtune_running_f": 0.7e-12,
        "vpreset_tap_v": [0.48, 0.6, 0.72, 0.84], "vpreset_r_ohm": [6e3] * 4,
    }
    params.update(changes)
    return params


# BLOCK PARAMETERS
def test_tank_gives_band_and_gain():
    model = runs.blocks(nominal())
    assert runs.frequency(model, 16, 0.6) == pytest.approx(3.668e9, rel=1e-9)
    assert runs.frequency(model, 17, 0.6) - runs.frequency(model, 16, 0.6) == pytest.approx(20e6, rel=0.02)
    assert runs.kvco(model, 16, 0.6) == pytest.approx(87e6, rel=0.02)


def test_vtune_for_a_target_rises_with_the_target():
    model = runs.blocks(nominal())
    low, high = runs.vtune_for(model, 16, 3.66e9), runs.vtune_for(model, 16, 3.68e9)
    assert low < 0.6 < high
    assert runs.frequency(model, 16, high) == pytest.approx(3.68e9, rel=1e-9)
    with pytest.raises(ValueError):
        runs.vtune_for(model, 16, 4.5e9)


def test_pump_weights_and_the_asymmetry_sign():
    model = runs.blocks(nominal())
    assert [model["pump"][f"w{bit}"] for bit in (4, 3, 2, 1, 0)] == pytest.approx([160e-6, 80e-6, 40e-6, 20e-6, 10e-6])
    assert model["pump"]["icp0"] == pytest.approx(0, abs=1e-9)
    assert model["pump"]["updown"] == pytest.approx(0.1)
    assert runs.icp(model, 21) == pytest.approx(210e-6)
    swapped = runs.blocks(nominal(icp_up_a=nominal()["icp_dn_a"], icp_dn_a=nominal()["icp_up_a"]))
    assert swapped["pump"]["updown"] == pytest.approx(-0.1)


def test_pump_weights_follow_a_trim_wired_with_two_bits_exchanged():
    def crossed(code):
        return ((code & 8) << 1) | ((code & 16) >> 1) | (code & 7)
    params = nominal(icp_up_a=[[10.5e-6 * crossed(code)] * 3 for code in range(32)],
                     icp_dn_a=[[9.5e-6 * crossed(code)] * 3 for code in range(32)])
    model = runs.blocks(params)
    assert model["pump"]["w4"] == pytest.approx(80e-6)
    assert model["pump"]["w3"] == pytest.approx(160e-6)
    assert runs.icp(model, 16) == pytest.approx(80e-6)


def test_pump_weights_need_every_code():
    params = nominal(icp_up_a=nominal()["icp_up_a"][:17], icp_dn_a=nominal()["icp_dn_a"][:17])
    with pytest.raises(ValueError):
        runs.blocks(params)


def test_varactor_is_the_running_figure():
    assert runs.blocks(nominal())["varactor"] == pytest.approx(0.7e-12)


@pytest.mark.parametrize("key", ["tank_l_h", "icp_up_a", "lpf_c1_f", "vpreset_tap_v", "c_vtune_running_f"])
def test_a_missing_block_figure_fails(key):
    params = nominal()
    del params[key]
    with pytest.raises(ValueError):
        runs.blocks(params)


def test_a_pump_that_does_not_rise_fails():
    flat = [[10e-6] * 3 for _ in range(32)]
    with pytest.raises(ValueError):
        runs.blocks(nominal(icp_up_a=flat, icp_dn_a=flat))


# DECK
def test_deck_carries_the_corner_and_the_writes():
    model = runs.blocks(nominal())
    case = runs.Case("probe", 10e-6, writes=[(1e-6, 1, (29 << 17) | 45056)], library=__file__)
    text = runs.deck(model, case)
    assert "vcentre centre 0 29.343750000" in text
    assert "r1=1.610000000e+04" in text
    assert 'd_source(input_file="probe_port.txt")' in text
    # 29 << 17 | 45056 sets w17 and w12, not w16, before the write's edge at 1 us, and clears them after
    rows = [row.split() for row in runs.port_table(case).splitlines()]
    bit = {name: 1 + index for index, name in enumerate(["rst_n", "write", "a3", "a2", "a1", "a0",
                                                         *(f"w{b}" for b in reversed(range(32)))])}
    during = [row for row in rows if float(row[0]) < 1e-6 and row[bit["write"]] == "1s"]
    assert during and all(row[bit["w17"]] == "1s" and row[bit["w12"]] == "1s"
                          and row[bit["w16"]] == "0s" for row in during)
    assert rows[-1][bit["w17"]] == "0s" and rows[-1][bit["rst_n"]] == "1s"
    assert text.count("pre_osdi") == len(runs.OSDI)


def test_a_write_that_moves_the_mean_ratio_moves_centre_smoothly():
    case = runs.Case("probe", 10e-6, centres=[(4e-6, 29.25)], library=__file__)
    text = runs.deck(runs.blocks(nominal()), case)
    assert "bcentre centre 0 v = 29.343750000 + -0.093750000 * 0.5 * (1 + tanh(" in text


def test_open_loop_step_and_the_bound_while_the_pump_runs():
    closed = runs.deck(runs.blocks(nominal()), runs.Case("probe", 10e-6, library=__file__))
    assert "tran 2.000e-09 1.000000000e-05 0 1.000e-09" in closed and "bound=" not in closed
    case = runs.Case("probe", 10e-6, maximum=0.7e-9, open_maximum=2e-9, library=__file__)
    text = runs.deck(runs.blocks(nominal()), case)
    assert "tran 2.000e-09 1.000000000e-05 0 2.000e-09" in text
    assert "bound=7.000000000e-10" in text.split(".model pump_model", 1)[1].splitlines()[0]


def test_detector_delay_lines_are_digital_and_idle_outputs_unbridged():
    text = runs.deck(runs.blocks(nominal()), runs.Case("probe", 10e-6, library=__file__))
    lines = text.splitlines()
    assert "ain [ref div mon up dn low low low low low] [d49 d48 d47 d44 d43 d4 d3 d2 d1 d0] tobits" in lines
    assert "aref_late d49 d46 late_line" in lines and "adiv_late d48 d45 late_line" in lines
    assert ".model late_line d_buffer(rise_delay=1.200000e-09 fall_delay=1.200000e-09)" in lines
    bridge = next(line for line in lines if line.startswith("aout "))
    assert "q38" in bridge and "q49" not in bridge and "bias_en" not in bridge and "fc0" not in bridge
    # P and S reach the oscillator's divider only while the pump runs (cp_en is q48)
    assert "ap3_on [q44 q48] p3_on ratio_gate" in lines and "as0_on [q39 q48] s0_on ratio_gate" in lines
    assert "p3_on" in bridge and "q44" not in bridge
    assert bridge.count(" lock") == 1 and bridge.endswith("] tovolts")


def test_deck_stops_on_a_whole_output_interval():
    # 5.635584e-4 s is 281779.2 intervals of 2 ns, so the run goes on to 281780
    case = runs.Case("probe", 5.635584e-4, step=2e-9, library=__file__)
    text = runs.deck(runs.blocks(nominal()), case)
    assert "tran 2.000e-09 5.635600000e-04 0 1.000e-09" in text
    assert runs.whole_steps(4e-6, 2e-9) == pytest.approx(4e-6, rel=1e-12)
    assert runs.whole_steps(4.0000001e-6, 2e-9) == pytest.approx(4.002e-6, rel=1e-12)


def test_deck_without_the_logic_library_fails(tmp_path):
    case = runs.Case("probe", 10e-6, library=tmp_path / "missing.so")
    with pytest.raises(FileNotFoundError):
        runs.deck(runs.blocks(nominal()), case)


def test_register_bits_follow_the_word():
    rows = runs.port_table(runs.Case("probe", 1e-6, writes=[(1e-6, 1, 0b101)], library=__file__)).splitlines()
    # bits 0 and 2 change 4 ns before the write's reference edge at 1 us (at half of a 50 ps step), bit 1 stays low
    row = next(row.split() for row in rows if row.startswith("9.960250000000e-07 "))
    assert row[-1] == "1s" and row[-2] == "0s" and row[-3] == "1s"
    assert all(line.split()[-2] == "0s" for line in rows)


# MEASUREMENTS ON RUNS
def test_edge_errors_sign():
    time = np.linspace(0, 1e-6, 2001)
    waves = {"time": time, "v(phr)": time * runs.FREF, "v(err)": np.full(time.size, 0.0125)}
    at, errors = runs.edge_errors(waves)
    assert at[1] - at[0] == pytest.approx(8e-9)
    assert np.allclose(errors, 100e-12)
    waves["v(err)"] = -waves["v(err)"]
    assert np.allclose(runs.edge_errors(waves)[1], -100e-12)


def test_cycle_counts_of_a_known_ratio_pattern():
    # the divider alternates 29 and 30 oscillator periods; P and S say so
    cycles = 400
    pattern = np.where(np.arange(cycles) % 2 == 0, 29, 30)
    turns_at_edges = np.concatenate([[0], np.cumsum(pattern)])
    phase = np.linspace(0, cycles, 40 * cycles + 1)
    turns = np.interp(phase, np.arange(cycles + 1), turns_at_edges)
    ratio = pattern[np.minimum(np.floor(phase).astype(int), cycles - 1)]
    waves = {"time": phase * 8e-9, "v(phd)": phase, "v(phv)": turns}
    for name, weight in zip(("p3", "p2", "p1", "p0", "s1", "s0"), (32, 16, 8, 4, 2, 1)):
        waves[f"v({name})"] = 1.2 * ((ratio // weight) % 2)
    counted, loaded = runs.cycle_counts(waves, 1.2, skip=4)
    assert np.allclose(counted, loaded)
    assert counted.mean() == pytest.approx(29.5, abs=0.01)


def test_edge_offset_pairs_edges_in_order():
    time = np.linspace(0, 2e-6, 20001)
    waves = {"time": time, "v(phr)": time * runs.FREF, "v(phd)": (time - 30e-12) * runs.FREF}
    assert runs.edge_offset(waves, 0.1e-6) == pytest.approx(30e-12, abs=0.1e-12)
    waves["v(phd)"] = (time + 30e-12) * runs.FREF
    assert runs.edge_offset(waves, 0.1e-6) == pytest.approx(-30e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        runs.edge_offset(waves, 2e-6)


# RUNNING NGSPICE
def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    case = runs.Case("probe", 1e-6, logic=False, library=__file__)
    model = runs.blocks(nominal())
    original = runs.deck
    try:
        runs.deck = lambda blocks, case: "garbled deck\nxmissing a b nothing\n.end\n"
        with pytest.raises(RuntimeError):
            runs.simulate(tmp_path, case, model)
    finally:
        runs.deck = original


def test_ngspice_log_and_exit_code(tmp_path):
    (tmp_path / "divider.sp").write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
                                         ".control\nop\necho half = $&v(b)\n.endc\n.end\n")
    code, cpu = runs.run_ngspice(tmp_path, "divider")
    assert code == 0 and cpu >= 0
    assert "half = 0.75" in (tmp_path / "divider.log").read_text()


# LOCAL BLOCKS OF THE SWEEP
def test_local_blocks_hold_frequency_gain_capacitance_and_current():
    model = runs.blocks(nominal())
    local = runs.local_blocks(model, 16, 0.45, 3.7e9, 130e6, 0.6e-12, 15, 128e-6)
    assert runs.frequency(local, 16, 0.45) == pytest.approx(3.7e9, rel=1e-9)
    assert runs.kvco(local, 16, 0.45) == pytest.approx(130e6, rel=1e-3)
    assert runs.icp(local, 15) == pytest.approx(128e-6, rel=1e-9)
    assert local["varactor"] == 0.6e-12
    assert runs.kvco(model, 16, 0.45) != pytest.approx(130e6, rel=0.05)


def test_pump_current_follows_vcp_and_refuses_far_points():
    params = nominal(icp_up_a=[[11e-6, 12e-6, 10e-6]] * 32, icp_dn_a=[[9e-6, 10e-6, 8e-6]] * 32)
    assert runs.pump_current(params, 4, 0.6) == pytest.approx(11e-6)
    assert runs.pump_current(params, 4, 0.45) == pytest.approx(10.5e-6)
    assert runs.pump_current(params, 4, 0.75) == pytest.approx(10e-6)
    assert runs.pump_current(params, 4, 0.25) == pytest.approx(10e-6 - 1e-6 / 6)
    with pytest.raises(ValueError):
        runs.pump_current(params, 4, 0.15)
    with pytest.raises(ValueError):
        runs.pump_current(nominal(icp_vcp_v=[0.9, 0.6, 0.3]), 4, 0.6)
