import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kakariki import raw  # noqa: E402
from kakariki.corner import Corner, bits, tie, tran  # noqa: E402
from kakariki.lpf import fit_lpf  # noqa: E402
from kakariki.response import (charge_asymmetry, echoed, pulse_charges, settling_time, thevenin,  # noqa: E402
                               worst_signed)
from kakariki.tank import CENTRE, band_frequency, band_gain, band_polynomials, fit_tank  # noqa: E402
from kakariki.waves import read_wrdata  # noqa: E402
from kakariki.oscillator import frequency as oscillator_frequency  # noqa: E402
from kakariki.oscillator import oscillator, oscillator_deck  # noqa: E402
from kakariki.oscillator import varactor as running_capacitance  # noqa: E402

BANDS = 32
LOW, HIGH = 0.2, 1.0                    # V, span of every band's polynomial
# The varactor's cubic is common to every band, so one band is read across
# the whole span and the two end bands at its ends and middle.
FIT_POINTS = ((16, 0.2), (16, 0.4), (16, 0.6), (16, 0.8), (16, 1.0),
              (0, 0.2), (0, 0.6), (0, 1.0), (31, 0.2), (31, 0.6), (31, 1.0))
CHECK_BAND = 13                         # bits 0, 2 and 3 together, unlike any fitted band
CHECK_VTUNE = (0.6,)                    # its error is an offset of the bank, alike at every vtune
VCP = (0.3, 0.6, 0.9)
CODES = 32
CHARGE_CODE = 16
PULSE_PERIOD = 8e-9                     # up and dn pulses alternate 4 ns apart
PULSES = 6                              # the first pair is left out as start-up
TARGET = 125e6 * (29 + 45056 / 2**17)   # Hz, the loop's test ratio at fraction 0.34375
TAP_SHARES = (0.4, 0.5, 0.6, 0.7)
TAP_SWITCH = 100e-9
PRESET_STOP = 40e-6
PRESET_TOLERANCE = 5e-3                 # V at vtune, about 0.5 MHz of the oscillator


def code_sources(prefix, nodes, value, vdd):
    return [f"v{prefix}{node} {node} 0 {vdd if bit else 0}" for node, bit in zip(nodes, bits(value, len(nodes)))]


def alter_code(prefix, nodes, value, vdd):
    return [f"alter v{prefix}{node} dc = {vdd if bit else 0}" for node, bit in zip(nodes, bits(value, len(nodes)))]


# TANK AND BAND TABLE
def coil_inductance(corner):
    """Inductance of the coil model at 100 MHz, where its oxide and loss do not count."""
    lines = corner.preamble("coil inductance") + ["xcoil p 0 0 coil", "iac 0 p dc 0 ac 1"]
    control = ["ac lin 1 100meg 100meg", "let reactance = imag(v(p))", "echo coil_reactance = $&reactance"]
    _, log = corner.simulate("coil", lines, ["v(p)"], control, run="coil", waves=False)
    inductance = echoed(log, "coil_reactance", 1)[0] / (2 * np.pi * 100e6)
    if not 0.1e-9 < inductance < 10e-9:
        raise RuntimeError(f"the coil reads {inductance:.3e} H")
    return inductance


def measure(corner, band, vtune, refined):
    """The loop bench's oscillator reading, rerun with a finer step where ngspice loses its step."""
    try:
        return oscillator(corner, band, vtune, dividers=False)
    except RuntimeError as error:
        if "Timestep too small" not in str(error):
            raise
    # At ff, vtune 0.2 V, some 5 ps runs stop on a node of the varactor's
    # coupling capacitor; the same deck goes through at 4 ps or at 3 ps.
    # The trapezoidal rule's phase error reads 3.6 GHz about 2.5 MHz lower at
    # 5 ps than at 3 ps, so a refined point is listed in band_refined.
    lines = oscillator_deck(corner, "oscillator with its buffers, finer step", band, f"vtune vtune 0 {vtune}",
                           dividers=False)
    for step, suffix in (("4p", "fine"), ("3p", "finer")):
        try:
            waves, _ = corner.simulate(f"vco_b{band}_v{vtune:.2f}_{suffix}", lines, ["v(lp)", "v(ln)"],
                                       tran(20e-9, step))
        except RuntimeError as error:
            if step == "3p" or "Timestep too small" not in str(error):
                raise
            continue
        refined.append([band, vtune])
        return oscillator_frequency(waves, 10e-9)


def band_readings(corner, band, vtunes, refined):
    """measure() at each vtune of one band, the runs in one ngspice process with vtune altered between them.

    Should any run lose its step, every point of the band is read again by measure().
    """
    lines = oscillator_deck(corner, "oscillator with its buffers", band, f"vtune vtune 0 {vtunes[0]}",
                            dividers=False)
    names = [f"vco_b{band}_v{vtune:.2f}" for vtune in vtunes]
    control = []
    for vtune, name in zip(vtunes, names):
        control += [f"alter vtune dc = {vtune}", *tran(20e-9, "5p"), f"write {name}.raw v(lp) v(ln)"]
    try:
        corner.simulate(f"vco_b{band}", lines, ["v(lp)", "v(ln)"], control, waves=False)
    except RuntimeError as error:
        if "Timestep too small" not in str(error):
            raise
        return [measure(corner, band, vtune, refined) for vtune in vtunes]
    return [oscillator_frequency(raw.read(corner.folder / f"{name}.raw"), 10e-9) for name in names]


def tank_fields(tank, inductance):
    """The model's tank parameters from a fitted tank."""
    return {
        "tank_l_h": inductance,
        "tank_c_fixed_f": tank.fixed,
        "tank_c_unit_f": tank.unit,
        "tank_c_droop_f_per_band2": tank.droop,
        "tank_c_vtune1_f_per_v": float(tank.varactor[0]),
        "tank_c_vtune2_f_per_v2": float(tank.varactor[1]),
        "tank_c_vtune3_f_per_v3": float(tank.varactor[2]),
        "band_fit_residual_hz": tank.residual,
    }


def band_table(corner):
    refined = []
    measured = []
    for band in dict.fromkeys(band for band, _ in FIT_POINTS):
        vtunes = [vtune for point, vtune in FIT_POINTS if point == band]
        measured += zip([band] * len(vtunes), vtunes, band_readings(corner, band, vtunes, refined))
    inductance = coil_inductance(corner)
    tank = fit_tank(*zip(*measured), inductance)
    rows, table_error = band_polynomials(tank, range(BANDS), LOW, HIGH)

    checked = list(zip([CHECK_BAND] * len(CHECK_VTUNE), CHECK_VTUNE,
                       band_readings(corner, CHECK_BAND, CHECK_VTUNE, refined)))
    check_error = worst_signed([band_frequency(rows[CHECK_BAND], vtune) - hertz for _, vtune, hertz in checked])
    return {
        "band_centre_v": CENTRE,
        "band_low_v": LOW,
        "band_high_v": HIGH,
        "band_f0_hz": rows[:, 0].tolist(),
        "band_kv_hz_per_v": rows[:, 1].tolist(),
        "band_kv2_hz_per_v2": rows[:, 2].tolist(),
        "band_kv3_hz_per_v3": rows[:, 3].tolist(),
        **tank_fields(tank, inductance),
        "band_table_error_hz": table_error,
        "band_check": CHECK_BAND,
        "band_check_error_hz": check_error,
        "band_measured": [{"band": band, "vtune_v": vtune, "f_hz": hertz} for band, vtune, hertz in measured + checked],
        "band_refined": refined,
    }


def frequency(params, band, vtune):
    """Oscillator frequency of a band at vtune, from the band table."""
    return float(band_frequency(_row(params, band), vtune))


def kvco(params, band, vtune):
    """Oscillator gain of a band at vtune, Hz/V, from the band table."""
    return float(band_gain(_row(params, band), vtune))


def _row(params, band):
    if not 0 <= band < len(params["band_f0_hz"]):
        raise ValueError(f"no band {band} in the table")
    return [params[key][band] for key in ("band_f0_hz", "band_kv_hz_per_v", "band_kv2_hz_per_v2", "band_kv3_hz_per_v3")]


# CHARGE PUMP
CODE_PINS = ("icode4", "icode3", "icode2", "icode1", "icode0")
BIAS = "xbias vdd ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd 0 bias"


def pump_currents(corner):
    """Held up and down currents of every code at each vcp, the pump fed by the bias cell."""
    vdd = corner.vdd
    lines = corner.preamble("pump currents") + [
        BIAS,
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        *code_sources("c", CODE_PINS, 0, vdd),
        "vfc vcp 0 0.6",
        f"xcp up upb dn dnb {' '.join(CODE_PINS)} vdd ib_cp vcp vdd 0 cp",
    ]
    sweep = f"dc vfc {VCP[0]} {VCP[-1]} {VCP[1] - VCP[0]:.3f}"
    up_on = [f"alter vup dc = {vdd}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd}"]
    dn_on = ["alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0"]
    control = []
    for code in range(CODES):
        control += alter_code("c", CODE_PINS, code, vdd)
        control += [*up_on, sweep, f"echo icp_up_{code} = $&i(vfc)", f"echo icp_vcp_{code} = $&v(vcp)"]
        control += [*dn_on, sweep, "let sunk = -i(vfc)", f"echo icp_dn_{code} = $&sunk"]
    _, log = corner.simulate("pump_currents", lines, ["i(vfc)", "v(vcp)"], control, run="pump", waves=False)

    up, down = [], []
    for code in range(CODES):
        swept = echoed(log, f"icp_vcp_{code}", len(VCP))
        if not np.allclose(swept, VCP, atol=1e-6):
            raise RuntimeError(f"the pump sweep ran at {swept} V, not {VCP}")
        up.append(echoed(log, f"icp_up_{code}", len(VCP)))
        down.append(echoed(log, f"icp_dn_{code}", len(VCP)))
    up, down = np.array(up), np.array(down)
    if np.any(up[1:] <= 0) or np.any(down[1:] <= 0):
        raise RuntimeError("a pump code from 1 up sources or sinks no current")
    mismatch = 200 * (up - down) / (up + down)
    return {
        "icp_vcp_v": list(VCP),
        "icp_up_a": up.tolist(),
        "icp_dn_a": down.tolist(),
        "icp_mismatch_pct": mismatch.tolist(),
    }


def pump_charges(corner):
    """Charge of single 1 ns up and dn pulses from kit inverters, vcp held by a source."""
    vdd = corner.vdd
    edges = "100p 100p 0.9n"
    first_up, first_dn = 20e-9, 20e-9 + PULSE_PERIOD / 2
    lines = corner.preamble("pump charge") + [
        BIAS,
        f"vpa pa 0 pulse(0 {vdd} {first_up:.3e} {edges} {PULSE_PERIOD:.3e} {PULSES})",
        f"vpb pb 0 pulse({vdd} 0 {first_up:.3e} {edges} {PULSE_PERIOD:.3e} {PULSES})",
        f"vpc pc 0 pulse(0 {vdd} {first_dn:.3e} {edges} {PULSE_PERIOD:.3e} {PULSES})",
        f"vpd pd 0 pulse({vdd} 0 {first_dn:.3e} {edges} {PULSE_PERIOD:.3e} {PULSES})",
        "rpa pa pa_r 50", "rpb pb pb_r 50", "rpc pc pc_r 50", "rpd pd pd_r 50",
        # kit inverters stand in for the detector's output drivers
        "xiu up pb_r vdd 0 sg13g2_inv_2", "xiub upb pa_r vdd 0 sg13g2_inv_2",
        "xid dn pd_r vdd 0 sg13g2_inv_2", "xidb dnb pc_r vdd 0 sg13g2_inv_2",
        "vfc vcp 0 0.6",
        f"xcp up upb dn dnb {tie(bits(CHARGE_CODE, 5))} vdd ib_cp vcp vdd 0 cp",
    ]
    stop = first_up + PULSES * PULSE_PERIOD
    control = ["set wr_singlescale"]
    for index, vcp in enumerate(VCP):
        control += [f"alter vfc dc = {vcp}", f"tran 10p {stop:.4e} 0 10p", f"wrdata pump_charge_{index}.txt i(vfc)"]
    corner.simulate("pump_charge", lines, ["i(vfc)"], control, run="pump", waves=False)

    # windows of 4 ns tile the period, each from 1 ns before its pulse
    ups = first_up - 1e-9 + PULSE_PERIOD * np.arange(1, PULSES)
    dns = ups + PULSE_PERIOD / 2
    sourced, sunk, asymmetry = [], [], []
    for index in range(len(VCP)):
        data = read_wrdata(corner.folder / f"pump_charge_{index}.txt", ["time", "i(vfc)"])
        up = pulse_charges(data["time"], data["i(vfc)"], ups, PULSE_PERIOD / 2).mean()
        down = -pulse_charges(data["time"], data["i(vfc)"], dns, PULSE_PERIOD / 2).mean()
        sourced.append(float(up))
        sunk.append(float(down))
        asymmetry.append(charge_asymmetry(up, down))
    return {
        "cp_charge_code": CHARGE_CODE,
        "cp_pulse_s": 1e-9,
        "cp_q_up_c": sourced,
        "cp_q_dn_c": sunk,
        "cp_charge_asymmetry_pct": asymmetry,
    }


# LOOP FILTER
def loop_filter(corner):
    """R1, C1, C2, R3 and C3 fitted to a two-port .ac of the lpf cell, both ports at 0.6 V."""
    lines = corner.preamble("loop filter") + ["xlpf vcp vtune 0 lpf", "va vcp 0 dc 0.6 ac 1", "vb vtune 0 dc 0.6 ac 0"]
    control = [
        "ac dec 10 1k 1g",
        "let hertz = real(frequency)", "echo lpf_hz = $&hertz",
        "let y11re = real(-i(va))", "let y11im = imag(-i(va))",
        "let y21re = real(-i(vb))", "let y21im = imag(-i(vb))",
        "echo lpf_y11re = $&y11re", "echo lpf_y11im = $&y11im",
        "echo lpf_y21re = $&y21re", "echo lpf_y21im = $&y21im",
        "alter @va[acmag] = 0", "alter @vb[acmag] = 1",
        "ac dec 10 1k 1g",
        "let y22re = real(-i(vb))", "let y22im = imag(-i(vb))",
        "echo lpf_y22re = $&y22re", "echo lpf_y22im = $&y22im",
    ]
    _, log = corner.simulate("lpf", lines, ["i(va)", "i(vb)"], control, run="lpf", waves=False)
    hertz = np.array(echoed(log, "lpf_hz"))
    admittance = {}
    for name in ("y11", "y21", "y22"):
        real = echoed(log, f"lpf_{name}re", hertz.size)
        imaginary = echoed(log, f"lpf_{name}im", hertz.size)
        admittance[name] = np.array(real) + 1j * np.array(imaginary)
    fitted = fit_lpf(hertz, admittance["y11"], admittance["y21"], admittance["y22"])
    return {
        "lpf_r1_ohm": fitted.r1,
        "lpf_c1_f": fitted.c1,
        "lpf_c2_f": fitted.c2,
        "lpf_r3_ohm": fitted.r3,
        "lpf_c3_f": fitted.c3,
        "lpf_fit_error_pct": 100 * fitted.error,
    }


# VARACTOR ON VTUNE
def lock_point(params, target):
    """Band and vtune at which the band table reaches target, the band whose vtune lies nearest mid-window."""
    found = []
    for band in range(BANDS):
        low, high = LOW, HIGH
        if not frequency(params, band, low) <= target <= frequency(params, band, high):
            continue
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if frequency(params, band, middle) < target else (low, middle)
        found.append((abs(low - CENTRE), band, low))
    if not found:
        raise ValueError(f"no band reaches {target / 1e9:.4f} GHz")
    _, band, vtune = min(found)
    return band, vtune


def vtune_capacitance(corner, band, vtune):
    """Capacitance into the oscillator's vtune pin with the core running at the lock band and vtune.

    It is the loop bench's charge over swing of a slow ramp. A small-signal
    figure with the core held at its operating point reads low (design review,
    finding B10), so the model, its budget and the preset take this one value.
    """
    return {"c_vtune_band": band, "c_vtune_at_v": vtune,
            "c_vtune_running_f": running_capacitance(corner, band, vtune, dividers=False)}


# CALIBRATION PRESET
PRESET_PINS = ("sel1", "sel0")


def preset_output(corner):
    """Open-circuit voltage and output resistance at each tap, vcp forced from 0.2 to 1.0 V."""
    vdd = corner.vdd
    lines = corner.preamble("preset output") + [
        f"vforce force 0 {vdd}", *code_sources("s", PRESET_PINS, 0, vdd), "vfc vcp 0 0.6",
        "xvpreset force sel1 sel0 vcp vdd 0 vpreset",
    ]
    control = []
    for tap in range(len(TAP_SHARES)):
        control += alter_code("s", PRESET_PINS, tap, vdd)
        control += ["dc vfc 0.2 1.0 0.005", f"echo preset_v_{tap} = $&v(vcp)", f"echo preset_i_{tap} = $&i(vfc)"]
    _, log = corner.simulate("preset_output", lines, ["i(vfc)", "v(vcp)"], control, run="preset", waves=False)
    taps, resistances = [], []
    for tap in range(len(TAP_SHARES)):
        voltage = echoed(log, f"preset_v_{tap}")
        # the ladder drives current into vfc's positive terminal
        open_voltage, resistance = thevenin(voltage, echoed(log, f"preset_i_{tap}", len(voltage)))
        taps.append(open_voltage)
        resistances.append(resistance)
    return taps, resistances


def preset_settling(corner, taps, capacitance):
    """Settling at vtune through the lpf cell after each change of tap, force held high."""
    vdd = corner.vdd
    lines = corner.preamble("preset settling") + [
        ".param from1=0 from0=0 to1=0 to0=0",
        f"vforce force 0 {vdd}",
        *(f"v{pin} {pin}_src 0 pwl(0 {{from{bit}*vdd}} {TAP_SWITCH:.3e} {{from{bit}*vdd}} "
          f"{TAP_SWITCH + 200e-12:.4e} {{to{bit}*vdd}})" for pin, bit in zip(PRESET_PINS, (1, 0))),
        *(f"xdrive_{pin} {pin} {pin}_src vdd 0 sg13g2_buf_1" for pin in PRESET_PINS),
        "xvpreset force sel1 sel0 vcp vdd 0 vpreset",
        "xlpf vcp vtune 0 lpf",
        # the running oscillator's capacitance on vtune at this corner
        f"cvar vtune 0 {capacitance:.4e}",
    ]
    pairs = [(start, end) for start in range(len(taps)) for end in range(len(taps)) if start != end]
    control = ["set wr_singlescale"]
    for start, end in pairs:
        control += [f"alterparam from1={start >> 1}", f"alterparam from0={start & 1}",
                    f"alterparam to1={end >> 1}", f"alterparam to0={end & 1}", "reset",
                    f"tran 2n {PRESET_STOP:.3e} 0 20n", f"wrdata preset_{start}{end}.txt v(vtune)"]
    corner.simulate("preset_settling", lines, ["v(vtune)"], control, run="preset", waves=False)
    table = np.zeros((len(taps), len(taps)))
    for start, end in pairs:
        data = read_wrdata(corner.folder / f"preset_{start}{end}.txt", ["time", "v(vtune)"])
        table[start, end] = settling_time(data["time"], data["v(vtune)"], TAP_SWITCH, PRESET_TOLERANCE, taps[end])
    return table


def preset(corner, capacitance, settling=True):
    taps, resistances = preset_output(corner)
    expected = np.array(TAP_SHARES) * corner.vdd
    if np.any(np.abs(np.array(taps) - expected) > 0.05 * corner.vdd):
        raise RuntimeError(f"the preset taps read {taps} V against {expected.tolist()} V")
    found = {"vpreset_tap_v": taps, "vpreset_r_ohm": resistances}
    if settling:
        table = preset_settling(corner, taps, capacitance)
        found.update(vpreset_settle_s=float(table.max()), vpreset_settle_table_s=table.tolist(),
                     vpreset_tolerance_v=PRESET_TOLERANCE)
    return found


# WHOLE CORNER
def characterise(corner, target=TARGET, varactor=None, complete=True):
    """Every block parameter of the model, simulated at the corner through its leaf cells.

    corner is a kakariki.corner.Corner: its folder, vdd, preamble and simulate
    are used, and its cpu dict gains the CPU time of each part. varactor is
    the running capacitance on vtune where a bench has measured it already.
    complete=False leaves out the pump's pulse charges and the preset's
    settling table, which no block of the model reads.
    """
    params = {"vdd_v": corner.vdd}
    params.update(band_table(corner))
    params.update(pump_currents(corner))
    if complete:
        params.update(pump_charges(corner))
    params.update(loop_filter(corner))
    if varactor is None:
        params.update(vtune_capacitance(corner, *lock_point(params, target)))
    else:
        params.update(c_vtune_band=None, c_vtune_at_v=None, c_vtune_running_f=varactor)
    params.update(preset(corner, params["c_vtune_running_f"], settling=complete))
    return params


def main():
    corner = Corner()
    params = characterise(corner)
    (corner.folder / "characterise.json").write_text(json.dumps(params, indent=1) + "\n")

    middle = VCP.index(0.6)
    step = np.diff(params["band_f0_hz"])
    print(f"f_band0_low_ghz = {frequency(params, 0, 0.3) / 1e9:.4f}")
    print(f"f_band31_high_ghz = {frequency(params, 31, 0.9) / 1e9:.4f}")
    print(f"band_step_min_mhz = {step.min() / 1e6:.2f}")
    print(f"band_step_max_mhz = {step.max() / 1e6:.2f}")
    print(f"kvco_band16_mhz_per_v = {kvco(params, 16, CENTRE) / 1e6:.1f}")
    print(f"kvco_band16_low_mhz_per_v = {kvco(params, 16, 0.3) / 1e6:.1f}")
    print(f"kvco_band16_high_mhz_per_v = {kvco(params, 16, 0.9) / 1e6:.1f}")
    print(f"band_fit_residual_mhz = {params['band_fit_residual_hz'] / 1e6:.3f}")
    print(f"band_table_error_mhz = {params['band_table_error_hz'] / 1e6:.3f}")
    print(f"band_check_error_mhz = {params['band_check_error_hz'] / 1e6:.3f}")
    print(f"band_refined_points = {len(params['band_refined'])}")
    print(f"tank_c_unit_ff = {params['tank_c_unit_f'] * 1e15:.2f}")
    print(f"icp_code16_up_ua = {params['icp_up_a'][16][middle] * 1e6:.2f}")
    print(f"icp_code16_dn_ua = {params['icp_dn_a'][16][middle] * 1e6:.2f}")
    print(f"icp_code1_up_ua = {params['icp_up_a'][1][middle] * 1e6:.3f}")
    print(f"icp_code31_up_ua = {params['icp_up_a'][31][middle] * 1e6:.2f}")
    print(f"icp_mismatch_worst_pct = {worst_signed(np.array(params['icp_mismatch_pct'])[1:]):.2f}")
    print(f"cp_charge_asymmetry_worst_pct = {worst_signed(params['cp_charge_asymmetry_pct']):.2f}")
    print(f"lpf_r1_kohm = {params['lpf_r1_ohm'] / 1e3:.2f}")
    print(f"lpf_c1_pf = {params['lpf_c1_f'] * 1e12:.2f}")
    print(f"lpf_c2_pf = {params['lpf_c2_f'] * 1e12:.3f}")
    print(f"lpf_r3_kohm = {params['lpf_r3_ohm'] / 1e3:.2f}")
    print(f"lpf_c3_pf = {params['lpf_c3_f'] * 1e12:.3f}")
    print(f"lpf_fit_error_pct = {params['lpf_fit_error_pct']:.3f}")
    print(f"c_vtune_band = {params['c_vtune_band']}")
    print(f"c_vtune_at_v = {params['c_vtune_at_v']:.4f}")
    print(f"c_vtune_running_ff = {params['c_vtune_running_f'] * 1e15:.1f}")
    print(f"vpreset_r_max_kohm = {max(params['vpreset_r_ohm']) / 1e3:.2f}")
    print(f"vpreset_settle_us = {params['vpreset_settle_s'] * 1e6:.2f}")
    for part in sorted(corner.cpu):
        print(f"cpu_{part}_s = {corner.cpu[part]:.1f}")
    print(f"cpu_total_s = {sum(corner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
