#!/usr/bin/env python3
import argparse
import csv
import io
import sys
from pathlib import Path

import matplotlib
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

plt.rcParams.update({"axes.titlesize": 10, "axes.labelsize": 9, "xtick.labelsize": 8, "ytick.labelsize": 8})

DOC = Path(__file__).resolve().parent
GENERATOR = "doc/plots.py"

SIZE = (6.4, 4.0)           # inches at 100 dpi
DPI = 100
S11_LIMIT_DB = -8.0
S11_BAND_GHZ = (0.8, 2.5)
ISOLATION_LIMIT_DB = 35.0


class PlotError(Exception):
    """A record that is missing or cannot be plotted."""


class Folders:
    records = DOC / "records"
    out = DOC


# RECORD FILES
def read_record(name):
    """Title line and rows of doc/records/NAME, each row a dict of strings."""
    path = Folders.records / name
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path.name}: no title line")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        raise PlotError(f"{path.name}: no rows")
    return lines[0].lstrip("# "), rows


def values(rows, key, name):
    try:
        return [float(row[key]) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{name}: column {key!r} is missing or not a number") from None


def netlist_words(title):
    if "every block extracted" in title:
        return "extracted blocks"
    return "extracted core" if "core extracted" in title else "schematic"


# FIGURES
def new_figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def save(figure, name, sources):
    caption = f"{GENERATOR} from " + ", ".join(f"doc/records/{source}" for source in sources)
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = Folders.out / name

    # A palette of 128 colours keeps the busiest plot near half its RGBA size.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Source", caption)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, pnginfo=info, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# PLOTS
def plot_gain_if():
    title, rows = read_record("gain_if.csv")
    freqs = values(rows, "if_mhz", "gain_if.csv")
    gain = values(rows, "cg_db", "gain_if.csv")
    figure, axes = new_figure()
    axes.semilogx(freqs, gain, "o-", color="C0")
    axes.set_xlabel("IF (MHz), LO at 2.4 GHz")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title(f"Conversion gain against IF, {rows[0]['corner']}, -30 dBm RF, {netlist_words(title)}")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, "plot_gain_if.png", ["gain_if.csv"])


def plot_gain_lo():
    title, rows = read_record("gain_lo.csv")
    amplitude = values(rows, "lo_diff_v", "gain_lo.csv")
    gain = values(rows, "cg_db", "gain_lo.csv")
    figure, axes = new_figure()
    axes.plot(amplitude, gain, "o-", color="C0")
    axes.axvline(0.6, color="0.5", linestyle=":", label="0.6 V of the chain bench")

    # The limiter makes the gain nearly flat, so the axis spans 2 dB at least.
    middle = (max(gain) + min(gain)) / 2
    half = max(1.0, (max(gain) - min(gain)) / 2 + 0.2)
    axes.set_ylim(middle - half, middle + half)
    axes.set_xlabel("LO amplitude at lop-lon (V peak differential)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title(f"Conversion gain against LO amplitude, {rows[0]['corner']}, {netlist_words(title)}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, "plot_gain_lo.png", ["gain_lo.csv"])


def plot_s11():
    title, rows = read_record("s11.csv")
    freqs = values(rows, "freq_ghz", "s11.csv")
    corners = [key for key in rows[0] if key != "freq_ghz"]
    figure, axes = new_figure()
    axes.axvspan(*S11_BAND_GHZ, color="C2", alpha=0.08, label="0.8 to 2.5 GHz")
    for index, corner in enumerate(corners):
        axes.plot(freqs, values(rows, corner, "s11.csv"), color=f"C{index}", linewidth=1.2, label=corner)
    axes.axhline(S11_LIMIT_DB, color="red", linestyle="--", linewidth=1, label="limit -8 dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title(f"Input S11 at a frozen LO phase, {netlist_words(title)}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    save(figure, "plot_s11.png", ["s11.csv"])


def plot_twotone():
    title, rows = read_record("twotone.csv")
    _, fits = read_record("twotone_fit.csv")
    figure, panels = plt.subplots(1, len(fits), figsize=SIZE, dpi=DPI, sharey=True, squeeze=False)
    for axes, fit in zip(panels[0], fits):
        corner = fit["corner"]
        mine = [row for row in rows if row["corner"] == corner]
        if not mine:
            raise PlotError(f"twotone.csv: no rows at {corner}")
        pin = values(mine, "pin_dbm", "twotone.csv")
        iip3 = float(fit["iip3_dbm"])
        oip3 = float(fit["oip3_dbv"])
        low_is_worse = float(fit["iip3_low_dbm"]) <= float(fit["iip3_high_dbm"])
        fund_key = "fund_low_dbv" if low_is_worse else "fund_high_dbv"

        axes.plot(pin, values(mine, fund_key, "twotone.csv"), "o", color="C0", label="fundamental")
        axes.plot(pin, values(mine, "im3_low_dbv", "twotone.csv"), "s", color="C3", label="IM3, 8 MHz")
        axes.plot(pin, values(mine, "im3_high_dbv", "twotone.csv"), "^", color="C1", label="IM3, 14 MHz")

        span = [min(pin) - 5, max(iip3, max(pin)) + 5]
        axes.plot(span, [x - iip3 + oip3 for x in span], color="C0", linewidth=1, label="1:1 fit")
        axes.plot(span, [3 * (x - iip3) + oip3 for x in span], color="C3", linewidth=1, label="3:1 fit")
        axes.plot([iip3], [oip3], "kx")
        axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, oip3), textcoords="offset points", xytext=(-70, 8), fontsize=8)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("Input per tone (dBm available)")
        axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("IF output per tone (dBV, differential peak)")
    panels[0][0].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Two-tone test, 2.410 and 2.412 GHz, {netlist_words(title)}", fontsize=10)
    save(figure, "plot_twotone.png", ["twotone.csv", "twotone_fit.csv"])


def plot_isolation():
    title, rows = read_record("isolation.csv")
    samples = values(rows, "sample", "isolation.csv")
    iso = values(rows, "iso_db", "isolation.csv")
    figure, axes = new_figure()
    axes.bar(samples, iso, color="C0", width=0.6)
    axes.axhline(ISOLATION_LIMIT_DB, color="red", linestyle="--", linewidth=1, label="limit 35 dB")
    axes.set_xticks(samples)
    axes.set_ylim(0, max(100.0, max(iso) + 10))
    axes.tick_params(axis="x", labelsize=7)
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("LO-to-IF isolation (dB)")
    axes.set_title(f"LO-to-IF isolation, {rows[0]['corner']}, {len(iso)} samples, {netlist_words(title)}")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, "plot_isolation.png", ["isolation.csv"])


def plot_noise():
    _, rows = read_record("noise_contributions.csv")
    groups = [row.get("group") or "" for row in rows]
    if not all(groups):
        raise PlotError("noise_contributions.csv: a row has no group")
    share = values(rows, "share", "noise_contributions.csv")
    figure, axes = new_figure()
    axes.barh(groups, share, color="C0")
    axes.invert_yaxis()
    axes.set_xlabel("Share of the output noise at 10 MHz, source included")
    axes.set_title("Noise at tt_027C_1v80, model estimate (frozen LO phases)")
    axes.grid(True, axis="x", alpha=0.3)
    save(figure, "plot_noise.png", ["noise_contributions.csv"])


PLOTS = {
    "gain_if": plot_gain_if,
    "gain_lo": plot_gain_lo,
    "s11": plot_s11,
    "twotone": plot_twotone,
    "isolation": plot_isolation,
    "noise": plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots in doc/ from doc/records/*.csv.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"one of {', '.join(PLOTS)}; default: every plot")
    parser.add_argument("--records", type=Path, default=Folders.records, help="folder of the record CSV files")
    parser.add_argument("--out", type=Path, default=Folders.out, help="folder for the PNG files")
    args = parser.parse_args(argv)
    Folders.records = args.records
    Folders.out = args.out
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    # The noise record comes from the model. Without it the default run names the
    # plot it did not make, and a run that asks for it fails.
    chosen = args.plots or list(PLOTS)
    if not args.plots and not (Folders.records / "noise_contributions.csv").is_file():
        chosen.remove("noise")
        print(f"plot_noise.png not made: {Folders.records / 'noise_contributions.csv'} does not exist")

    failed = False
    for name in chosen:
        try:
            PLOTS[name]()
        except PlotError as error:
            print(f"plot {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
