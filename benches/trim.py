import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# benches/model.py would shadow the model package, so this script's own
# folder leaves the path until the package is imported.
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
sys.path.insert(0, str(ROOT))

from kakariki.corner import Corner  # noqa: E402
from kakariki.loop_response import bandwidth, peaking_db  # noqa: E402
from kakariki.ngspice import children_cpu  # noqa: E402
from kakariki import provenance  # noqa: E402
from kakariki.phase_model import code_at, edges, level_at  # noqa: E402
from model import runs  # noqa: E402
from model.characterise import characterise  # noqa: E402

FREF = runs.FREF
N, K = 29, 45056
# Calibration from reset ends about 0.43 ms after it, with the pump enabled;
# the run stops there, or here if the pump never comes on.
LIMIT = 0.6e-3


def calibration(n, k, vdd):
    return runs.Case("trim", LIMIT, ratio=n + k / 2**17, step=2e-9, open_maximum=runs.OPEN_STEP,
                     writes=[(0.5e-6, 1, (n << 17) | k)], until=f"v(cp_en) > {vdd / 2}")


def trimmed(waves, vdd):
    """Band, pump code and the time at which calibration handed the loop to the pump; None if it never did."""
    time = waves["time"]
    enabled = edges(time, waves["v(cp_en)"], vdd / 2)
    if enabled.size == 0 or level_at(time, waves["v(fault)"], time[-1], vdd / 2) != 0:
        return None
    at = float(enabled[0])
    if level_at(time, waves["v(force)"], time[-1], vdd / 2) != 0:
        return None
    band = code_at(time, [waves[f"v({name})"] for name in ("b4", "b3", "b2", "b1", "b0")], at, vdd / 2)
    icode = code_at(time, [waves[f"v({name})"] for name in ("c4", "c3", "c2", "c1", "c0")], at, vdd / 2)
    return band, icode, at


def main():
    provenance.record()
    corner = Corner()
    folder, vdd = corner.folder, corner.vdd
    start_cpu = children_cpu()
    began = time.monotonic()

    # BLOCKS THAT THE LOOP GAIN AFTER TRIM READS
    params = characterise(corner, complete=False)
    (folder / "characterise.json").write_text(json.dumps(params, indent=1) + "\n")
    model = runs.blocks(params)

    # CALIBRATION FROM RESET
    waves, cpu = runs.simulate(folder / "trim", calibration(N, K, vdd), model)
    print(f"calibration_cpu_minutes = {cpu / 60:.1f}")
    found = trimmed(waves, vdd)
    if found is None:
        sys.exit(f"calibration did not finish by {waves['time'][-1] * 1e6:.1f} us: no pump enable, "
                 "or a fault, or the preset still forced")
    band, icode, at = found
    ratio = N + K / 2**17
    vlock = runs.vtune_for(model, band, FREF * ratio)
    print(f"trim_us = {at * 1e6:.2f}")
    print(f"trim_band = {band}")
    print(f"trim_icode = {icode}")
    print(f"trim_vlock_v = {vlock:.4f}")

    # LOOP RESPONSE AT THE LOCK POINT
    frequency, response = runs.ac_response(params, band, icode, vlock, ratio, folder / "ac")
    print(f"kvco_mhz_per_v = {runs.kvco(model, band, vlock) / 1e6:.2f}")
    print(f"icp_ua = {runs.icp(model, icode) * 1e6:.2f}")
    print(f"bw_mhz = {bandwidth(frequency, response) / 1e6:.3f}")
    print(f"peaking_db = {peaking_db(frequency, response):.3f}")
    print(f"cpu_minutes = {(children_cpu() - start_cpu) / 60:.1f}")
    print(f"wall_minutes = {(time.monotonic() - began) / 60:.1f}")


if __name__ == "__main__":
    main()
