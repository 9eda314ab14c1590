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


def write_decimator_run(folder, words, reset_edge=60, edges=384, valid_after=None,
                        period=781.25e-9, supply=1.8):
    """sdm_dc_word.txt of the decimator: clk_dig from 1 us, reset released just after edge
    reset_edge, and one word with valid after each edge counted in valid_after (every 64th
    edge after the reset unless given)."""
    start = 1e-6
    if valid_after is None:
        valid_after = list(range(64, edges - reset_edge, 64))
    shown = dict(zip(valid_after, words))
    rows = [[0.0, 0.0, supply, 0.0, 0.0]]
    valid, word = 0.0, 0.0
    for n in range(edges):
        edge = start + n * period
        reset = supply if n <= reset_edge else 0.0
        rows.append([edge, 0.0, reset, valid, word])
        rows.append([edge + 1e-9, supply, reset, valid, word])
        count = n - reset_edge
        valid, word = (1.0, float(shown[count])) if count in shown else (0.0, word)
        rows.append([edge + 2e-9, supply, reset, valid, word])
        if n == reset_edge:
            rows.append([edge + 20e-9, supply, supply, valid, word])
            rows.append([edge + 22e-9, supply, 0.0, valid, word])
            reset = 0.0
        rows.append([edge + period / 2, supply, reset, valid, word])
        rows.append([edge + period / 2 + 1e-9, 0.0, reset, valid, word])
    rows.append([start + edges * period, 0.0, 0.0, valid, word])
    names = ["time", "v(clk_dig)", "v(reset)", "v(valid)", "v(word)"]
    return write_columns(os.path.join(folder, "sdm_dc_word.txt"), names, rows)
