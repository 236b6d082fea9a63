import importlib.util
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generator_reproduces_the_cases():
    built = load_generator().build()
    assert sorted(built) == sorted(path.name for path in CASES.glob("*.txt"))
    for name, text in built.items():
        assert (CASES / name).read_text(encoding="ascii") == text, name


def test_cases_stay_small():
    for path in CASES.glob("*.txt"):
        assert path.stat().st_size < 200_000, path.name
