import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402


def test_cases_read_verdict_name_and_checks():
    text = "\n".join(["PASS cold_tt_n29_0.10 checks=1 (band 12 icode 16)",
                      "divider period of 36 cycles at 100 ns (p 9 s 0)",
                      "FAIL dropout_ref_search checks=8: no lock after 1200 us (no lock)",
                      "failures = 1"])
    assert logic.cases(text) == [("cold_tt_n29_0.10", True, 1), ("dropout_ref_search", False, 8)]


@pytest.mark.parametrize("line", ["PASS cold_tt_n29_0.10 (band 12 icode 16)",
                                  "FAIL dropout_ref_search: no lock",
                                  "PASS same_ratio checks=x (lock)",
                                  "FAIL write_during_hold checks=0: no check made (no lock)",
                                  "PASSED refuse_n27 checks=1 (ratio kept)"])
def test_garbled_or_empty_case_lines_fail(line):
    with pytest.raises(ValueError):
        logic.cases(line)


def test_misses_read_only_the_logic_case_rows(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("# ROWS\nkakariki:spec:vcobuf_swing   0.393 V at ff\n"
                       "logic-case-bound_ff_low   settles at 0.242 VDD\nloop-full   not locked\n")
    monkeypatch.setattr(logic, "PENDING", pending)
    assert logic.misses() == {"bound_ff_low": "settles at 0.242 VDD"}


def test_a_miss_without_a_reason_fails(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("logic-case-bound_ff_low\n")
    monkeypatch.setattr(logic, "PENDING", pending)
    with pytest.raises(SystemExit):
        logic.misses()
