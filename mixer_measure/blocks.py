# ============================================================================
# blocks.py: model parameters from short block runs
# ============================================================================
"""Operating points and short runs of the IP's blocks at one corner, and the
parameters of the Verilog-A model that they give.

Every deck starts with the corner's header and netlist, as the sign-off tool
writes them. The blocks that the netlist does not hold are read from circuits/.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .rawfile import RawFileError, read_raw
from .signal import crossing

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|^\s*error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                    r"transient op finished|singular matrix|gmin stepping failed|could not find", re.I | re.M)


class BlockRunError(Exception):
    """A block run failed, or its output does not give the parameter."""


@dataclass
class Settings:
    """What the block runs need besides the header and netlist."""

    vdd: float
    if_hz: float = 45e6
    rf_hz: float = 1900e6
    low_hz: float = 1e6
    hold: float = 0.2             # V, LO gate bias step of the held states
    cubic_span: float = 40e-3     # V, half the differential gate sweep
    cubic_points: int = 81
    comparator_span: float = 4e-3    # V, largest differential input of the ramp
    comparator_decisions: int = 80


# ---------------------------------------------------------------------------
# Netlists and runs
# ---------------------------------------------------------------------------

def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(path, provided=frozenset()):
    """The text of a SPICE file with its includes written out, leaving out files whose subcircuits are all provided."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match[1]).resolve()
        if not target.is_file():
            raise BlockRunError(f"{path}: included file {match[1]} is missing")
        defined = subcircuits(target.read_text())
        if defined and defined <= provided:
            lines.append(f"* {target.name}: taken from the netlist")
        else:
            lines.append(f"* {target.name}")
            lines.append(flatten(target, provided))
    return "\n".join(lines)


def deck_start(title, header, netlist=None):
    """Title, corner header and netlist include, and the set of subcircuits that the netlist provides."""
    header = Path(header)
    if not header.is_file():
        raise BlockRunError(f"{header}: no header")
    lines = [f"* {title}", f".include {header}"]
    provided = frozenset()
    if netlist is not None:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise BlockRunError(f"{netlist}: no netlist")
        provided = subcircuits(netlist.read_text())
        lines.append(f".include {netlist}")
    return "\n".join(lines), provided


def circuit(name, provided):
    """A block of circuits/, unless the netlist holds it."""
    if name.lower() in provided:
        return f"* {name}: taken from the netlist"
    return flatten(CIRCUITS / f"{name}.spice", provided)


def run(folder, name, text):
    """Writes NAME.sp into the folder, runs ngspice there and returns the log, raising on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text.rstrip() + "\n.end\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    if found := ERRORS.search(log):
        raise BlockRunError(f"{name}: '{found.group(0).strip()}' in {folder / name}.log")
    return log


def printed(log, names, run_name):
    """Values of 'name = number' lines in a log; every name must be there."""
    values = {}
    for match in re.finditer(rf"(?m)^\s*([a-z_]\w*)\s*=\s*({NUMBER})\s*$", log):
        values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockRunError(f"{run_name}: no value printed for {', '.join(missing)}")
    return {name: values[name] for name in names}


CONTROL_START = "set num_threads=1\nset numdgt=12"


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def cubic_fit(x, y):
    """First- and third-order coefficients at zero of y(x), from a fifth-order fit over a sweep about zero."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 7:
        raise BlockRunError("the sweep needs seven points or more, with x and y of the same length")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise BlockRunError("the sweep holds values that are not finite")
    if x.min() >= 0 or x.max() <= 0:
        raise BlockRunError("the sweep does not straddle zero")
    scale = np.max(np.abs(x))
    coefficients = np.polynomial.polynomial.polyfit(x / scale, y, 5)
    return coefficients[1] / scale, coefficients[3] / scale**3


def intercept_amplitude(a1, a3):
    """Input amplitude of each of two tones at which the third-order products reach the fundamentals."""
    if a1 == 0 or a3 == 0 or a1 * a3 > 0:
        raise BlockRunError(f"a1 = {a1:g} and a3 = {a3:g} do not describe a compressing stage")
    return math.sqrt(4.0 / 3.0 * abs(a1 / a3))


def decision_threshold(levels, decisions):
    """Input offset of a clocked comparator from a ramp up and back down.

    levels are the inputs at successive decisions and decisions the outputs (1 or
    0). The threshold of each direction lies halfway between the last input of one
    decision and the first of the other, and the offset is the mean of the two.
    Returns (offset, hysteresis).
    """
    levels, decisions = np.asarray(levels, float), np.asarray(decisions, int)
    if levels.shape != decisions.shape or levels.size < 4:
        raise BlockRunError("levels and decisions must be of the same length, four or more")
    if not np.all(np.isin(decisions, (0, 1))):
        raise BlockRunError("a decision is neither 0 nor 1")
    top = int(np.argmax(levels))
    thresholds = []
    for part, wanted in ((slice(0, top + 1), 1), (slice(top, None), 0)):
        level, decided = levels[part], decisions[part]
        flips = np.flatnonzero((decided[1:] == wanted) & (decided[:-1] != wanted))
        if flips.size == 0:
            raise BlockRunError("the comparator never changed its decision on the ramp"
                                + (" up" if wanted else " down"))
        index = flips[0]
        thresholds.append(0.5 * (level[index] + level[index + 1]))
    return 0.5 * (thresholds[0] + thresholds[1]), abs(thresholds[0] - thresholds[1])


def dac_line(offsets):
    """DAC step per code, centre code and span each way from the differential IF offsets at codes 32, 0 and 63.

    A code above the centre pulls if_p down. The model's offset is the one at code
    32, and the centre is the code at which the line through codes 0 and 63 meets it.
    """
    missing = [code for code in (0, 32, 63) if code not in offsets]
    if missing:
        raise BlockRunError(f"no IF offset at code {', '.join(map(str, missing))}")
    step = (offsets[0] - offsets[63]) / 63
    if not step > 0:
        raise BlockRunError(f"the IF offset does not fall from code 0 ({offsets[0]:g} V) to code 63 ({offsets[63]:g} V)")
    centre = (offsets[0] - offsets[32]) / step
    return {"dac_step": step, "dac_center": centre,
            "span_up": offsets[0] - offsets[32], "span_down": offsets[32] - offsets[63]}


def thevenin(v_out, i_out, v_in, v_probe, i_probe):
    """Open-circuit gain and output impedance of a stage from two AC runs.

    The first drives the input (v_in) and sees v_out and i_out, the current that
    the stage delivers into its load. The second drives current into the output
    with the input held, and sees v_probe and i_probe delivered by the stage.
    """
    if i_probe == 0 or v_in == 0:
        raise BlockRunError("a drive of zero gives no Thevenin equivalent")
    impedance = -v_probe / i_probe
    return (v_out + impedance * i_out) / v_in, impedance


def single_pole(low, high, low_hz, high_hz):
    """Pole frequency of a first-order roll-off that falls from |low| at low_hz to |high| at high_hz."""
    ratio = abs(low) / abs(high)
    if not ratio > 1:
        raise BlockRunError(f"no roll-off between {low_hz:g} and {high_hz:g} Hz (ratio {ratio:.5f})")
    return math.sqrt((high_hz**2 - low_hz**2 * ratio**2) / (ratio**2 - 1))


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

NEXT_STAGE = """\
* next stage and wiring at each IF pin, as in the analog top and the gain benches
Cwire_if_p if_p 0 20f
Cwire_if_n if_n 0 20f
Rifp  if_p 0 1k
Rifn  if_n 0 1k
Cifp  if_p 0 1p
Cifn  if_n 0 1p
Xcomp VDD 0 if_p if_n 0 0 cmp_q slamixcal_comp
Cq    cmp_q 0 5f
"""


def ip_operating_points(header, netlist, folder, settings):
    """Node voltages of the whole IP at codes 32, 0 and 63, LO and RF quiet."""
    start, provided = deck_start("whole IP operating points at codes 32, 0 and 63", header, netlist)
    codes = {32: (1, 0, 0, 0, 0, 0), 0: (0, 0, 0, 0, 0, 0), 63: (1, 1, 1, 1, 1, 1)}
    nodes = {"if_p": "v(if_p)", "if_n": "v(if_n)", "out_p": "v(xip.out_p)", "out_n": "v(xip.out_n)",
             "out_cm": "v(xip.out_cm)"}
    control, names = [CONTROL_START], []
    for code, bits in codes.items():
        for bit, level in zip((5, 4, 3, 2, 1, 0), bits):
            control.append(f"alter vd{bit} dc = {level * settings.vdd}")
        control.append("op")
        for name, vector in nodes.items():
            control.append(f"let {name}_{code} = {vector}")
            control.append(f"print {name}_{code}")
            names.append(f"{name}_{code}")
    text = "\n".join([start, flatten(BENCHES / "band.inc", provided), f".param lo_amp=0 rf_amp=0 frf={settings.rf_hz} flo={settings.rf_hz - settings.if_hz}",
                      ".control", *control, ".endc"])
    values = printed(run(folder, "ip_op", text), names, "ip_op")
    return {code: {name: values[f"{name}_{code}"] for name in nodes} for code in codes}


def follower(header, netlist, folder, settings, inputs):
    """Level, Thevenin gain and output impedance of the followers with their bias and next stage.

    inputs gives the load-node levels out_p, out_n and out_cm at which they run.
    """
    start, provided = deck_start("IF followers with their bias", header, netlist)
    frequencies = (settings.low_hz, settings.if_hz, 10 * settings.if_hz)
    body = f"""\
{circuit("slamixcal_bias", provided)}
{circuit("slamixcal_ifbuf", provided)}
{circuit("slamixcal_comp", provided)}
Vdd   VDD 0 {settings.vdd}
Iref  VDD iref 50u
Vcm   out_cm 0 dc {inputs['out_cm']}
Xbias VDD 0 iref out_cm vb_rf vb_lo vb_fol vb_dac slamixcal_bias

* load nodes held at their levels in the IP
Vinp  in_p 0 dc {inputs['out_p']} ac 0.5
Vinn  in_n 0 dc {inputs['out_n']} ac 0.5 180
Xdut  VDD 0 in_p in_n fol_p fol_n vb_fol slamixcal_ifbuf

* current into the next stage, and a probe current into each output
Vsp   fol_p if_p dc 0
Vsn   fol_n if_n dc 0
Ipp   0 fol_p dc 0 ac 0
Ipn   0 fol_n dc 0 ac 0 180
{NEXT_STAGE}"""
    control = [CONTROL_START, "op",
               "let level_p = v(if_p)", "let level_n = v(if_n)", "let load_p = i(vsp)", "let load_n = i(vsn)",
               "print level_p level_n load_p load_n"]
    names = ["level_p", "level_n", "load_p", "load_n"]
    for index, frequency in enumerate(frequencies):
        drives = {"drive": ("0.5", "0"), "probe": ("0", "0.5")}
        measured = {"drive": ("v_out = v(if_p) - v(if_n)", "i_out = (i(vsp) - i(vsn)) / 2", "v_in = v(in_p) - v(in_n)"),
                    "probe": ("v_probe = v(fol_p) - v(fol_n)", "i_probe = (i(vsp) - i(vsn)) / 2 - 0.5")}
        for run_name, (voltage, current) in drives.items():
            control += [f"alter @vinp[acmag] = {voltage}", f"alter @vinn[acmag] = {voltage}",
                        f"alter @ipp[acmag] = {current}", f"alter @ipn[acmag] = {current}",
                        f"ac lin 1 {frequency} {frequency}"]
            for definition in measured[run_name]:
                name = definition.split()[0]
                control.append(f"let {definition}")
                for part in ("real", "imag"):
                    control += [f"let {name}_{part}_{index} = {part}({name})", f"print {name}_{part}_{index}"]
                    names.append(f"{name}_{part}_{index}")
    text = "\n".join([start, body, ".control", *control, ".endc"])
    values = printed(run(folder, "follower", text), names, "follower")

    def complex_value(name, index):
        return complex(values[f"{name}_real_{index}"], values[f"{name}_imag_{index}"])

    result = {"if_level": 0.5 * (values["level_p"] + values["level_n"]),
              "i_level": 0.5 * (values["load_p"] + values["load_n"])}
    transfer = []
    for index, frequency in enumerate(frequencies):
        gain, impedance = thevenin(*(complex_value(name, index) for name in ("v_out", "i_out", "v_in", "v_probe", "i_probe")))
        loaded = complex_value("v_out", index) / complex_value("v_in", index)
        transfer.append((frequency, gain, impedance, loaded))
    result["transfer"] = transfer
    return result


def core_cubic(header, netlist, folder, settings):
    """First- and third-order coefficients of the core with the LO held in each state, and the RF gate transfer.

    The common-mode loop is closed for each state's operating point and then held
    there, so that the sweep sees the loop as a 45 MHz signal does.
    """
    start, provided = deck_start("core and bias, LO held, differential gate sweep", header, netlist)
    # Rb is 2 kOhm, so this current swings the gate difference by about the span
    current = settings.cubic_span / 4e3
    step = 2 * current / (settings.cubic_points - 1)
    body = f"""\
{circuit("slamixcal_bias", provided)}
{circuit("slamixcal_core", provided)}
{circuit("slamixcal_dac", provided)}
Vdd   VDD 0 {settings.vdd}
Iref  VDD iref 50u

* RF source, 100 Ohm differential, and the LO source's impedance
Vrf   rf_in 0 dc 0 ac 1
Erfp  rf_src_p 0 rf_in 0 0.5
Erfn  rf_src_n 0 rf_in 0 -0.5
Rrfp  rf_src_p rf_p 50
Rrfn  rf_src_n rf_n 50
Rlop  lo_p 0 50
Rlon  lo_n 0 50

* LO held, one quad pair on
.param hold={settings.hold}
Ehp   hp 0 vb_lo 0 1
Ehn   hn 0 vb_lo 0 1
Vhp   vb_lop hp dc {{hold}}
Vhn   vb_lon hn dc {{-hold}}

* The RF gate bias is either the loop's or a fixed copy of it.
Rlink vb_rf vb_rf_core 1
Vfix  fixed 0 dc 0
Rfix  fixed vb_rf_core 1e15

Xbias VDD 0 iref out_cm vb_rf vb_lo vb_fol vb_dac slamixcal_bias
Xcore VDD 0 rf_p rf_n lo_p lo_n vb_rf_core vb_lop vb_lon out_p out_n out_cm slamixcal_core
Xdac  VDD 0 out_p out_n vb_dac d0 d1 d2 d3 d4 d5 slamixcal_dac
Vd5   d5 0 {settings.vdd}
Vd4   d4 0 0
Vd3   d3 0 0
Vd2   d2 0 0
Vd1   d1 0 0
Vd0   d0 0 0

* differential current into the RF gates
Iinj  xcore.grf_n xcore.grf_p dc 0
"""
    control = [CONTROL_START]
    names = []
    for state, hold in (("plus", settings.hold), ("minus", -settings.hold)):
        control += [
            f"alter vhp dc = {hold}", f"alter vhn dc = {-hold}",
            "alter rlink = 1", "alter rfix = 1e15", "op",
            "let bias = v(vb_rf)",
            "alter @vfix[dc] = bias", "alter rlink = 1e15", "alter rfix = 1",
            f"dc iinj {-current} {current * (1 + 1e-9)} {step}",
            f"let x = v(xcore.grf_p) - v(xcore.grf_n)", "let y = v(out_p) - v(out_n)",
            f"write cubic_{state}.raw x y",
        ]
    control += ["ac lin 1 {0} {0}".format(settings.rf_hz),
                "let gate = (v(xcore.grf_p) - v(xcore.grf_n)) / v(rf_in)",
                "let gate_mag = mag(gate)", "print gate_mag"]
    names.append("gate_mag")
    text = "\n".join([start, body, ".control", *control, ".endc"])
    values = printed(run(folder, "core_cubic", text), names, "core_cubic")

    result = {"gate_transfer": values["gate_mag"]}
    for state in ("plus", "minus"):
        try:
            plot = read_raw(Path(folder) / f"cubic_{state}.raw")[-1]
            result[state] = cubic_fit(plot["x"], plot["y"])
        except RawFileError as error:
            raise BlockRunError(f"core_cubic: {error}") from None
    return result


def comparator_offset(header, netlist, folder, settings, level):
    """Input offset and hysteresis of the comparator from a slow differential ramp at an input common mode."""
    start, provided = deck_start("comparator offset from a slow ramp", header, netlist)
    period, first = 50e-9, 100e-9
    half = settings.comparator_span / 2
    turn = first + settings.comparator_decisions * period
    stop = first + 2 * settings.comparator_decisions * period
    body = f"""\
{circuit("slamixcal_comp", provided)}
Vdd   VDD 0 {settings.vdd}
Vclk  clk 0 pulse({settings.vdd} 0 24.9n 0.2n 0.2n 24.8n {period})
Ven   en  0 pwl(0 0 52n 0 52.2n {settings.vdd})

* ramp up and back down across the span, one decision at every falling clk edge
Vcm   cm 0 {level}
Vdp   sp cm pwl(0 {-half} {first} {-half} {turn} {half} {stop} {-half})
Vdn   sn cm pwl(0 {half} {first} {half} {turn} {-half} {stop} {half})
Rsp   sp inp 300
Rsn   sn inn 300
Xdut  VDD 0 inp inn clk en q slamixcal_comp
Cq    q 0 5f
"""
    control = [CONTROL_START, "save v(q) v(xdut.gp) v(xdut.gn) v(clk)",
               f"tran 20p {stop + 30e-9} 0 0.2n",
               "let gates = v(xdut.gp) - v(xdut.gn)",
               "write comparator.raw v(q) gates v(clk)"]
    text = "\n".join([start, body, ".control", *control, ".endc"])
    run(folder, "comparator", text)
    try:
        plot = read_raw(Path(folder) / "comparator.raw")[-1]
        time, q, gates = plot["time"], plot["v(q)"], plot["gates"]
    except RawFileError as error:
        raise BlockRunError(f"comparator: {error}") from None

    # one decision at each falling clk edge after the enable
    levels, decisions = [], []
    for index in range(1, 2 * settings.comparator_decisions + 1):
        edge = first - 25e-9 + index * period
        levels.append(float(np.interp(edge - 0.1e-9, time, gates)))
        decided = float(np.interp(edge + 5e-9, time, q))
        if abs(decided - settings.vdd / 2) < 0.3 * settings.vdd:
            raise BlockRunError(f"comparator: q is {decided:.3f} V 5 ns after the decision at {1e9 * edge:.1f} ns")
        decisions.append(int(decided > settings.vdd / 2))
    offset, hysteresis = decision_threshold(levels, decisions)
    return {"offset": offset, "hysteresis": hysteresis}
