import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .mixer import GATE_PINS, conversion_gain_db, intercept_dbm, isolation_db, ratio_db, two_tone_levels, worst_of
from .report import print_figures
from .quadrature import I_PINS, Q_PINS, image_rejection_db, quadrature
from .tones import fit_tones, window_mask, window_mean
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


# QUADRATURE BENCHES
# The LO pins carry twice the switching frequency. The IF benches leave its tone out of the
# fit, as the single mixer's leave out the LO harmonics: whole periods keep it orthogonal.
F_LO_IQ = 4.8e9
IQ_CORE_XP = "v(xdut.xrf.xopen.xcore.xp)"
IQ_CORE_XN = "v(xdut.xrf.xopen.xcore.xn)"
IQ_IF = ("v(ifp_i)", "v(ifn_i)", "v(ifp_q)", "v(ifn_q)")

IQ_CHAIN = Bench(
    window=100e-9,
    tones={"rf": 2.41e9, "lo": F_LO, "if": 10e6},
    columns=(
        "time", "v(rfp)", "v(rfn)", *IQ_IF, "v(vcm)", "i(vdd)", "i(vddlo)",
        IQ_CORE_XP, IQ_CORE_XN, SOURCE_P, SOURCE_N,
    ),
)

IQ_BALANCE = Bench(
    window=20e-9,
    tones={"rf": 2.45e9, "lo": F_LO, "if": 50e6},
    columns=("time", "v(rfp)", "v(rfn)", *IQ_IF),
)

IQ_IFBW = Bench(
    window=100e-9,
    tones={"rf10": 2.41e9, "rf150": 2.55e9, "lo": F_LO, "if10": 10e6, "if150": 150e6},
    columns=("time", "v(rfp)", "v(rfn)", *IQ_IF),
)

IQ_ISO = Bench(
    window=20e-9,
    tones={"lo": F_LO, "lo2": F_LO_IQ},
    columns=("time", "v(lo2p)", "v(lo2n)", *IQ_IF),
)


# LONG RECORDS
TWOTONE = Bench(
    window=500e-9,
    tones={"rf1": 2.41e9, "rf2": 2.412e9, "lo": F_LO},
    columns=("time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"),
    parameters=("pin_dbm",),
)

# Quad gates held at a frozen phase: the tones and their products stay at RF on the IF pins.
TWOTONE_FROZEN = Bench(
    window=500e-9,
    tones={"rf1": 2.41e9, "rf2": 2.412e9, "lo": 0.0},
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


def channel_view(wave, pins):
    """The wave with one channel's IF pins under the single mixer's names."""
    plus, minus = pins
    return wave.renamed({plus: "v(ifp)", minus: "v(ifn)"})


def iq_chain_figures(wave, t0, t1, vdd):
    if vdd is None:
        raise ValueError("SIGNOFF_VDD is not set")
    tones = IQ_CHAIN.tones
    pair = quadrature(wave, tones["rf"], tones["lo"], t0, t1, tones.values())

    def mean(values):
        return window_mean(wave.time, values, t0, t1)

    supply = mean(wave["i(vdd)"])
    lo_path = mean(wave["i(vddlo)"])
    inside = window_mask(wave.time, t0, t1)
    headroom = worst_of({
        "xp-sp": (wave[IQ_CORE_XP] - wave[SOURCE_P])[inside].min(),
        "xn-sn": (wave[IQ_CORE_XN] - wave[SOURCE_N])[inside].min(),
    }, "min")
    if_low = worst_of({name: wave[name][inside].min() for name in IQ_IF}, "min")
    common_mode = worst_of({
        "i": common_mode_error_mv(channel_view(wave, I_PINS), t0, t1),
        "q": common_mode_error_mv(channel_view(wave, Q_PINS), t0, t1),
    }, "max")

    return {
        "cg_db": worst_of({"i": pair.gain_i_db, "q": pair.gain_q_db}, "min").value,
        "cg_i_db": pair.gain_i_db,
        "cg_q_db": pair.gain_q_db,
        "gain_error_db": pair.gain_error_db,
        "phase_error_deg": pair.phase_error_deg,
        "image_rejection_db": image_rejection_db(pair.gain_error_db, pair.phase_error_deg),
        "power_mw": -(supply + lo_path) * vdd * 1e3,
        "supply_ma": -supply * 1e3,
        "lo_path_ma": -lo_path * 1e3,
        "vcm_err_mv": common_mode.value,
        "xp_sp_min_v": headroom.value,
        "if_min_v": if_low.value,
    }


def iq_balance_figures(wave, t0, t1, vdd):
    tones = IQ_BALANCE.tones
    pair = quadrature(wave, tones["rf"], tones["lo"], t0, t1, tones.values())
    return {
        "cg_i_db": pair.gain_i_db,
        "cg_q_db": pair.gain_q_db,
        "gain_error_db": pair.gain_error_db,
        "phase_error_deg": pair.phase_error_deg,
        "image_rejection_db": image_rejection_db(pair.gain_error_db, pair.phase_error_deg),
    }


def iq_ifbw_figures(wave, t0, t1, vdd):
    tones = IQ_IFBW.tones
    figures = {}
    for channel, pins in (("i", I_PINS), ("q", Q_PINS)):
        view = channel_view(wave, pins)
        g10 = conversion_gain_db(view, tones["rf10"], tones["lo"], t0, t1, tones.values())
        g150 = conversion_gain_db(view, tones["rf150"], tones["lo"], t0, t1, tones.values())
        figures[f"g10_{channel}_db"] = g10
        figures[f"g150_{channel}_db"] = g150
        figures[f"flatness_{channel}_db"] = abs(g150 - g10)
    figures["flatness_db"] = worst_of(
        {"i": figures["flatness_i_db"], "q": figures["flatness_q_db"]}, "max").value
    return figures


def iq_iso_figures(wave, t0, t1, vdd):
    """The LO pins' 4.8 GHz against the larger of 2.4 and 4.8 GHz on either IF pair."""
    tones = IQ_ISO.tones
    freqs = list(tones.values())
    lo = fit_tones(wave.time, wave["v(lo2p)"] - wave["v(lo2n)"], freqs, t0, t1).at(tones["lo2"])
    figures = {}
    for channel, (plus, minus) in (("i", I_PINS), ("q", Q_PINS)):
        leak = fit_tones(wave.time, wave[plus] - wave[minus], freqs, t0, t1)
        for name in ("lo", "lo2"):
            figures[f"iso_{channel}_{name}_db"] = ratio_db(abs(lo), abs(leak.at(tones[name])), "LO-to-IF isolation")
    figures["iso_db"] = worst_of(figures, "min").value
    return figures


def twotone_figures(wave, t0, t1, vdd, pin_dbm, setup=TWOTONE):
    tones = setup.tones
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


def twotone_frozen_figures(wave, t0, t1, vdd, pin_dbm):
    return twotone_figures(wave, t0, t1, vdd, pin_dbm, setup=TWOTONE_FROZEN)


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
    "twotone_frozen": (TWOTONE_FROZEN, twotone_frozen_figures),
    "gain_if": (GAIN_IF, gain_if_figures),
    "gain_lo": (GAIN_LO, gain_lo_figures),
    "iq_chain": (IQ_CHAIN, iq_chain_figures),
    "iq_balance": (IQ_BALANCE, iq_balance_figures),
    "iq_ifbw": (IQ_IFBW, iq_ifbw_figures),
    "iq_iso": (IQ_ISO, iq_iso_figures),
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

    def compute(run_dir):
        vdd_text = environ.get("SIGNOFF_VDD")
        try:
            vdd = float(vdd_text) if vdd_text else None
        except ValueError:
            raise ValueError(f"SIGNOFF_VDD {vdd_text!r} is not a number") from None
        return figures(args.bench, run_dir, vdd, run_parameters(args.bench, environ))

    return print_figures(f"diomix.post {args.bench}", compute, environ)


if __name__ == "__main__":
    sys.exit(main())
