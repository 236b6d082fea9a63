import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model
from .post import figures as bench_figures
from .wrdata import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

F_LO = 2.4e9
F_RF = 2.41e9
F_IF = F_RF - F_LO
V_LO = 0.6                  # peak differential at lop-lon, as in the chain bench
PHASES = 128
HARMONICS = (1, 3, 5, 7)
SWEEP_V = 0.2               # differential EMF each way, where a 7th-order fit has settled
# Gate offsets of the sweeps across the commutation, as shares of the gate half-swing. The
# differential current is odd in the offset, so the crossing itself (0) needs no run.
COMMUTATION_LEVELS = (0.04, 0.08, 0.12, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0)
SWEEP_STEP = 0.0025
IF_SWEEP_A = 0.3e-3         # differential current each way; the quad and load stay linear to about 0.6 mA

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class SimulationError(RuntimeError):
    """A model deck that failed, or left output that cannot be read."""


# DECKS
FROZEN = """\
* SUPPLIES
vdd vdd 0 {{vdd}}
vcm vcm 0 0.9

* RF SOURCE, 100 OHM DIFFERENTIAL, UNIT EMF
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac -0.5
rsp rfsp rfp 50
rsn rfsn rfn 50

* FROZEN LO PHASE
egate gmid 0 vblo 0 1
vhigh glp gmid {high:.6g}
vlow gln gmid {low:.6g}

* IF LOAD
* The next stage's input noise is not the mixer's, so the load resistors are quiet.
cip ifp 0 1p
rip ifp 0 10k noisy=0
cin ifn 0 1p
rin ifn 0 10k noisy=0

* DIFFERENTIAL TEST CURRENT AT THE IF
iinp 0 ifp dc 0 ac 0
iinn 0 ifn dc 0 ac 0

xdut rfp rfn glp gln ifp ifn vcm vblo 0 pdb vdd 0 diomix_rf
"""

GATE = """\
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9
vlop losp 0 sin(0 0.3 2.4g)
vlon losn 0 sin(0 -0.3 2.4g)
rlp losp lop 50
rln losn lon 50
rrp rfp 0 50
rrn rfn 0 50
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k
xdut rfp rfn lop lon ifp ifn vcm 0 vdd vddlo 0 diomix

.control
save v(xdut.glp) v(xdut.gln) v(xdut.vblo)
tran 5p 40n 30n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gate.txt v(xdut.glp) v(xdut.gln) v(xdut.vblo)
.endc
.end
"""

SWEEP = """\
vdd vdd 0 {{vdd}}

* IF PORTS HELD AT THEIR OPERATING POINT
vifp ifp 0 {v_if:.6g}
vifn ifn 0 {v_if:.6g}

* QUAD ON
egate gmid 0 vblo 0 1
vhigh glp gmid {half:.6g}
vlow gln gmid {minus_half:.6g}

xcore sp sn vbs vgcg glp gln ifp ifn 0 core
xbias vdd 0 0 pdb vbs vgcg vblo vbn bias
"""

IF_SWEEP = """\
vdd vdd 0 {{vdd}}
vcm vcm 0 0.9

* QUAD ON
egate gmid 0 vblo 0 1
vhigh glp gmid {half:.6g}
vlow gln gmid {minus_half:.6g}
{quad}

* TAIL CURRENT AT THE QUAD SOURCES
itailp xp 0 dc {i_tail:.6g}
itailn xn 0 dc {i_tail:.6g}

* IF LOAD
rip ifp 0 10k
rin ifn 0 10k

xbias vdd 0 0 pdb vbs vgcg vblo vbn bias
xload vdd ifp ifn vctl load
xcm vdd 0 0 pdb ifp ifn vcm vctl vbn cmfb
"""
IF_POINTS = 200


def levels_above():
    """cells/diomix.spice without its block includes, since the netlist holds every block."""
    lines = (ROOT / "cells" / "diomix.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def deck(title, body, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n{levels_above()}\n\n{body}"


def run_deck(run_dir, name, text):
    """Run one deck in run_dir and return its standard output."""
    path = Path(run_dir) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name], cwd=run_dir, capture_output=True, text=True, timeout=1800,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran out of time") from None
    (Path(run_dir) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    for line in (done.stdout + done.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "transient op" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    return done.stdout


def echoed(stdout, tag, count):
    """Rows 'tag k v1 v2 ...' echoed by a deck, as {k: [values]}, each with count values."""
    pattern = re.compile(rf"^{tag} (\d+)" + rf" {NUMBER}" * count + r"\s*$", re.M)
    rows = {int(match[0]): [float(value) for value in match[1:]] for match in pattern.findall(stdout)}
    if not rows:
        raise SimulationError(f"no '{tag}' rows in the output")
    return rows


def printed(stdout, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = {NUMBER}\s*$", stdout, re.M)
        if not match:
            raise SimulationError(f"{name} was not printed")
        values[name] = float(match[1])
    return values


# RAW NOISE FILES
def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(variables)]
        values = [field for line in lines[lines.index("Values:") + 1:] for field in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII raw file") from None

    # Each point is its index followed by one value a variable.
    if len(values) != points * (variables + 1):
        raise SimulationError(f"{path}: {len(values)} fields for {points} points of {variables} vectors")
    try:
        table = np.array(values, dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    return {name: table[:, column] for column, name in enumerate(names)}


SUBTERM = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")
FLICKER = re.compile(r"[._]1overf$")


def device_noise(vectors):
    """Output noise density of each device, V^2/Hz, checked against the total."""
    devices = {}
    for name, density in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or SUBTERM.search(name):
            continue
        device = re.sub(r"^onoise[._]", "", name)
        devices[device] = density ** 2
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=0.02, atol=0):
        raise SimulationError("the devices' noise does not add up to the total")
    return devices


def load_resistor_noise(noise):
    """Output noise of every res_high_po body in the load, named as in the schematic or the extraction.

    The drawn load's dummy resistors, shorted on both heads, make none.
    """
    return [density[0] for device, density in noise.items() if ".xload." in device and device.endswith(".rbody")]


def device_flicker(vectors):
    """The 1/f part of each device's output noise density, V^2/Hz."""
    return {
        re.sub(r"^onoise[._]", "", FLICKER.sub("", name)): density ** 2
        for name, density in vectors.items()
        if name.startswith("onoise") and FLICKER.search(name)
    }


@dataclass(frozen=True)
class Roles:
    """Noise groups by instance path, the core's devices by their gate net."""

    switches: frozenset
    transconductor: frozenset

    def group(self, device):
        path = device.split(".")
        if path[0] in ("rsp", "rsn"):
            return "source"
        if "xload" in path:
            return "load"
        if "xcm" in path:
            return "cmfb"
        if "xbias" in path:
            return "bias"
        if "xcore" in path:
            instance = path[path.index("xcore") + 1]
            if instance in self.switches:
                return "switches"
            if instance in self.transconductor:
                return "transconductor"
            return "core dummies"
        raise SimulationError(f"noise source {device} belongs to no block")


def core_roles(netlist):
    """Instances of the core subcircuit whose gate is on the LO, or on vgcg or vbs."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+core\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{netlist}: no core subcircuit")
    switches, transconductor = set(), set()
    for line in match[1].splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith(("x", "m")):
            continue
        name, gate = fields[0].lower(), fields[2].lower()
        if gate in ("glp", "gln"):
            switches.add(name)
        elif gate in ("vgcg", "vbs"):
            transconductor.add(name)
    if not switches or not transconductor:
        raise SimulationError(f"{netlist}: the core's switches or transconductor were not found")
    return Roles(frozenset(switches), frozenset(transconductor))


def grouped(devices, roles):
    groups = {}
    for device, density in devices.items():
        name = roles.group(device)
        groups[name] = groups.get(name, 0) + density
    return groups


# CORE DEVICES
def core_device(name):
    """The line of one instance in cells/core.spice, with its nodes."""
    for line in (ROOT / "cells" / "core.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields
    raise SimulationError(f"cells/core.spice has no {name}")


def geometry(fields):
    values = dict(field.split("=") for field in fields if "=" in field)
    return float(values["w"]), float(values["l"]), int(values.get("nf", 1))


def kit_vt_matching(header):
    """The kit's Vt matching constant of nfet_01v8, V um, from the models that the header includes."""
    for line in Path(header).read_text().splitlines():
        if line.startswith(".include") and line.rstrip().endswith("models_global.spice"):
            text = Path(line.split(None, 1)[1].strip()).read_text()
            match = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*" + NUMBER, text)
            if match:
                return float(match[1])
    raise SimulationError("the kit's nfet_01v8 Vt matching constant was not found")


def vt_sigma(a_vt, w, l, fingers):
    """One device's Vt sigma with the kit's finger-size factors (delvto of nfet_01v8)."""
    w_finger = w / fingers
    scale = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w_finger + 0.965) * (0.001 * 56 / (w_finger * l) + 0.999)
    return a_vt * scale / math.sqrt(w * l)


# STEPS
def gate_waveform(run_dir, header, netlist):
    """One LO period of the gate offsets from vblo, at PHASES equal steps, from the limiter in place."""
    run_deck(run_dir, "gate", deck("model: limiter in place", GATE, header, netlist))
    try:
        wave = read_wrdata(Path(run_dir) / "gate.txt", columns=("time", "v(xdut.glp)", "v(xdut.gln)", "v(xdut.vblo)"))
    except WaveformError as error:
        raise SimulationError(str(error)) from None
    period = 1 / F_LO
    periods = 20
    t_end = float(wave.time[-1])
    start = t_end - periods * period
    if wave.time[0] > start + 1e-15:
        raise SimulationError("gate.txt is shorter than its window")
    times = start + (np.arange(PHASES)[:, None] / PHASES + np.arange(periods)[None, :]) * period
    vblo = wave["v(xdut.vblo)"]
    high = np.interp(times, wave.time, wave["v(xdut.glp)"] - vblo).mean(axis=1)
    low = np.interp(times, wave.time, wave["v(xdut.gln)"] - vblo).mean(axis=1)
    return high, low


def crossing(high, low):
    """Gate offsets at the crossings, the crossing slope and the duty of the differential drive."""
    drive = high - low
    steps = len(drive)
    period = 1 / F_LO
    found = []
    for k in range(steps):
        a, b = drive[k], drive[(k + 1) % steps]
        if (a < 0) != (b < 0):
            fraction = a / (a - b)
            offset = high[k] + fraction * (high[(k + 1) % steps] - high[k])
            found.append(((k + fraction) / steps * period, (b - a) * steps / period, offset))
    if len(found) != 2:
        raise SimulationError(f"the gate drive crosses {len(found)} times a period, not twice")
    (t_a, slope_a, offset_a), (t_b, slope_b, offset_b) = found
    rising = t_a if slope_a > 0 else t_b
    falling = t_b if slope_a > 0 else t_a
    duty = ((falling - rising) % period) / period
    slope = (abs(slope_a) + abs(slope_b)) / 2
    return (offset_a + offset_b) / 2, slope, duty


def phase_sweep(run_dir, header, netlist, high, low):
    """Port-referred transconductance, RF divider and IF admittance at every frozen phase."""
    lines = [".control"]
    for k in range(len(high)):
        lines += [
            f"alter vhigh dc = {high[k]:.6g}",
            f"alter vlow dc = {low[k]:.6g}",
            "alter @vrfp[acmag] = 0.5",
            "alter @vrfn[acmag] = -0.5",
            "alter @iinp[acmag] = 0",
            "alter @iinn[acmag] = 0",
            f"ac lin 1 {F_RF:g} {F_RF:g}",
            "let vd = v(ifp) - v(ifn)",
            "let vr = v(rfp) - v(rfn)",
            "let vs = v(xdut.xopen.sp) - v(xdut.xopen.sn)",
            "let ip = -i(vrfp)",
            "let ifre = real(vd)", "let ifim = imag(vd)",
            "let rfre = real(vr)", "let rfim = imag(vr)",
            "let spre = real(vs)", "let spim = imag(vs)",
            "let portre = real(v(rfp))", "let portim = imag(v(rfp))",
            "let sidere = real(v(xdut.xopen.sp))", "let sideim = imag(v(xdut.xopen.sp))",
            "let ire = real(ip)", "let iim = imag(ip)",
            f'echo "drive {k} $&ifre $&ifim $&rfre $&rfim $&spre $&spim $&portre $&portim $&sidere $&sideim $&ire $&iim"',
            "alter @vrfp[acmag] = 0",
            "alter @vrfn[acmag] = 0",
            "alter @iinp[acmag] = 1",
            "alter @iinn[acmag] = -1",
            f"ac lin 1 {F_RF:g} {F_RF:g}",
            "let vd = v(ifp) - v(ifn)",
            "let zre = real(vd)", "let zim = imag(vd)",
            f'echo "inject {k} $&zre $&zim"',
            f"ac lin 1 {F_IF:g} {F_IF:g}",
            "let vd = v(ifp) - v(ifn)",
            "let zre = real(vd)", "let zim = imag(vd)",
            f'echo "ifload {k} $&zre $&zim"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    body = FROZEN.format(high=high[0], low=low[0]) + "\n" + "\n".join(lines)
    stdout = run_deck(run_dir, "phases", deck("model: frozen LO phases", body, header, netlist))

    drive = echoed(stdout, "drive", 12)
    inject = echoed(stdout, "inject", 2)
    ifload = echoed(stdout, "ifload", 2)
    for rows, tag in ((drive, "drive"), (inject, "inject"), (ifload, "ifload")):
        if sorted(rows) != list(range(len(high))):
            raise SimulationError(f"'{tag}' rows are missing for some phases")

    def pairs(rows, k, first):
        return complex(rows[k][first], rows[k][first + 1])

    phases = range(len(high))
    z_rf = np.array([pairs(inject, k, 0) for k in phases])           # 2 Z_side at F_RF
    v_if = np.array([pairs(drive, k, 0) for k in phases])
    v_rf = np.array([pairs(drive, k, 2) for k in phases])
    v_sp = np.array([pairs(drive, k, 4) for k in phases])
    # Norton current of one side over the differential port voltage
    g = v_if / z_rf / v_rf
    y_if = 2 / np.array([pairs(ifload, k, 0) for k in phases])      # one side
    on = int(np.argmax(np.abs(g)))
    return {
        "g": g,
        "y_if": y_if,
        "on": on,
        "h_rf": abs(v_sp[on]),          # v(sp)-v(sn) over the unit differential EMF
        "port": (pairs(drive, on, 6), pairs(drive, on, 8), pairs(drive, on, 10)),
        "z_lo": z_rf[on] / 2,
    }


def noise_runs(run_dir, header, netlist, half, cross_offset):
    """.noise at the on phase (RF sidebands and the IF) and at the crossing (the IF)."""
    lines = [".options sparse", ".control", "set filetype=ascii", "op",
             "print v(xdut.xopen.sp) v(xdut.xopen.vbs) v(ifp)"]
    for n in HARMONICS:
        f_low, f_high = n * F_LO - F_IF, n * F_LO + F_IF
        lines += [
            "destroy all",
            f"noise v(ifp,ifn) vrfp lin 2 {f_low:g} {f_high:g} 1",
            "setplot noise1",
            f"write noise_on_{n}.raw",
            "destroy all",
            "alter @vrfp[acmag] = 0", "alter @vrfn[acmag] = 0",
            "alter @iinp[acmag] = 1", "alter @iinn[acmag] = -1",
            f"ac lin 1 {f_low:g} {f_low:g}",
            "let vd = v(ifp) - v(ifn)",
            "let zre = real(vd)", "let zim = imag(vd)",
            f'echo "zdm_low {n} $&zre $&zim"',
            "destroy all",
            f"ac lin 1 {f_high:g} {f_high:g}",
            "let vd = v(ifp) - v(ifn)",
            "let zre = real(vd)", "let zim = imag(vd)",
            f'echo "zdm_high {n} $&zre $&zim"',
            "destroy all",
            "alter @vrfp[acmag] = 0.5", "alter @vrfn[acmag] = -0.5",
            "alter @iinp[acmag] = 0", "alter @iinn[acmag] = 0",
        ]
    for tag, high, low in (("on", half, -half), ("cross", cross_offset, cross_offset)):
        lines += [
            f"alter vhigh dc = {high:.6g}",
            f"alter vlow dc = {low:.6g}",
        ]
        if tag == "cross":
            lines += [
                "op",
                "let xp = v(xdut.xopen.xcore.xp)",
                "let gate = v(glp)",
                "let drain = v(ifp)",
                'echo "crossing 0 $&xp $&gate $&drain"',
                "destroy all",
            ]
        lines += [
            f"noise v(ifp,ifn) vrfp lin 1 {F_IF:g} {F_IF:g} 1",
            "setplot noise1",
            f"write noise_if_{tag}.raw",
            "destroy all",
            "alter @vrfp[acmag] = 0", "alter @vrfn[acmag] = 0",
            "alter @iinp[acmag] = 1", "alter @iinn[acmag] = -1",
            f"ac lin 1 {F_IF:g} {F_IF:g}",
            "let vd = v(ifp) - v(ifn)",
            "let zre = real(vd)", "let zim = imag(vd)",
            f'echo "zif_{tag} 0 $&zre $&zim"',
            "destroy all",
            "alter @vrfp[acmag] = 0.5", "alter @vrfn[acmag] = -0.5",
            "alter @iinp[acmag] = 0", "alter @iinn[acmag] = 0",
        ]
    lines += [".endc", ".end", ""]
    body = FROZEN.format(high=half, low=-half) + "\n" + "\n".join(lines)
    stdout = run_deck(run_dir, "noise", deck("model: noise at frozen LO phases", body, header, netlist))

    op = printed(stdout, ["v(xdut.xopen.sp)", "v(xdut.xopen.vbs)", "v(ifp)"])
    op["xp_cross"], op["gate_cross"], op["drain_cross"] = echoed(stdout, "crossing", 3)[0]
    low, high = echoed(stdout, "zdm_low", 2), echoed(stdout, "zdm_high", 2)
    if sorted(low) != list(HARMONICS) or sorted(high) != list(HARMONICS):
        raise SimulationError("the IF impedance is missing at some sidebands")
    zdm = {n: (complex(*low[n]), complex(*high[n])) for n in HARMONICS}
    z_if = {tag: echoed(stdout, f"zif_{tag}", 2)[0] for tag in ("on", "cross")}
    raw = {f"on_{n}": read_ascii_raw(Path(run_dir) / f"noise_on_{n}.raw") for n in HARMONICS}
    raw["if_on"] = read_ascii_raw(Path(run_dir) / "noise_if_on.raw")
    raw["if_cross"] = read_ascii_raw(Path(run_dir) / "noise_if_cross.raw")
    return op, zdm, z_if, raw


def device_runs(run_dir, header, netlist, op):
    """A sink and a switch alone, at the mixer's operating point and at its crossing: current and gm."""
    sink = core_device("xmsp")
    switch = core_device("xm3")
    sink_line = " ".join(["xsink", "dsink", "gsink", "0", "0"] + sink[5:])
    switch_line = " ".join(["xswitch", "dswitch", "gswitch", "sswitch", "0"] + switch[5:])
    body = f"""\
.options sparse
vgsink gsink 0 {op['v(xdut.xopen.vbs)']:.6g}
vdsink dsink 0 {op['v(xdut.xopen.sp)']:.6g}
{sink_line}

vgswitch gswitch 0 {op['gate_cross']:.6g}
vsswitch sswitch 0 {op['xp_cross']:.6g}
vdswitch dswitch 0 {op['drain_cross']:.6g}
{switch_line}

.control
op
let sink_id = -i(vdsink)
let sink_gm = @m.xsink.msky130_fd_pr__nfet_01v8[gm]
let switch_id = -i(vdswitch)
let switch_gm = @m.xswitch.msky130_fd_pr__nfet_01v8[gm]
print sink_id sink_gm switch_id switch_gm
.endc
.end
"""
    stdout = run_deck(run_dir, "devices", deck("model: sink and switch alone", body, header, netlist))
    values = printed(stdout, ["sink_id", "sink_gm", "switch_id", "switch_gm"])
    w, l, fingers = geometry(sink)
    values["sink_area"] = w * l
    values["sink_vt_sigma"] = vt_sigma(kit_vt_matching(header), w, l, fingers)
    w, l, fingers = geometry(switch)
    values["switch_vt_sigma"] = vt_sigma(kit_vt_matching(header), w, l, fingers)
    return values


def dc_sweep(run_dir, header, netlist, half, v_if):
    """Differential quad current against a floating differential EMF behind 50 ohm a side.

    The source floats because rfin keeps the real one off the inputs' common
    mode at the tones' difference frequency, where the common mode's second
    order products would otherwise be held down.
    """
    body = SWEEP.format(v_if=v_if, half=half, minus_half=-half) + f"""
* FLOATING DIFFERENTIAL SOURCE, 100 OHM
vdrive srcp srcn 0
rsp srcp sp 50
rsn srcn sn 50

.control
dc vdrive {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP:g}
set wr_singlescale
set wr_vecnames
option numdgt=10
let iout = i(vifn) - i(vifp)
let vin = v(sp) - v(sn)
wrdata sweep.txt iout vin
.endc
.end
"""
    run_deck(run_dir, "sweep", deck("model: core input DC sweep", body, header, netlist))
    try:
        wave = read_wrdata(Path(run_dir) / "sweep.txt", columns=("iout", "vin"), min_rows=50, scale="v-sweep")
    except WaveformError as error:
        raise SimulationError(str(error)) from None
    return wave["v-sweep"], wave["iout"], wave["vin"]


def commutation_sweeps(run_dir, header, netlist, half, v_if):
    """The DC sweep of dc_sweep repeated with the gates at each of COMMUTATION_LEVELS of half.

    One deck holds every sweep, so that the kit is read once.
    """
    body = SWEEP.format(v_if=v_if, half=half, minus_half=-half) + """
* FLOATING DIFFERENTIAL SOURCE, 100 OHM
vdrive srcp srcn 0
rsp srcp sp 50
rsn srcn sn 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
"""
    for k, share in enumerate(COMMUTATION_LEVELS):
        body += f"""alter vhigh dc = {share * half:.6g}
alter vlow dc = {-share * half:.6g}
dc vdrive {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP:g}
let iout = i(vifn) - i(vifp)
wrdata commute_{k}.txt iout
"""
    body += ".endc\n.end\n"
    run_deck(run_dir, "commute", deck("model: core input DC sweeps across the commutation", body, header, netlist))
    sweeps = []
    for k in range(len(COMMUTATION_LEVELS)):
        try:
            wave = read_wrdata(Path(run_dir) / f"commute_{k}.txt", columns=("iout",), min_rows=50, scale="v-sweep")
        except WaveformError as error:
            raise SimulationError(str(error)) from None
        sweeps.append((wave["v-sweep"], wave["iout"]))
    return sweeps


def if_sweep(run_dir, header, netlist, half, i_tail, span):
    """Differential IF voltage against a differential current drawn at the quad's sources.

    The quad, at the on phase, is built from the core's schematic lines, which
    at DC stand for the drawn devices. Each source carries i_tail, and a
    floating source between them moves the difference over +-span.
    """
    quad = []
    for name in ("xm3", "xm4", "xm5", "xm6"):
        fields = core_device(name)
        quad.append(" ".join(fields[:4] + ["0"] + fields[5:]))
    body = IF_SWEEP.format(half=half, minus_half=-half, quad="\n".join(quad), i_tail=i_tail) + f"""
* DIFFERENTIAL CURRENT, xp LESS xn
idrive xp xn 0

.control
dc idrive {-span / 2:.6g} {span / 2:.6g} {span / IF_POINTS:.6g}
set wr_singlescale
set wr_vecnames
option numdgt=10
let vout = v(ifp) - v(ifn)
wrdata ifsweep.txt vout
.endc
.end
"""
    run_deck(run_dir, "ifsweep", deck("model: quad and load DC sweep", body, header, netlist))
    return read_if_sweep(run_dir)


def read_if_sweep(run_dir):
    """The differential current (twice the floating source's) and the IF voltage of ifsweep.txt."""
    try:
        wave = read_wrdata(Path(run_dir) / "ifsweep.txt", columns=("vout",), min_rows=50, scale="i-sweep")
    except WaveformError as error:
        raise SimulationError(str(error)) from None
    return 2 * wave["i-sweep"], wave["vout"]


def chain_run(run_dir, header, netlist, vdd):
    """The chain deck at the same corner, for the transistors' conversion gain."""
    chain_dir = Path(run_dir) / "chain"
    chain_dir.mkdir(exist_ok=True)
    text = (ROOT / "benches" / "chain.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include cells/diomix.spice\n", "")
    run_deck(chain_dir, "chain", deck(title, body, header, netlist))
    try:
        return bench_figures("chain", chain_dir, vdd)["cg_db"]
    except (ValueError, KeyError) as error:
        raise SimulationError(f"chain: {error}") from None


# MODEL
def evaluate(run_dir, header, netlist, vdd, celsius):
    """Every figure of the model at one corner, with the chain's gain beside it."""
    high, low = gate_waveform(run_dir, header, netlist)
    half = (high.max() - low.min()) / 2
    cross_offset, slope, duty = crossing(high, low)
    a_lo = slope / (2 * np.pi * F_LO)

    # CONVERSION GAIN
    sweep = phase_sweep(run_dir, header, netlist, high, low)
    g = sweep["g"]
    g_on = abs(g[sweep["on"]])
    gm = 2 * g_on
    k_switch = model.switching_factor(g)
    r_load, c_if = model.if_load(sweep["y_if"], F_IF)
    f_pole = model.if_pole(r_load, c_if)
    cg = model.conversion_gain(gm, r_load, k_switch, F_IF, f_pole)

    v_port, v_sp, i_port = sweep["port"]
    c_series, g_in, c_sp = model.input_network(F_RF, v_port, v_sp, i_port)
    divider = model.input_divider(F_RF, c_series, g_in, c_sp)

    # NOISE
    roles = core_roles(netlist)
    op, zdm, z_if, raw = noise_runs(run_dir, header, netlist, half, cross_offset)
    coefficients = {n: abs(model.harmonic(g, -n)) / g_on for n in HARMONICS}
    z_side = 1 / complex(np.mean(sweep["y_if"]))                 # LO-averaged, at the IF

    rf_side = ("source", "transconductor", "switches", "bias")
    s_current = {name: {} for name in rf_side}
    for n in HARMONICS:
        groups = grouped(device_noise(raw[f"on_{n}"]), roles)
        z_low, z_high = abs(zdm[n][0]), abs(zdm[n][1])
        for name in rf_side:
            density = groups.get(name, np.zeros(2))
            s_current[name][n] = (density[0] / z_low ** 2, density[1] / z_high ** 2)
    output = {
        name: abs(2 * z_side) ** 2 * model.folded_noise(s_current[name], coefficients) for name in rf_side
    }
    output["switches_on"] = output.pop("switches")
    source_sidebands = abs(2 * z_side) ** 2 * model.folded_noise({1: s_current["source"][1]}, coefficients)

    if_on = device_noise(raw["if_on"])
    z_on = abs(complex(*z_if["on"])) / 2
    on_groups = grouped(if_on, roles)
    for name in ("load", "cmfb"):
        output[name] = on_groups.get(name, np.zeros(1))[0] * (abs(z_side) / z_on) ** 2
    if sum(1 for density in load_resistor_noise(if_on) if density > 0) < 2:
        raise SimulationError("the load's res_high_po resistors make no noise")

    devices = device_runs(run_dir, header, netlist, op)
    i_tail = devices["sink_id"]
    z_cross = abs(complex(*z_if["cross"])) / 2
    cross = grouped(device_noise(raw["if_cross"]), roles)["switches"][0] / z_cross ** 2
    cross_flicker = grouped(device_flicker(raw["if_cross"]), roles)["switches"][0] / z_cross ** 2
    g_cross = devices["switch_gm"]
    kt = model.BOLTZMANN * model.kelvin(celsius)
    gamma = (cross - cross_flicker) / (16 * kt * g_cross)
    output["switch_thermal"] = model.switch_noise(gamma, abs(z_side), i_tail, a_lo, celsius)
    output["switch_flicker"] = model.switch_flicker(cross_flicker, abs(z_side), i_tail, a_lo, g_cross)
    total = sum(output.values())
    nf = model.nf_dsb_db(total, source_sidebands)

    # LINEARITY
    # The IF side acts on the downconverted current, (2/pi) k_sw of the CG's output.
    # Each intercept is an EMF amplitude at DC, moved to the RF by the input network.
    v_drive, i_out, v_in = dc_sweep(run_dir, header, netlist, half, op["v(ifp)"])
    a1, a3 = model.sweep_cubic(v_drive, i_out)
    h_dc = model.gm_polynomial(v_drive, v_in)[1]
    i_drive, v_out = if_sweep(run_dir, header, netlist, half, i_tail, IF_SWEEP_A)
    b1, b3 = model.sweep_cubic(i_drive, v_out)
    to_if = 2 / np.pi * k_switch * abs(a1)

    def at_rf(amplitude):
        return model.refer_iip3(model.available_dbm(amplitude), h_dc, sweep["h_rf"])

    cg_intercept = model.intercept_amplitude(a1, a3)
    if_intercept = model.intercept_amplitude(b1, b3)
    iip3_frozen = at_rf(model.cascade_intercept(cg_intercept, to_if, if_intercept))

    # The CG and sinks are driven nearest triode while two switches share a side's current, so
    # the cubic term is taken at each gate state across the commutation and weighted by the
    # time that the LO spends there, as the linear term is.
    states = [model.sweep_cubic(v, i) for v, i in commutation_sweeps(run_dir, header, netlist, half, op["v(ifp)"])]
    levels = half * np.array(COMMUTATION_LEVELS)
    c1, c3 = model.commutated_cubic((high - low) / 2, levels, *zip(*states))
    cg_intercept_lo = model.intercept_amplitude(abs(c1), abs(c3))
    iip3 = at_rf(model.cascade_intercept(cg_intercept_lo, to_if, if_intercept))

    # LO FEEDTHROUGH
    sink_sigma = model.current_mismatch(devices["sink_vt_sigma"], devices["sink_gm"] / i_tail)
    quad = model.quad_feedthrough(
        i_tail, math.sqrt(2) * devices["switch_vt_sigma"], duty - 0.5, slope, 1 / F_LO, sweep["z_lo"])
    lo_ft = model.lo_feedthrough(i_tail, sink_sigma, sweep["z_lo"], V_LO, quad_term=quad)

    # TRANSISTORS
    cg_chain = chain_run(run_dir, header, netlist, vdd)
    cg_db = model.db20(cg)

    shares = {name: value / total for name, value in output.items()}
    with open(Path(run_dir) / "noise_contributions.csv", "w") as table:
        table.write("group,share\n")
        for name, share in shares.items():
            table.write(f"{name},{share:.6g}\n")

    return {
        "cg_model_db": cg_db,
        "cg_chain_db": cg_chain,
        "cg_error_db": abs(cg_db - cg_chain),
        "nf_dsb_db": nf,
        "iip3_dbm": iip3,
        "lo_ft_db": model.db20(lo_ft),
        "gm_ms": gm * 1e3,
        "r_load_ohm": r_load,
        "c_if_pf": c_if * 1e12,
        "if_pole_mhz": f_pole / 1e6,
        "k_switch": k_switch,
        "divider_db": model.db20(divider),
        "xp_loss_db": model.db20(gm / (g_in * abs(divider))),
        "r_in_ohm": 1 / g_in,
        "lo_amplitude_v": a_lo,
        "gate_swing_vpp": 2 * half,
        "lo_duty_pct": 100 * duty,
        "tail_ma": i_tail * 1e3,
        "gamma_switch": gamma,
        "switch_id_ratio": devices["switch_id"] / (i_tail / 2),
        "iip3_frozen_dbm": iip3_frozen,
        "iip3_cg_dbm": at_rf(cg_intercept_lo),
        "iip3_cg_frozen_dbm": at_rf(cg_intercept),
        "iip3_if_dbm": at_rf(if_intercept / to_if),
        "if_transresistance_ohm": abs(b1),
        "cg_cubic_sign": math.copysign(1, a3 / a1),
        "if_cubic_sign": math.copysign(1, b3 / b1),
        "sink_mismatch_pct": 100 * sink_sigma,
        "noise_out_nv": math.sqrt(total) * 1e9,
        **{f"share_{name}_pct": 100 * share for name, share in shares.items()},
    }


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python3 -m diomix.modelbench",
        description="Run the model's block simulations and the chain at one corner, and print the figures.")
    parser.parse_args(argv)

    # Print nothing until every figure is in hand and finite.
    try:
        needed = {key: environ.get(key) for key in
                  ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")}
        missing = [key for key, value in needed.items() if not value]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set")
        result = evaluate(
            needed["SIGNOFF_DIR"], needed["SIGNOFF_HEADER"], needed["SIGNOFF_NETLIST"],
            float(needed["SIGNOFF_VDD"]), float(needed["SIGNOFF_TEMP"]))
        bad = [name for name, value in result.items() if not math.isfinite(value)]
        if bad:
            raise SimulationError(f"not finite: {', '.join(bad)}")
    except (SimulationError, ValueError, ZeroDivisionError) as error:
        print(f"diomix.modelbench: {error}", file=sys.stderr)
        return 1

    print("note: the noise figure is an estimate from .noise at frozen LO phases; "
          "ngspice has no periodic noise analysis and its devices are silent in transient")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
