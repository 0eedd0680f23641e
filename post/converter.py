#!/usr/bin/env python3
# ==============================================================================
# converter.py - ramp codes through the correction RTL
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import clock_guard

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "roan_correct.sv", ROOT / "post" / "roan_correct_replay.sv"]

LSB           = 1.0 / 1024      # V
MID_CODE      = 511.5
SAMPLES       = 64
RAW_BITS      = 18
LATENCY_EDGES = 11              # code n is registered 5.5 cycles after sample n
PERIOD_SPREAD = 0.1             # largest relative deviation of one clk period
LOW_LEVEL     = 0.25            # raw levels between these fractions of vddd
HIGH_LEVEL    = 0.75            # go to the logic as x
GUARD_PREFIX  = "xadc."


class PostError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PostError(f"{name} is not set")
    return value


def read_config(path):
    if not path.is_file():
        raise PostError(f"{path} is missing")
    config = {}
    for line in path.read_text().splitlines():
        if line.strip():
            name, _, value = line.partition("=")
            config[name.strip()] = value.strip()
    try:
        warmup, samples = int(config["warmup"]), int(config["samples"])
    except (KeyError, ValueError):
        raise PostError(f"{path} does not give warmup and samples as integers") from None
    if warmup < 0 or samples != SAMPLES:
        raise PostError(f"{path}: warmup {warmup} and samples {samples}, expected warmup >= 0 and {SAMPLES} samples")
    return warmup


def read_waves(path):
    wanted = (["time", "v(clk)", "v(vsp)", "v(vsn)"] + [f"v(raw{bit})" for bit in range(RAW_BITS)]
              + clock_guard.vectors(GUARD_PREFIX)[2:])
    try:
        waves = clock_guard.read_table(path, wanted)
    except clock_guard.GuardError as error:
        raise PostError(str(error)) from None
    waves["raw"] = np.stack([waves[f"v(raw{bit})"] for bit in range(RAW_BITS)])
    return waves


# ------------------------------------------------------------------------------
# Clock edges
# ------------------------------------------------------------------------------

def clock_edges(time, clk, threshold):
    """Crossing times of clk through the threshold, and whether each rises."""
    times, rising = clock_guard.crossings(time, clk, threshold)
    if len(times) < 4:
        raise PostError("clk has fewer than two periods")

    periods = np.concatenate([np.diff(times[rising]), np.diff(times[~rising])])
    period = np.median(periods)
    worst = np.max(np.abs(periods / period - 1))
    if worst > PERIOD_SPREAD:
        raise PostError(f"a clk period is {worst:.0%} away from the median {period * 1e9:.3f} ns: an edge is missing")
    return times, rising, period


# ------------------------------------------------------------------------------
# Raw words at the capture edges
# ------------------------------------------------------------------------------

def raw_words(waves, times, rising, vddd):
    """One word per edge, bit 17 first. Odd stages and the flash (pairs 1, 3,
    5, 7, 9) change only on rising edges and even stages only on falling ones,
    so each word keeps the other edge's bits from the word before."""
    levels = np.array([np.interp(times, waves["time"], wave) for wave in waves["raw"]]).T / vddd
    odd_pair = (np.arange(RAW_BITS) // 2) % 2 == 0

    words, word = [], ["x"] * RAW_BITS
    for level, edge_rises in zip(levels, rising):
        for bit in range(RAW_BITS):
            if odd_pair[bit] == edge_rises or not words:
                word[bit] = "1" if level[bit] > HIGH_LEVEL else "0" if level[bit] < LOW_LEVEL else "x"
        words.append("".join(reversed(word)))
    return words


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def replay(folder, times, rising, words, period):
    """Codes and valid just after each rising edge, keyed by the edge's time in ps."""
    first = int(np.argmax(rising))
    edge_ps = np.rint(times * 1e12).astype(np.int64)
    stimulus = folder / "raw_words.txt"
    stimulus.write_text("".join(f"{t} {int(r)} {w}\n" for t, r, w in zip(edge_ps[first:], rising[first:], words[first:])))

    program, codes = folder / "roan_correct_replay.vvp", folder / "replay_codes.txt"
    program.unlink(missing_ok=True)
    codes.unlink(missing_ok=True)
    steps = [["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in SOURCES],
             ["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+codes={codes}",
              f"+period={2 * round(period * 0.5e12)}"]]
    for step in steps:
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise PostError(f"{step[0]} did not start: {error}") from None
        if done.returncode != 0:
            raise PostError(f"{step[0]} failed ({done.returncode}): {(done.stdout + done.stderr).strip()}")
    if not codes.is_file():
        raise PostError("the replay wrote no codes")

    replayed = {}
    for line in codes.read_text().splitlines():
        try:
            edge, code, valid = line.split()
            replayed[int(edge)] = (code, valid)
        except ValueError:
            raise PostError(f"{codes} holds the line '{line}'") from None
    return edge_ps, replayed


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    try:
        vddd = float(environment("SIGNOFF_VDDD"))
    except ValueError:
        raise PostError("SIGNOFF_VDDD is not a number") from None
    warmup = read_config(folder / "converter.cfg")
    waves = read_waves(folder / "converter.dat")

    times, rising, period = clock_edges(waves["time"], waves["v(clk)"], vddd / 2)
    try:
        step, lag = clock_guard.check(waves, vddd, GUARD_PREFIX)
    except clock_guard.GuardError as error:
        raise PostError(f"the run does not resolve the clock: {error}") from None
    words = raw_words(waves, times, rising, vddd)
    edge_ps, replayed = replay(folder, times, rising, words, period)

    # sampling edges and the edges that register their codes
    falling = np.flatnonzero(~rising)
    if len(falling) < warmup + SAMPLES:
        raise PostError(f"clk has {len(falling)} falling edges, the ramp needs {warmup + SAMPLES}")
    sample_edges = falling[warmup:warmup + SAMPLES]
    code_edges = sample_edges + LATENCY_EDGES
    if code_edges[-1] >= len(times):
        raise PostError(f"the run ends before the code of the last sample ({LATENCY_EDGES} clk edges after it)")

    vin_wave = waves["v(vsp)"] - waves["v(vsn)"]
    vin = np.interp(times[sample_edges], waves["time"], vin_wave)

    codes = []
    for sample, edge in enumerate(code_edges):
        code, valid = replayed.get(edge_ps[edge], ("", ""))
        if not code:
            raise PostError(f"the replay has no code for sample {sample}")
        if set(code) - {"0", "1"}:
            raise PostError(f"the code of sample {sample} is unknown ({code})")
        if valid != "1":
            raise PostError(f"valid is {valid} at sample {sample}")
        codes.append(int(code, 2))

    error = np.array(codes) - (vin / LSB + MID_CODE)

    # record
    lines = [f"# ramp codes at {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {os.environ.get('SIGNOFF_VDD', '?')} V,"
             f" {os.environ.get('SIGNOFF_TEMP', '?')} C, seed {os.environ.get('SIGNOFF_SEED') or 'none'}",
             "# sample     vin (V)   code  error (LSB)"]
    lines += [f"{sample:8d} {volts:+11.6f} {code:6d} {round(miss, 3) + 0.0:+12.3f}"
              for sample, (volts, code, miss) in enumerate(zip(vin, codes, error))]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    print(f"max_error_lsb = {np.max(np.abs(error)):.4f}")
    print(f"error_low_lsb = {abs(error[0]):.4f}")
    print(f"error_high_lsb = {abs(error[-1]):.4f}")
    print(f"codes_valid = {len(codes)}")
    print(f"edge_step_max_ns = {step * 1e9:.4f}")
    print(f"strobe_lag_min_ns = {lag * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except PostError as error:
        sys.exit(f"converter post: {error}")
