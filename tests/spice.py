"""ngspice runs for the tests: a deck written to a folder, run in batch, its wrdata output read back."""

import shutil
import subprocess

import numpy as np
import pytest


def run_ngspice(deck_text, folder, output, timeout=180):
    """Run deck_text in folder and return the rows of output, with repeated time points dropped.

    Anything that keeps the deck from giving usable data fails the calling test.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this deck cannot run")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{log[-2000:]}")
    path = folder / output
    if not path.exists():
        pytest.fail(f"ngspice wrote no {output}:\n{log[-2000:]}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        pytest.fail(f"{output} holds no usable data")
    keep = np.concatenate((np.diff(data[:, 0]) > 0, [True]))
    return data[keep]
