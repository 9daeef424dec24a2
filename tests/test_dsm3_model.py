import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import dsm3  # noqa: E402


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("dsm3") / "dump"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/dsm3.sv"), str(ROOT / "tb/dsm3_dump_tb.sv")],
                   check=True)
    return binary


@pytest.mark.parametrize("k", [45056, 0, 131071, 777])
def test_model_matches_rtl(testbench, k):
    done = subprocess.run(["vvp", "-n", str(testbench), f"+k={k}"], check=True, capture_output=True, text=True)
    rtl = np.array([int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("y ")])
    assert rtl.size == 4096
    assert np.array_equal(rtl, dsm3.run(k, 4096))


def test_ntf_has_three_zeros_at_dc():
    assert abs(dsm3.ntf(np.exp(2j * np.pi * 1e-3))) < 1e-6
    assert abs(dsm3.ntf(-1.0)) == pytest.approx(8 / 2.5)
