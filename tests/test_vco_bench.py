import numpy as np
import pytest

from bench_module import load

vco = load("vco")


# CASE SETTINGS

def test_band_code_and_vtune_of_a_case():
    lines = vco.setting(21, 0.3, 0.0, 0.0, 1.2, 27.0)
    assert lines[:5] == ["alter vband0 dc = 1.2", "alter vband1 dc = 0", "alter vband2 dc = 1.2",
                         "alter vband3 dc = 0", "alter vband4 dc = 1.2"]
    points = [float(word) for word in lines[5].split("= [")[1].rstrip("] ").split()]
    assert points == pytest.approx([0, 0.3, vco.SETTLE, 0.3, vco.STOP, 0.3])
    assert lines[6] == "alter ipush dc = 0"
    assert lines[7] == "option temp = 27"


def test_capacitance_run_keeps_its_own_ramp():
    lines = vco.setting(17, 0.5, 0.2, 0.0, 1.2, 27.0)
    points = [float(word) for word in lines[5].split("= [")[1].rstrip("] ").split()]
    assert points == pytest.approx([0, 0.5, vco.RAMP_SETTLE, 0.5, vco.RAMP_STOP, 0.7])
    assert vco.timing(0.2) == (vco.RAMP_SETTLE, vco.RAMP_CYCLES, vco.RAMP_STOP)


def test_every_run_holds_its_cycles_down_to_3_ghz():
    # worst phase: a crossing just missed at the window's start
    assert vco.STOP - vco.SETTLE >= (vco.CYCLES + 1) / 3.0e9 - 1e-15


# NODE SETS

def test_node_sets_name_circuit_nodes_only():
    voltages = {"v(outp)": np.array([0.72]), "v(xdut.gp)": np.array([1.2]),
                "v(n.xdut.xm1.nsg13_lv_nmos#gp)": np.array([0.4]), "i(vdd)": np.array([-3e-3]),
                "v(xmonitor.xdiv32.qa)": np.array([0.612])}
    lines = vco.node_sets(voltages, ("outp", "outn")).splitlines()
    assert lines == [".nodeset v(xdut.gp)=1.2", ".nodeset v(xmonitor.xdiv32.qa)=0.612"]


@pytest.mark.parametrize("voltages", [{}, {"i(vdd)": np.array([1e-3])}, {"v(a)": np.array([np.nan])},
                                      {"v(a)": np.array([0.1, 0.2])}])
def test_node_sets_refuse_a_garbled_operating_point(voltages):
    with pytest.raises(ValueError):
        vco.node_sets(voltages, ())
