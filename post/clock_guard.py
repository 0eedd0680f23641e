#!/usr/bin/env python3
# ==============================================================================
# clock_guard.py - refuses runs that step over clock edges
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

EDGE_WINDOW = 2.5e-9        # s after each clk crossing
STEP_LIMIT  = 0.2e-9        # s, longest time step inside the window
POLARITIES  = ("1", "2")


class GuardError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_table(path, wanted):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    if not path.is_file():
        raise GuardError(f"{path} is missing")
    with path.open() as stream:
        header = [name.lower() for name in stream.readline().split()]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise GuardError(f"{path} lacks the vectors {' '.join(missing)}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise GuardError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise GuardError(f"{path} has {table.shape[0]} rows of {table.shape[1]} values for {len(header)} vectors")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise GuardError(f"{path} holds a value that is not a number, or time runs backwards")
    return {name: table[:, header.index(name)] for name in wanted}


def crossings(time, wave, threshold):
    """Interpolated times at which wave crosses threshold, and whether each rises."""
    above = wave > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    times = time[index] + (threshold - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    return times, above[index + 1]


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def edge_steps(time, edges, window=EDGE_WINDOW, limit=STEP_LIMIT):
    """Longest time step that overlaps the window after any edge. Fails past the limit."""
    if len(edges) == 0:
        raise GuardError("clk has no edges")
    steps = np.diff(time)
    worst, worst_edge = 0.0, edges[0]
    for edge in edges:
        overlap = (time[1:] > edge) & (time[:-1] < edge + window)
        if not np.any(overlap):
            raise GuardError(f"the run ends before the window after the clk edge at {edge * 1e9:.3f} ns")
        longest = np.max(steps[overlap])
        if longest > worst:
            worst, worst_edge = longest, edge
    if worst > limit:
        raise GuardError(f"a time step of {worst * 1e9:.3f} ns within {window * 1e9:g} ns after the clk edge at "
                         f"{worst_edge * 1e9:.3f} ns, over the {limit * 1e9:g} ns that resolves the phase generator")
    return worst


def strobe_order(time, edges, short, strobe, threshold, name):
    """Shortest lag of a strobe rise after its short's rise within one clk half period.

    Between two clk edges a polarity either fires once, short then strobe,
    or not at all, and it fires after every other edge. The first half
    period is start-up and the one after the last edge may be cut short,
    so neither is judged."""
    short_rises, short_up = crossings(time, short, threshold)
    strobe_rises, strobe_up = crossings(time, strobe, threshold)
    short_rises, strobe_rises = short_rises[short_up], strobe_rises[strobe_up]

    lags, fired = [], []
    for start, end in zip(edges[1:-1], edges[2:]):
        shorts = short_rises[(short_rises > start) & (short_rises <= end)]
        strobes = strobe_rises[(strobe_rises > start) & (strobe_rises <= end)]
        if len(shorts) > 1 or len(strobes) > 1 or len(shorts) != len(strobes):
            raise GuardError(f"sh{name} rises {len(shorts)} and stb{name} {len(strobes)} times after the clk edge at "
                             f"{start * 1e9:.3f} ns")
        fired.append(len(shorts) == 1)
        if shorts.size:
            lag = strobes[0] - shorts[0]
            if lag <= 0:
                raise GuardError(f"stb{name} rises {-lag * 1e9:.3f} ns before sh{name} after the clk edge at "
                                 f"{start * 1e9:.3f} ns")
            lags.append(lag)
    pattern = np.array(fired)
    if len(lags) < 2 or np.any(pattern[1:] == pattern[:-1]):
        raise GuardError(f"sh{name} and stb{name} do not fire after every other clk edge")
    return min(lags)


def check(waves, vddd, prefix=""):
    """Worst edge step and shortest strobe lag of one run, in s."""
    time = waves["time"]
    edges, _ = crossings(time, waves["v(clk)"], vddd / 2)
    step = edge_steps(time, edges)
    lag = min(strobe_order(time, edges, waves[f"v({prefix}sh{p})"], waves[f"v({prefix}stb{p})"], vddd / 2, p)
              for p in POLARITIES)
    return step, lag


def vectors(prefix=""):
    return ["time", "v(clk)"] + [f"v({prefix}{line}{p})" for p in POLARITIES for line in ("sh", "stb")]


# ------------------------------------------------------------------------------
# Post step of the plain decks
# ------------------------------------------------------------------------------

def main(names):
    if not names:
        raise GuardError("no data files named")
    folder = os.environ.get("SIGNOFF_DIR")
    vddd = os.environ.get("SIGNOFF_VDDD")
    if not folder or not vddd:
        raise GuardError("SIGNOFF_DIR and SIGNOFF_VDDD must be set")
    try:
        vddd = float(vddd)
    except ValueError:
        raise GuardError("SIGNOFF_VDDD is not a number") from None

    steps, lags = [], []
    for name in names:
        waves = read_table(Path(folder) / name, vectors())
        step, lag = check(waves, vddd)
        steps.append(step)
        lags.append(lag)
    print(f"edge_step_max_ns = {max(steps) * 1e9:.4f}")
    print(f"strobe_lag_min_ns = {min(lags) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except GuardError as error:
        sys.exit(f"clock guard: {error}")
