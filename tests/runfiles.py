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


def module(script):
    """bench/NAME.py as the module that signoff runs, bench.NAME."""
    return "bench." + script.removesuffix(".py")


def run_post(script, folder, **settings):
    """Run bench/SCRIPT as signoff does, from the project's root with SIGNOFF_DIR and the corner's settings."""
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.0")
    environment.update({f"SIGNOFF_{key.upper()}": value for key, value in settings.items()})
    return subprocess.run([sys.executable, "-m", module(script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)



def write_decimator_run(folder, words, reset_edge=60, edges=384, valid_after=None,
                        period=781.25e-9, unknown_word=False):
    """sdm_dc_word.vcd as ngspice's eprvcd writes it: clk_dig from 1 us, reset released just
    after edge reset_edge, and one word with valid after each edge counted in valid_after
    (every 64th edge after the reset unless given). Returns the path."""
    start = 1e-6
    if valid_after is None:
        valid_after = list(range(64, edges - reset_edge, 64))
    shown = dict(zip(valid_after, words))
    names = ["clk_dig_in", "reset_in", "valid_out"] + [f"word{i}" for i in range(21, -1, -1)]
    codes = {name: chr(33 + number) for number, name in enumerate(names)}
    events = []
    for n in range(edges):
        edge = start + n * period + 1e-9
        events.append((edge, "clk_dig_in", "1"))
        events.append((edge + period / 2, "clk_dig_in", "0"))
        if n == reset_edge:
            events.append((edge + 20e-9, "reset_in", "0"))
        count = n - reset_edge
        if count in shown:
            events.append((edge + 1e-9, "valid_out", "1"))
            events.append((edge + period + 1e-9, "valid_out", "0"))
            for i in range(22):
                level = "x" if unknown_word else str((shown[count] >> i) & 1)
                events.append((edge + 1e-9, f"word{i}", level))
    lines = ["$date today $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{'1' if name == 'reset_in' else '0'}{codes[name]}" for name in names]
    lines.append("$end")
    last = None
    for time, name, level in sorted(events, key=lambda event: event[0]):
        stamp = round(time * 1e12)
        if stamp != last:
            lines.append(f"#{stamp}")
            last = stamp
        lines.append(f"{level}{codes[name]}")
    path = os.path.join(folder, "sdm_dc_word.vcd")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path
