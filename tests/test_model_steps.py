import pytest

from bench_module import load


def bench():
    return load("model")


def test_offsets_move_every_write_after_calibration():
    module = bench()
    case0, plan0 = module.steps(29, 45056)
    case1, plan1 = module.steps(29, 45056, 3e-9)
    assert case0.writes[0] == case1.writes[0]
    assert all(abs(b[0] - a[0] - 3e-9) < 1e-15 for a, b in zip(case0.writes[1:], case1.writes[1:]))
    assert all(abs(b[0] - a[0] - 3e-9) < 1e-15 for a, b in zip(plan0["steps"], plan1["steps"]))


def test_a_stopped_deck_runs_again_with_the_next_offset(monkeypatch, capsys, tmp_path):
    module = bench()
    tried = []

    def simulate(folder, case, model):
        tried.append(case.writes[1][0])
        if len(tried) < 3:
            raise RuntimeError("ngspice failed in steps: ['doAnalyses: TRAN:  Timestep too small; time = 0.000489828']")
        return "waves", 1.0

    monkeypatch.setattr(module.runs, "simulate", simulate)
    result, plan = module.steps_run(tmp_path, 29, 45056, None)
    assert result == ("waves", 1.0) and len(tried) == 3
    assert plan == module.steps(29, 45056, module.STEPS_OFFSETS[2])[1]
    out = capsys.readouterr().out
    assert "steps_offset_ns = 5" in out and "steps_stops = 2" in out
    # the stopped runs' messages stay out of the bench's output
    assert "Timestep" not in out
    assert (tmp_path / "stops.txt").read_text().count("Timestep too small") == 2


def test_other_failures_and_the_last_offset_fail(monkeypatch, tmp_path):
    module = bench()

    def broken(folder, case, model):
        raise RuntimeError("ngspice failed in steps: ['Error: unknown model']")

    monkeypatch.setattr(module.runs, "simulate", broken)
    with pytest.raises(RuntimeError):
        module.steps_run(tmp_path, 29, 45056, None)

    def stuck(folder, case, model):
        raise RuntimeError("ngspice failed in steps: ['Timestep too small']")

    monkeypatch.setattr(module.runs, "simulate", stuck)
    with pytest.raises(RuntimeError):
        module.steps_run(tmp_path, 29, 45056, None)
