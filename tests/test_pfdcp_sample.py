from bench_module import load


def bench():
    return load("pfdcp")


def test_sample_run_has_a_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert bench().mismatch_sample()


def test_corner_run_has_an_empty_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not bench().mismatch_sample()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert not bench().mismatch_sample()
