import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .mixer import GATE_PINS, conversion_gain_db, intercept_dbm, isolation_db, two_tone_levels, worst_of
from .tones import window_mask, window_mean
from .wrdata import read_wrdata

F_LO = 2.4e9

# RF CORE INNER NODES
CORE_XP = "v(xdut.xrf.xopen.xcore.xp)"
CORE_XN = "v(xdut.xrf.xopen.xcore.xn)"
SOURCE_P = "v(xdut.xrf.xopen.sp)"
SOURCE_N = "v(xdut.xrf.xopen.sn)"


@dataclass(frozen=True)
class Bench:
    window: object              # s, the end of the run, or a function of the run parameters
    tones: dict                 # Hz
    columns: tuple
    parameters: tuple = ()      # run parameters (signoff sim --at) that the figures need


# BENCHES
CHAIN = Bench(
    window=100e-9,
    tones={"rf": 2.41e9, "lo": F_LO, "if": 10e6},
    columns=(
        "time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(vcm)", "i(vdd)", "i(vddlo)",
        CORE_XP, CORE_XN, SOURCE_P, SOURCE_N,
    ),
)

IFBW = Bench(
    window=100e-9,
    tones={"rf10": 2.41e9, "rf150": 2.55e9, "lo": F_LO, "if10": 10e6, "if150": 150e6},
    columns=("time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"),
)

ISO = Bench(
    window=20e-9,
    tones={"lo": F_LO},
    columns=("time", "v(lop)", "v(lon)", "v(ifp)", "v(ifn)"),
)

COREISO = Bench(
    window=20e-9,
    tones={"lo": F_LO},
    columns=("time", "v(glp)", "v(gln)", "v(ifp)", "v(ifn)", "v(vcm)"),
)


# LONG RECORDS
TWOTONE = Bench(
    window=500e-9,
    tones={"rf1": 2.41e9, "rf2": 2.412e9, "lo": F_LO},
    columns=("time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"),
    parameters=("pin_dbm",),
)

# The window holds one IF period at least, and never less than the chain's 100 ns.
GAIN_IF = Bench(
    window=lambda parameters: max(100e-9, 1 / parameters["fif"]),
    tones={"lo": F_LO},
    columns=("time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"),
    parameters=("fif",),
)

GAIN_LO = Bench(
    window=100e-9,
    tones={"rf": 2.41e9, "lo": F_LO, "if": 10e6},
    columns=("time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"),
    parameters=("lo_diff",),
)


# FIGURES
def common_mode_error_mv(wave, t0, t1):
    """Mean IF common mode against the vcm pin over the window, as a magnitude in mV."""
    common_mode = window_mean(wave.time, (wave["v(ifp)"] + wave["v(ifn)"]) / 2, t0, t1)
    return abs(common_mode - window_mean(wave.time, wave["v(vcm)"], t0, t1)) * 1e3


def chain_figures(wave, t0, t1, vdd):
    if vdd is None:
        raise ValueError("SIGNOFF_VDD is not set")
    tones = CHAIN.tones
    cg_db = conversion_gain_db(wave, tones["rf"], tones["lo"], t0, t1, tones.values())

    # Means use the samples t0 <= t < t1, whole periods of every tone.
    def mean(values):
        return window_mean(wave.time, values, t0, t1)

    supply = mean(wave["i(vdd)"])
    limiter = mean(wave["i(vddlo)"])

    inside = window_mask(wave.time, t0, t1)
    headroom = worst_of({
        "xp-sp": (wave[CORE_XP] - wave[SOURCE_P])[inside].min(),
        "xn-sn": (wave[CORE_XN] - wave[SOURCE_N])[inside].min(),
    }, "min")
    source = worst_of({
        "sp": wave[SOURCE_P][inside].min(),
        "sn": wave[SOURCE_N][inside].min(),
    }, "min")

    return {
        "cg_db": cg_db,
        "power_mw": -(supply + limiter) * vdd * 1e3,
        "supply_ma": -supply * 1e3,
        "limiter_ma": -limiter * 1e3,
        "vcm_err_mv": common_mode_error_mv(wave, t0, t1),
        "xp_sp_min_v": headroom.value,
        "sp_min_v": source.value,
    }


def ifbw_figures(wave, t0, t1, vdd):
    tones = IFBW.tones
    g10_db = conversion_gain_db(wave, tones["rf10"], tones["lo"], t0, t1, tones.values())
    g150_db = conversion_gain_db(wave, tones["rf150"], tones["lo"], t0, t1, tones.values())
    return {"g10_db": g10_db, "g150_db": g150_db, "flatness_db": abs(g150_db - g10_db)}


def iso_figures(wave, t0, t1, vdd):
    return {"iso_db": isolation_db(wave, ISO.tones["lo"], t0, t1, ISO.tones.values())}


def coreiso_figures(wave, t0, t1, vdd):
    iso_db = isolation_db(wave, COREISO.tones["lo"], t0, t1, COREISO.tones.values(), lo_pins=GATE_PINS)
    return {"iso_db": iso_db, "vcm_err_mv": common_mode_error_mv(wave, t0, t1)}


def twotone_figures(wave, t0, t1, vdd, pin_dbm):
    tones = TWOTONE.tones
    levels = two_tone_levels(wave, tones["rf1"], tones["rf2"], tones["lo"], t0, t1)
    low = intercept_dbm(pin_dbm, levels.fund_low_db, levels.im3_low_db)
    high = intercept_dbm(pin_dbm, levels.fund_high_db, levels.im3_high_db)
    return {
        "fund_low_dbv": levels.fund_low_db,
        "fund_high_dbv": levels.fund_high_db,
        "im3_low_dbv": levels.im3_low_db,
        "im3_high_dbv": levels.im3_high_db,
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "iip3_dbm": worst_of({"low": low, "high": high}, "min").value,
    }


def gain_if_figures(wave, t0, t1, vdd, fif):
    f_lo = GAIN_IF.tones["lo"]
    return {"cg_db": conversion_gain_db(wave, f_lo + fif, f_lo, t0, t1)}


def gain_lo_figures(wave, t0, t1, vdd, lo_diff):
    tones = GAIN_LO.tones
    return {"cg_db": conversion_gain_db(wave, tones["rf"], tones["lo"], t0, t1, tones.values())}


BENCHES = {
    "chain": (CHAIN, chain_figures),
    "ifbw": (IFBW, ifbw_figures),
    "iso": (ISO, iso_figures),
    "coreiso": (COREISO, coreiso_figures),
    "twotone": (TWOTONE, twotone_figures),
    "gain_if": (GAIN_IF, gain_if_figures),
    "gain_lo": (GAIN_LO, gain_lo_figures),
}


# START-UP
# The ratio is taken against the deck's operating point, so it means nothing
# when ngspice fell back to a transient operating point: then no figure.
def startup_figures(log_text):
    if "transient op" in log_text.lower():
        raise ValueError("the operating point fell back to a transient one")
    found = re.findall(r"^ref_ratio_pct = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one ref_ratio_pct line in the log, found {len(found)}")
    try:
        ratio = float(found[0])
    except ValueError:
        raise ValueError(f"ref_ratio_pct {found[0]!r} is not a number") from None
    if not math.isfinite(ratio):
        raise ValueError("ref_ratio_pct is not finite")
    return {"iref_pct": ratio}


def run_parameters(bench, environ):
    """The run parameters that a bench needs, from SIGNOFF_<NAME> as signoff sim --at sets them."""
    if bench not in BENCHES:
        return {}
    parameters = {}
    for name in BENCHES[bench][0].parameters:
        key = f"SIGNOFF_{name.upper()}"
        text = environ.get(key)
        if not text:
            raise ValueError(f"{key} is not set")
        try:
            parameters[name] = float(text)
        except ValueError:
            raise ValueError(f"{key} {text!r} is not a number") from None
    return parameters


def figures(bench, run_dir, vdd=None, parameters=None):
    """Figures of one bench run, read from RUN_DIR/BENCH.txt and measured over its last window."""
    if bench == "startup":
        log = Path(run_dir) / "run.log"
        if not log.is_file():
            raise ValueError(f"{log} is missing")
        return startup_figures(log.read_text(errors="replace"))
    setup, measure = BENCHES[bench]
    parameters = dict(parameters or {})
    missing = [name for name in setup.parameters if name not in parameters]
    if missing:
        raise ValueError(f"run parameter {', '.join(missing)} is not given")
    if not all(math.isfinite(parameters[name]) for name in setup.parameters):
        raise ValueError("a run parameter is not finite")

    wave = read_wrdata(Path(run_dir) / f"{bench}.txt", columns=setup.columns)
    window = setup.window(parameters) if callable(setup.window) else setup.window
    t1 = float(wave.time[-1])
    result = measure(wave, t1 - window, t1, vdd, **{name: parameters[name] for name in setup.parameters})

    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"not finite: {', '.join(bad)}")
    return result


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m diomix.post", description="Print the figures of one bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["startup"])
    args = parser.parse_args(argv)

    # Print nothing until every figure is in hand, so that a failed run
    # leaves no partial set behind for the sign-off to judge.
    try:
        run_dir = environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise ValueError("SIGNOFF_DIR is not set")
        vdd_text = environ.get("SIGNOFF_VDD")
        try:
            vdd = float(vdd_text) if vdd_text else None
        except ValueError:
            raise ValueError(f"SIGNOFF_VDD {vdd_text!r} is not a number") from None
        result = figures(args.bench, run_dir, vdd, run_parameters(args.bench, environ))
    except ValueError as error:
        print(f"diomix.post {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
