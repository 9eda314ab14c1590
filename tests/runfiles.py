"""Synthetic wrdata files and runs of the post scripts, shared by the tests."""

import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def write_columns(path, names, rows):
    """An ngspice wrdata file as written with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return path


def run_post(script, folder, **settings):
    """Run bench/SCRIPT as signoff does, with SIGNOFF_DIR and the corner's settings."""
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.0")
    environment.update({f"SIGNOFF_{key.upper()}": value for key, value in settings.items()})
    return subprocess.run([sys.executable, os.path.join(ROOT, "bench", script)],
                          env=environment, capture_output=True, text=True)
