"""A process corner as signoff hands it to a bench, and the ngspice runs made at it."""
import os
import re
import threading
import time as clock
from pathlib import Path

from kakariki import raw
from kakariki.ngspice import run as run_ngspice

ROOT = Path(__file__).resolve().parents[1]
PARTS = ["spice/divider.spice", "spice/monitor_div.spice", "spice/synth.spice", "model/logic.spice",
         "model/standins.spice"]

# With the pump off, vcp and vtune have no DC path: 10 Gohm shunts on every
# node (0.9 s on the filter, 60 pA at vtune) let the operating point solve.
# In the whole transistor deck the DC-coupled converter also drives the
# counters' clock to a rail, so one stage of each flop floats, and which
# shunt lets its operating point solve at ff depends on the .ic values:
# 100 Mohm (9 ms on the filter, 6 nA at vtune, 0.3 ps of detector error
# against the pump) is tried first and 1 Gohm after it. The oscillator decks
# keep 10 Gohm, because at ff one of them loses its step with 100 Mohm.
SHUNTS = (1e10,)
WHOLE_DECK_SHUNTS = (1e8, 1e9)
OPERATING_POINT_FAILED = ("Transient op failed", "operating point could not be simulated")


def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def tie(values):
    return " ".join("vdd" if value else "0" for value in values)


def tran(stop, maximum):
    return [f"tran {maximum} {stop:.6e} 0 {maximum}"]


def logged(text, name):
    """A value that the deck echoed as 'name = value'."""
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"the deck did not report {name} once")
    return float(found[0])


class Corner:
    def __init__(self):
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.cpu, self.wall = {}, {}
        self.lock = threading.Lock()

    def preamble(self, title):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / part}" for part in PARTS]
        lines += [f'.model dsm3_model d_cosim(simulation="{ROOT}/build/cosim/dsm3_cosim.so")', "vdd vdd 0 {vdd}"]
        return lines

    def simulate(self, name, lines, vectors, control, run="oscillator", waves=True, shunts=SHUNTS, klu=False):
        """Run a deck; control holds the analysis commands. Returns the vectors (if waves) and the log.

        shunts are the resistances from every node to ground (ohm) to try in
        turn where the operating point fails: SHUNTS, or WHOLE_DECK_SHUNTS.
        klu picks ngspice's KLU solver in place of Sparse 1.3.
        """
        for shunt in shunts:
            try:
                result = self.run_deck(name, lines, vectors, control, run, waves, shunt, klu)
            except RuntimeError as error:
                if shunt == shunts[-1] or not any(text in str(error) for text in OPERATING_POINT_FAILED):
                    raise
                (self.folder / f"{name}.log").rename(self.folder / f"{name}_shunt_{shunt:.0e}.log")
                continue
            if len(shunts) > 1:
                print(f"{name}_shunt_ohm = {shunt:.0e}")
            return result

    def run_deck(self, name, lines, vectors, control, run, waves, shunt, klu=False):
        # ngspice cuts trtol to 1 wherever XSPICE devices are present, which
        # doubles the time points. The bridges here only clock the modulator
        # and latch its ratio, so the usual trtol serves.
        lines = lines + [f".option {'klu ' if klu else ''}method=trap xtrtol=7 rshunt={shunt:.0e}",
                         f".save {' '.join(vectors)}", ".control",
                         "set num_threads=1", *control, *([f"write {name}.raw {' '.join(vectors)}"] if waves else []),
                         ".endc", ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        started = clock.monotonic()
        # Decks run side by side in threads, so each child's own usage is read.
        # stdout and stderr go to files of their own, because ngspice's notes
        # on stderr would land inside the echoed lines.
        output, errors = self.folder / f"{name}.log", self.folder / f"{name}.err"
        with open(output, "w") as out, open(errors, "w") as err:
            code, cpu = run_ngspice(self.folder, f"{name}.sp", out, err)
        with self.lock:
            self.cpu[run] = self.cpu.get(run, 0.0) + cpu
            self.wall[run] = self.wall.get(run, 0.0) + clock.monotonic() - started
        text = output.read_text(errors="replace") + errors.read_text(errors="replace")
        output.write_text(text)
        errors.unlink()
        failed = [line for line in text.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
        if code or failed or (waves and not (self.folder / f"{name}.raw").exists()):
            raise RuntimeError(f"ngspice failed in {name}: {failed[:2]}, see {self.folder / name}.log")
        return (raw.read(self.folder / f"{name}.raw") if waves else None), text
