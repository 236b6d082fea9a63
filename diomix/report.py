import math
import sys


def print_figures(prog, compute, environ):
    """Print compute(run_dir)'s figures for the run in SIGNOFF_DIR, as signoff reads them.

    Nothing is printed until every figure is in hand and finite, so that a
    failed run leaves no partial set behind for the sign-off to judge.
    Returns the exit status.
    """
    try:
        run_dir = environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise ValueError("SIGNOFF_DIR is not set")
        result = compute(run_dir)
        bad = [name for name, value in result.items() if not math.isfinite(value)]
        if bad:
            raise ValueError(f"not finite: {', '.join(bad)}")
    except ValueError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
