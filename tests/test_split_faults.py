"""Deliberate faults of the drawn-route splitter."""

import os
import shutil
import subprocess
import sys

import pytest

from ixlo.paths import ROOT

TEST = "tests/test_split.py::test_split_and_reference_agree_exactly"

# Each patch under tests/faults/ with the words that the failing test must print
FAULTS = {
    "split_unscaled": "the resistance at a run boundary differs",
    "split_reversed": "the resistance at a run boundary differs",
    "split_cut_dropped": "split holds",
}


def copy_of_tree(folder):
    """The package, its tests and its data in a folder of their own, so a patch never touches this tree."""
    for name in ("ixlo", "tests", "nets", "lib"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    shutil.copy(ROOT / "pyproject.toml", folder / "pyproject.toml")
    return folder


def run_test(tree, home):
    """The one test in the copy, with the copy's package first on the path."""
    environment = {"PYTHONPATH": str(tree), "PATH": os.environ["PATH"], "HOME": str(home)}
    if "PDK_ROOT" in os.environ:
        environment["PDK_ROOT"] = os.environ["PDK_ROOT"]
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", TEST], cwd=tree,
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("fault", FAULTS)
def test_split_fault_is_caught(tmp_path, fault):
    print(f"applying tests/faults/{fault}.patch to a copy and running {TEST} there")
    tree = copy_of_tree(tmp_path / "tree")
    patch = subprocess.run(["patch", "-p1", "-s", "-i", str(tree / "tests" / "faults" / f"{fault}.patch")], cwd=tree,
                           capture_output=True, text=True)
    assert patch.returncode == 0, f"the patch did not apply: {patch.stdout}{patch.stderr}"

    done = run_test(tree, tmp_path)
    print(done.stdout[-600:])
    assert done.returncode == 1, f"{fault}: the test did not fail (exit {done.returncode})"
    assert FAULTS[fault] in done.stdout, f"{fault}: the failure does not say {FAULTS[fault]!r}"


def test_split_test_passes_without_a_fault(tmp_path):
    print(f"the same copy without a patch passes {TEST}")
    tree = copy_of_tree(tmp_path / "tree")
    done = run_test(tree, tmp_path)
    assert done.returncode == 0, done.stdout[-1500:]
