import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_wrdata(path, scale_name, scale, vectors):
    """Write vectors in the layout of ngspice's wrdata with wr_vecnames and wr_singlescale."""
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
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n")
        np.savetxt(handle, table, fmt="%15.8e", delimiter=" ", newline=" \n")
    return path


def run_post(bench, folder, **environment):
    """Run the post command as signoff does, from the project root."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}

    # OpenBLAS starts one spinning thread per core at import, and the post does no BLAS work
    env.setdefault("OPENBLAS_NUM_THREADS", "1")
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(environment)
    return subprocess.run(
        [sys.executable, "-m", "hulrx.post", bench],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a fresh folder and return that folder."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, so the simulated cases cannot run")

    def run(deck):
        shutil.copy(CASES / deck, tmp_path / deck)
        result = subprocess.run(
            [executable, "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120,
        )
        log = result.stdout + result.stderr
        if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in log.splitlines()):
            pytest.fail(f"ngspice failed on {deck}:\n{log}")
        return tmp_path

    return run


def tone_trace(gain_db, enable=0.1e-6, ready=0.5e-6, end=1.2e-6, step=8e-12, vdd=1.8, edge=100e-12):
    """Synthetic wake-up: EN and READY ramps, and the tone at RFOUT with gain_db(t) over Vs/2."""
    from hulrx import constants

    time = np.arange(round(end / step) + 1) * step

    def ramp(start):
        return vdd * np.clip((time - start) / edge, 0.0, 1.0)

    amplitude = constants.TONE_EMF / 2.0 * 10.0 ** (np.asarray(gain_db(time)) / 20.0)
    rfout = vdd + amplitude * np.sin(2.0 * np.pi * constants.TONE_FREQUENCY * time + 0.4)
    return {"time": time, "v(rfout)": rfout, "v(en)": ramp(enable), "v(ready)": ramp(ready)}


def post_figures(result):
    """Figures of a post run that must succeed, with nothing on stderr."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


def post_failed(result, message):
    """A post run that must fail with message, printing no figure."""
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
