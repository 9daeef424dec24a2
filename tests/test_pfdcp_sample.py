import importlib.util
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pfdcp.py"


def bench():
    spec = importlib.util.spec_from_file_location("pfdcp_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sample_run_has_a_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert bench().mismatch_sample()


def test_corner_run_has_an_empty_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not bench().mismatch_sample()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert not bench().mismatch_sample()
