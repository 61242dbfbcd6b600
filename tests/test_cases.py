import importlib.util
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def test_noise_source_is_its_generator_output():
    spec = importlib.util.spec_from_file_location("noise_pwl", CASES / "noise_pwl.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (CASES / "noise.sp").read_text() == generator.text()
