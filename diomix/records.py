import argparse
import csv
import io
import re
import sys
from pathlib import Path

import numpy as np

from .mixer import extrapolated_intercept, line_fit, worst_of
from .post import figures
from .wrdata import read_wrdata

S11_BAND = (0.8e9, 2.5e9)   # Hz, the band of the s11 row
S11_Z0 = 100.0               # ohm, differential reference of the input port
BLOCKS = ("bias", "cmfb", "core", "load", "lolim", "rfin")


class RecordError(ValueError):
    """A run folder that gives no complete record."""


# RUN FOLDERS
def run_header(run_dir):
    """Parameters, seed and netlist of one run, from the deck and cells that signoff wrote."""
    run_dir = Path(run_dir)
    try:
        deck = (run_dir / "run.sp").read_text(errors="replace")
        cells = (run_dir / "cells.spice").read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"{run_dir}: {error.strerror} ({error.filename})") from None

    parameters = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE):
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            continue
    seed = re.search(r"^\.option\s+seed\s*=\s*(\d+)", deck, re.MULTILINE | re.IGNORECASE)
    extracted = re.findall(r"^\*\s*(\w+), extracted\b", cells, re.MULTILINE)
    return {
        "parameters": parameters,
        "seed": int(seed.group(1)) if seed else None,
        "extracted": tuple(sorted(extracted)),
    }


def corner_of(run_dir, tag):
    """Corner name from a run folder named CORNER_TAG_VALUE (tag: a parameter name or "sample")."""
    name = Path(run_dir).name
    marker = f"_{tag}_"
    if marker not in name:
        raise RecordError(f"{run_dir}: folder name has no {marker!r}")
    return name[:name.rindex(marker)]


def run_folders(out_dir, bench):
    runs = sorted(path for path in (Path(out_dir) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise RecordError(f"{out_dir}: no runs of bench {bench}")
    return runs


def bench_runs(out_dir, bench, tag):
    """Every run of bench under out_dir, with its corner, header and figures."""
    runs = []
    for run_dir in run_folders(out_dir, bench):
        header = run_header(run_dir)
        parameters = header["parameters"]
        if "vdd" not in parameters:
            raise RecordError(f"{run_dir}: the deck sets no vdd")
        try:
            result = figures(bench, run_dir, parameters["vdd"], parameters)
        except ValueError as error:
            raise RecordError(f"{run_dir}: {error}") from None
        runs.append({"dir": run_dir, "corner": corner_of(run_dir, tag), **header, "figures": result})
    return runs


def extracted_of(runs):
    """Blocks that every run took extracted; runs that differ give no record."""
    kinds = {run["extracted"] for run in runs}
    if len(kinds) != 1:
        raise RecordError("the runs differ in which blocks are extracted")
    return kinds.pop()


def corner_order(corner):
    """Typical corner first, then the others by name."""
    return (not corner.startswith("tt_"), corner)


def corners_of(runs):
    return list(dict.fromkeys(run["corner"] for run in runs))


# TABLES
def number(value, digits):
    return f"{value:.{digits}f}"


def table(title, header, rows):
    text = io.StringIO()
    text.write(f"# {title}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return text.getvalue()


def title(kind, out_dir, config, bench, corners, extracted):
    if set(extracted) >= set(BLOCKS):
        blocks = "every block extracted (capacitance only)"
    elif extracted:
        blocks = f"{', '.join(extracted)} extracted (capacitance only), other blocks schematic"
    else:
        blocks = "every block schematic"
    return (
        f"python3 -m diomix.records {kind} from {out_dir}: "
        f"signoff sim {config} {bench} at {' '.join(corners)}, {blocks}"
    )


# RECORDS
def twotone_record(out_dir, config, bench="twotone"):
    runs = bench_runs(out_dir, bench, "pin_dbm")
    runs.sort(key=lambda run: (corner_order(run["corner"]), run["parameters"]["pin_dbm"]))
    corners = corners_of(runs)
    name = title(bench, out_dir, config, bench, corners, extracted_of(runs))
    levels = ["fund_low_dbv", "fund_high_dbv", "im3_low_dbv", "im3_high_dbv", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"]
    rows = [
        [run["corner"], number(run["parameters"]["pin_dbm"], 2), *(number(run["figures"][key], 3) for key in levels)]
        for run in runs
    ]
    per_run = table(name, ["corner", "pin_dbm", *levels], rows)

    # SLOPES AND INTERCEPTS
    fit_rows = []
    printed = []
    for corner in corners:
        mine = [run for run in runs if run["corner"] == corner]
        if len(mine) < 2:
            raise RecordError(f"{corner}: two input levels at least are needed for a slope")
        pin = [run["parameters"]["pin_dbm"] for run in mine]

        def column(key):
            return [run["figures"][key] for run in mine]

        fund_slope, _ = line_fit(pin, column("fund_low_dbv"))
        low_slope, _ = line_fit(pin, column("im3_low_dbv"))
        high_slope, _ = line_fit(pin, column("im3_high_dbv"))
        low_in, low_out = extrapolated_intercept(pin, column("fund_low_dbv"), column("im3_low_dbv"))
        high_in, high_out = extrapolated_intercept(pin, column("fund_high_dbv"), column("im3_high_dbv"))
        worst = worst_of({"low": low_in, "high": high_in}, "min")
        oip3 = low_out if worst.name == "low" else high_out
        fit_rows.append([
            corner, number(min(pin), 2), number(max(pin), 2), number(fund_slope, 3), number(low_slope, 3),
            number(high_slope, 3), number(low_in, 3), number(high_in, 3), number(worst.value, 3), number(oip3, 3),
        ])
        printed.append(
            f"{corner}: fundamental slope {fund_slope:.3f}, IM3 slope {low_slope:.3f} (low product) and "
            f"{high_slope:.3f} (high product), IIP3 {low_in:.2f} and {high_in:.2f} dBm, lower {worst.value:.2f} dBm"
        )
    fits = table(name, [
        "corner", "pin_min_dbm", "pin_max_dbm", "fund_slope", "im3_low_slope", "im3_high_slope",
        "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm", "oip3_dbv",
    ], fit_rows)
    return {f"{bench}.csv": per_run, f"{bench}_fit.csv": fits}, printed


def gain_record(kind, parameter, column, scale, out_dir, config):
    runs = bench_runs(out_dir, kind, parameter)
    runs.sort(key=lambda run: (corner_order(run["corner"]), run["parameters"][parameter]))
    name = title(kind, out_dir, config, kind, corners_of(runs), extracted_of(runs))
    rows = [
        [run["corner"], f"{run['parameters'][parameter] * scale:g}", number(run["figures"]["cg_db"], 3)]
        for run in runs
    ]
    printed = [f"{row[0]} {column} {row[1]}: cg_db {row[2]}" for row in rows]
    return {f"{kind}.csv": table(name, ["corner", column, "cg_db"], rows)}, printed


def isolation_record(out_dir, config):
    runs = bench_runs(out_dir, "iso", "sample")
    runs.sort(key=lambda run: (corner_order(run["corner"]), run["seed"] if run["seed"] is not None else -1))
    if any(run["seed"] is None for run in runs):
        raise RecordError("a mismatch run carries no seed")
    name = title("isolation", out_dir, config, "iso", corners_of(runs), extracted_of(runs))
    rows = [
        [run["corner"], run["dir"].name.rsplit("_", 1)[-1], run["seed"], number(run["figures"]["iso_db"], 3)]
        for run in runs
    ]
    worst = worst_of({f"{run['corner']} sample {row[1]}": run["figures"]["iso_db"] for run, row in zip(runs, rows)}, "min")
    printed = [f"{len(runs)} samples, least iso_db {worst.value:.2f} dB ({worst.name})"]
    return {"isolation.csv": table(name, ["corner", "sample", "seed", "iso_db"], rows)}, printed


def s11_curve(path, columns):
    data = read_wrdata(path, columns=columns, scale="frequency")
    return data.time, [data[column] for column in columns]


def band_worst(freqs, values):
    inside = (freqs >= S11_BAND[0] * (1 - 1e-9)) & (freqs <= S11_BAND[1] * (1 + 1e-9))
    if not inside.any():
        raise RecordError("no point of the sweep lies in 0.8 to 2.5 GHz")
    return float(values[inside].max())


def touchstone(freqs, s11, comments):
    """One-port Touchstone text of s11 against the 100 ohm differential reference."""
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="Hz"), s=s11.reshape(-1, 1, 1), z0=S11_Z0,
                           name="diomix_s11")
    network.comments = "\n".join(comments)
    return network.write_touchstone(return_string=True, skrf_comment=False, form="ri")


def touchstone_corners(corners, worst):
    """The typical corner and the two others with the highest in-band S11."""
    typical = [corner for corner in corners if corner.startswith("tt_")]
    others = sorted((corner for corner in corners if not corner.startswith("tt_")), key=lambda corner: -worst[corner])
    return typical + others[:2]


def s11_record(out_dir, config):
    runs = sorted(run_folders(out_dir, "s11_wide"), key=lambda run: corner_order(run.name))
    headers = [run_header(run) for run in runs]
    corners = [run.name for run in runs]
    name = title("s11_wide", out_dir, config, "s11_wide", corners, extracted_of(headers))

    frequencies = None
    curves = {}
    complex_curves = {}
    worst_rows = []
    for run, corner in zip(runs, corners):
        try:
            freqs, (frozen, real, imaginary) = s11_curve(run / "s11_frozen.txt", ("s11_db", "s11_re", "s11_im"))
            cross_freqs, (cross,) = s11_curve(run / "s11_cross.txt", ("s11c_db",))
        except ValueError as error:
            raise RecordError(f"{run}: {error}") from None
        if frequencies is None:
            frequencies = freqs
        if freqs.shape != frequencies.shape or not np.allclose(freqs, frequencies, rtol=1e-6):
            raise RecordError(f"{run}: the sweep differs from the other corners")
        if not np.allclose(cross_freqs, freqs, rtol=1e-6):
            raise RecordError(f"{run}: the two sweeps differ")
        s11 = real + 1j * imaginary
        if not np.allclose(20 * np.log10(np.abs(s11)), frozen, rtol=0, atol=0.01):
            raise RecordError(f"{run}: s11_re and s11_im disagree with s11_db")
        curves[corner] = frozen
        complex_curves[corner] = s11
        worst_rows.append([
            corner,
            number(band_worst(freqs, frozen), 3), number(float(frozen.max()), 3),
            number(band_worst(freqs, cross), 3), number(float(cross.max()), 3),
        ])

    curve_rows = [
        [f"{freq / 1e9:.3f}", *(number(curves[corner][k], 2) for corner in corners)]
        for k, freq in enumerate(frequencies)
    ]
    printed = [
        f"{row[0]}: frozen phase worst {row[1]} dB in 0.8 to 2.5 GHz ({row[2]} dB in 0.5 to 3 GHz), "
        f"crossing {row[3]} dB ({row[4]} dB)"
        for row in worst_rows
    ]
    files = {
        "s11.csv": table(name + ", frozen LO phase", ["freq_ghz", *corners], curve_rows),
        "s11_worst.csv": table(name, [
            "corner", "frozen_band_db", "frozen_wide_db", "crossing_band_db", "crossing_wide_db",
        ], worst_rows),
    }

    worst = {row[0]: float(row[1]) for row in worst_rows}
    for corner in touchstone_corners(corners, worst):
        comments = [
            f"diomix input port rfp-rfn at {corner}, frozen LO phase, 100 ohm differential reference",
            f"generated by {name.split(':')[0]}",
            f"run: {name.split(': ', 1)[1]}",
        ]
        files[f"diomix_s11_{corner}.s1p"] = touchstone(frequencies, complex_curves[corner], comments)
        printed.append(f"{corner}: Touchstone file diomix_s11_{corner}.s1p")
    return files, printed


RECORDS = {
    "twotone": twotone_record,
    "twotone_frozen": lambda out_dir, config: twotone_record(out_dir, config, "twotone_frozen"),
    "gain_if": lambda out_dir, config: gain_record("gain_if", "fif", "if_mhz", 1e-6, out_dir, config),
    "gain_lo": lambda out_dir, config: gain_record("gain_lo", "lo_diff", "lo_diff_v", 1.0, out_dir, config),
    "isolation": isolation_record,
    "s11_wide": s11_record,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diomix.records", description="Write the CSV files of one long record from its run folder.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("out_dir", help="the --out folder of the signoff sim call")
    parser.add_argument("dest", help="folder for the CSV files")
    parser.add_argument("--config", default="benches/records.toml", help="configuration of the call, for the title line")
    args = parser.parse_args(argv)

    try:
        files, printed = RECORDS[args.record](args.out_dir, args.config)
    except ValueError as error:
        print(f"diomix.records {args.record}: {error}", file=sys.stderr)
        return 1

    dest = Path(args.dest)
    dest.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (dest / name).write_text(text)
        print(f"wrote {dest / name}")
    for line in printed:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
