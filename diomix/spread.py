import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")
COLUMNS = ("row", "where", "value", "unit", "netlist")


@dataclass(frozen=True)
class Spread:
    row: str
    corner: str
    unit: str
    netlist: str
    samples: tuple              # sample numbers, ascending
    mean: float
    sigma: float                # sample standard deviation, n - 1
    least: float
    greatest: float


def read_samples(paths):
    """Sampled values of signoff's values.csv files, grouped by row and corner; nominal runs are left out."""
    groups = {}
    for path in paths:
        path = Path(path)
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
                raise ValueError(f"{path}: expected the columns {', '.join(COLUMNS)}")
            for line, record in enumerate(reader, start=2):
                # Rows without samples are judged once at the nominal corner; they carry no spread.
                where = SAMPLE.match(record["where"] or "")
                if not where:
                    if "sample" in (record["where"] or ""):
                        raise ValueError(f"{path}:{line}: {record['where']!r} is not a mismatch sample")
                    continue
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}:{line}: value {record['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{line}: value is not finite")

                key = (record["row"], where["corner"], record["unit"], record["netlist"])
                samples = groups.setdefault(key, {})
                number = int(where["sample"])
                if number in samples:
                    raise ValueError(f"{path}:{line}: sample {number} of {key[0]} at {key[1]} appears twice")
                samples[number] = value
    if not groups:
        raise ValueError("no sampled values")
    return groups


def spreads(groups):
    result = []
    for (row, corner, unit, netlist), samples in sorted(groups.items()):
        if len(samples) < 2:
            raise ValueError(f"{row} at {corner} has a single sample")
        values = list(samples.values())
        result.append(Spread(
            row=row, corner=corner, unit=unit, netlist=netlist,
            samples=tuple(sorted(samples)),
            mean=statistics.fmean(values),
            sigma=statistics.stdev(values),
            least=min(values),
            greatest=max(values),
        ))
    return result


def sample_range(numbers):
    if list(numbers) == list(range(numbers[0], numbers[-1] + 1)):
        return f"{numbers[0]}-{numbers[-1]}"
    return ",".join(str(number) for number in numbers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diomix.spread",
                                     description="Mean, sigma and range of sampled rows in signoff values.csv files.")
    parser.add_argument("values", nargs="+", help="values.csv files of signoff sim --samples runs")
    args = parser.parse_args(argv)
    try:
        result = spreads(read_samples(args.values))
    except (OSError, ValueError) as error:
        print(f"diomix.spread: {error}", file=sys.stderr)
        return 1

    print("| Row | Corner | Netlist | Samples | Mean | Sigma | Least | Greatest | Unit |")
    print("|---|---|---|---|---|---|---|---|---|")
    for item in result:
        print(f"| {item.row} | {item.corner} | {item.netlist} | {sample_range(item.samples)} "
              f"| {item.mean:.4g} | {item.sigma:.3g} | {item.least:.4g} | {item.greatest:.4g} | {item.unit} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
