import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["akips_bias", "akips_preamp", "akips_disc", "akips_thdac", "akips_peakdet", "akips_bootsw",
         "akips_holdcap", "akips_buffer", "akips_channel"]


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clone") / "akips"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(folder)], check=True)
    return folder


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, *words):
    for index, line in enumerate(lines):
        if any(word in line for word in words):
            return index
    raise AssertionError(f"no command with {' or '.join(words)}")


@pytest.mark.parametrize("target", ["channel", "check"])
def test_readme_command_draws_every_cell_before_it_simulates(clone, target):
    lines = dry_run(clone, target)
    simulation = first(lines, "signoff sim ", "signoff run ")
    for cell in CELLS:
        assert first(lines, f"layout/{cell}.tcl") < simulation, cell


def test_dry_run_fails_for_an_unknown_target(clone):
    result = subprocess.run(["make", "-n", "nokit"], cwd=clone, capture_output=True, text=True)
    assert result.returncode != 0
