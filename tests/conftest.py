"""Shared test helpers"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def write_wrdata(path, scale_name, scale, vectors):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) + " " for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in its own folder with one thread, and return the folder."""

    def run(deck, edit=None):
        folder = tmp_path / Path(deck).stem
        folder.mkdir()
        text = (CASES / deck).read_text()
        (folder / deck).write_text(edit(text) if edit else text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, HOME=str(folder))
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
        assert done.returncode == 0, (folder / "run.log").read_text()
        return folder

    return run


@pytest.fixture
def post():
    """Run python3 -m hemla.post with arguments and return (exit code, stdout, stderr)."""

    def run(*arguments, signoff_dir=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        done = subprocess.run([sys.executable, "-m", "hemla.post", *map(str, arguments)], cwd=ROOT,
                              env=environment, capture_output=True, text=True)
        return done.returncode, done.stdout, done.stderr

    return run


def figures(stdout):
    """The 'name = number' lines of a post's output."""
    result = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        result[name.strip()] = float(value)
    return result
