#!/usr/bin/env python3
# ============================================================================
# model.py: Verilog-A model against the transistors at 1900 MHz
# ============================================================================
"""Prints gain_error_db and the model's figures at the corner that signoff sets."""

import math
import os
import subprocess
import sys
from pathlib import Path

from mixer_measure import (LOOP_SETTLED_MV, RawFileError, common_grid, gain_db, read_raw, setting, source_power_dbm,
                           tone, whole_periods, window_drift)
from mixer_measure import blocks
from mixer_measure.figures import source_amplitude

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "slamixcal.va"
WINDOW = 200e-9

SAVED = ("v(if_p)", "v(if_n)", "v(ghz_rf)", "v(ghz_lo)", "v(mv_rf)")
SAVED_CORE = ("v(xip.out_p)", "v(xip.out_n)", "v(xip.out_cm)")


class Withheld(Exception):
    """A run does not support a figure."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def conversion_deck(start, provided, settings, vectors, control_before=()):
    """The band1900 bench body around whatever the netlist calls slamixcal, with its own control."""
    names = " ".join(vectors)
    return "\n".join([
        start,
        blocks.flatten(ROOT / "benches" / "band.inc", provided),
        f".param frf={settings.rf_hz} flo={settings.rf_hz - settings.if_hz}",
        ".control",
        blocks.CONTROL_START,
        *control_before,
        f"save {names}",
        "tran 10p 700n 0 20p",
        f"write conversion.raw {names}",
        ".endc",
    ])


def model_wrapper(parameters, vdd):
    """The analog top's ports around the two model modules."""
    path = " ".join(f"{name}={value:.10g}" for name, value in parameters["path"].items())
    comparator = " ".join(f"{name}={value:.10g}" for name, value in parameters["comparator"].items())
    return f"""\
.model path_model slamixcal_path {path} vdd={vdd}
.model comparator_model slamixcal_cmp {comparator} vdd={vdd}

.subckt slamixcal VDD VSS rf_p rf_n lo_p lo_n if_p if_n iref clk cmp_en cmp_q d0 d1 d2 d3 d4 d5
Npath rf_p rf_n lo_p lo_n d5 d4 d3 d2 d1 d0 if_p if_n path_model
Ncmp  if_p if_n cmp_en cmp_q comparator_model
* the bench's reference current needs a return
Riref iref VSS 10k
.ends slamixcal
"""


def run_in_background(folder, name, text):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text.rstrip() + "\n.end\n")
    log = open(folder / f"{name}.log", "w")
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=environment)


def finish(process, folder, name):
    if process.wait() != 0:
        raise blocks.BlockRunError(f"{name}: ngspice exited with {process.returncode}; see {folder / name}.log")
    log = (Path(folder) / f"{name}.log").read_text()
    if found := blocks.ERRORS.search(log):
        raise blocks.BlockRunError(f"{name}: '{found.group(0).strip()}' in {folder / name}.log")


# ---------------------------------------------------------------------------
# Measurement shared by the transistor and model runs
# ---------------------------------------------------------------------------

def conversion(path, loads=True):
    """Conversion gain (V/V) at the IF pins and, with the core's load nodes saved, at those nodes and out_cm's drift."""
    plot = read_raw(path)[-1]
    rf, lo = setting(plot, "ghz_rf"), setting(plot, "ghz_lo")
    grid = common_grid(rf, lo)
    rf_amplitude = 2 * setting(plot, "mv_rf")
    time = plot["time"]
    start, stop = whole_periods(time[-1] - WINDOW, time[-1], grid)
    result = {"pins": abs(tone(time, plot["v(if_p)"] - plot["v(if_n)"], rf - lo, start, stop)) / rf_amplitude}
    if loads:
        result["drift_mv"] = 1e3 * window_drift(time, plot["v(xip.out_cm)"], start, stop)
        if abs(result["drift_mv"]) > LOOP_SETTLED_MV:
            raise Withheld(f"out_cm moves {result['drift_mv']:.3f} mV from the window before, "
                           f"more than {LOOP_SETTLED_MV} mV")
        loads = plot["v(xip.out_p)"] - plot["v(xip.out_n)"]
        result["core"] = abs(tone(time, loads, rf - lo, start, stop)) / rf_amplitude
    return result


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def model_parameters(core_gain, points, follower, cubic, comparator, settings):
    """Every model parameter, from the core's gain in the IP and the block runs."""
    frequency, open_gain, _, loaded = follower["transfer"][1]
    high_frequency, high_gain = follower["transfer"][2][:2]
    low_impedance = follower["transfer"][0][2]
    r_out = (low_impedance / 2).real
    pole = blocks.single_pole(open_gain, high_gain, frequency, high_frequency)
    gain = core_gain * abs(open_gain) * math.hypot(1, frequency / pole)

    # every figure at the pins is divided by the next stage, so the model holds it open-circuit
    if_level, i_level = follower["if_level"], follower["i_level"]
    divider = 1 / (1 + r_out * i_level / if_level)
    offsets = {code: point["if_p"] - point["if_n"] for code, point in points.items()}
    dac = blocks.dac_line(offsets)
    off_p = points[32]["if_p"] - if_level
    off_n = points[32]["if_n"] - if_level

    a1 = (cubic["plus"][0] - cubic["minus"][0]) / 2
    a3 = (cubic["plus"][1] - cubic["minus"][1]) / 2
    iip3 = source_power_dbm(blocks.intercept_amplitude(a1, a3) / cubic["gate_transfer"])

    path = {"gain": gain, "iip3_dbm": iip3, "f_pole": pole, "if_level": if_level, "i_level": i_level,
            "off_p": off_p / divider, "off_n": off_n / divider, "r_out": r_out,
            "dac_step": dac["dac_step"] / divider, "dac_center": dac["dac_center"]}
    return {"path": path, "comparator": {"offset": comparator["offset"]}, "follower_gain": abs(loaded), "dac": dac}


def model_points(log):
    values = blocks.printed(log, [f"model_{side}_{code}" for code in (32, 0, 63) for side in ("p", "n")], "model")
    return {code: values[f"model_p_{code}"] - values[f"model_n_{code}"] for code in (32, 0, 63)}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    settings = blocks.Settings(vdd=vdd)

    # transistor run beside the block runs
    start, provided = blocks.deck_start("whole IP at 1900 MHz, transistors", header, netlist)
    transistors = run_in_background(folder, "transistors", conversion_deck(start, provided, settings, SAVED + SAVED_CORE))
    try:
        points = blocks.ip_operating_points(header, netlist, folder, settings)
        follower = blocks.follower(header, netlist, folder, settings, points[32])
        cubic = blocks.core_cubic(header, netlist, folder, settings)
        comparator = blocks.comparator_offset(header, netlist, folder, settings, follower["if_level"])
    finally:
        finish(transistors, folder, "transistors")
    measured = conversion(folder / "conversion.raw")
    (folder / "conversion.raw").rename(folder / "transistors.raw")

    # model, compiled from this copy's source
    osdi = folder / "slamixcal.osdi"
    built = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True)
    if built.returncode != 0 or not osdi.is_file():
        raise blocks.BlockRunError(f"openvaf failed on {MODEL}: {(built.stdout + built.stderr).strip()[-400:]}")
    parameters = model_parameters(measured["core"], points, follower, cubic, comparator, settings)
    start, _ = blocks.deck_start("whole IP at 1900 MHz, Verilog-A model", header)
    wrapper = model_wrapper(parameters, vdd)
    codes = {32: (1, 0, 0, 0, 0, 0), 0: (0, 0, 0, 0, 0, 0), 63: (1, 1, 1, 1, 1, 1)}
    before = [f"pre_osdi {osdi}"]
    for code, bits in codes.items():
        before += [f"alter vd{bit} dc = {level * vdd}" for bit, level in zip((5, 4, 3, 2, 1, 0), bits)]
        before += ["op", f"let model_p_{code} = v(if_p)", f"let model_n_{code} = v(if_n)",
                   f"print model_p_{code} model_n_{code}"]
    before += [f"alter vd{bit} dc = {level * vdd}" for bit, level in zip((5, 4, 3, 2, 1, 0), codes[32])]
    text = conversion_deck(start + "\n" + wrapper, frozenset({"slamixcal"}), settings, SAVED, before)
    model_log = blocks.run(folder, "model", text)
    model_offsets = model_points(model_log)
    model_gain = conversion(folder / "conversion.raw", loads=False)["pins"]
    (folder / "conversion.raw").rename(folder / "model.raw")

    # figures
    path = parameters["path"]
    transistor_db = gain_db(measured["pins"], 1)
    model_db = gain_db(model_gain, 1)
    figures = {
        "gain_error_db": abs(model_db - transistor_db),
        "model_gain_db": model_db,
        "transistor_gain_db": transistor_db,
        "core_gain_db": gain_db(measured["core"], 1),
        "out_cm_drift_mv": measured["drift_mv"],
        "follower_gain": parameters["follower_gain"],
        "follower_r_out_ohm": path["r_out"],
        "follower_pole_mhz": path["f_pole"] / 1e6,
        "if_level_mv": 1e3 * path["if_level"],
        "model_iip3_dbm": path["iip3_dbm"],
        "gate_transfer": cubic["gate_transfer"],
        "model_off_p_mv": 1e3 * path["off_p"],
        "model_off_n_mv": 1e3 * path["off_n"],
        "model_offset_mv": 1e3 * model_offsets[32],
        "transistor_offset_mv": 1e3 * (points[32]["if_p"] - points[32]["if_n"]),
        "model_dac_step_mv": 1e3 * path["dac_step"],
        "model_dac_center": path["dac_center"],
        "model_span_up_mv": 1e3 * (model_offsets[0] - model_offsets[32]),
        "model_span_down_mv": 1e3 * (model_offsets[32] - model_offsets[63]),
        "transistor_span_up_mv": 1e3 * parameters["dac"]["span_up"],
        "transistor_span_down_mv": 1e3 * parameters["dac"]["span_down"],
        "comparator_offset_mv": 1e3 * comparator["offset"],
        "comparator_hysteresis_mv": 1e3 * comparator["hysteresis"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise Withheld(f"{name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockRunError, RawFileError, Withheld, ValueError, KeyError) as error:
        print(f"model: figures withheld: {error}", file=sys.stderr)
        sys.exit(1)
