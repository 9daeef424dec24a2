import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kakariki import ngspice  # noqa: E402

DIVIDER = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho half = $&v(b)\n.endc\n.end\n"


def test_output_and_own_cpu(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    with open(tmp_path / "out.log", "w") as out, open(tmp_path / "err.log", "w") as err:
        code, cpu = ngspice.run(tmp_path, "divider.sp", out, err)
    assert code == 0 and cpu >= 0
    assert "half = 0.75" in (tmp_path / "out.log").read_text()


def test_missing_deck_is_a_nonzero_exit(tmp_path):
    with open(tmp_path / "out.log", "w") as out:
        code, _ = ngspice.run(tmp_path, "nothing.sp", out, subprocess.STDOUT)
    assert code != 0


def test_children_cpu_grows():
    before = ngspice.children_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(2000000))"], check=True)
    assert ngspice.children_cpu() > before
