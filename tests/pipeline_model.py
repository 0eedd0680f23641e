# ==============================================================================
# pipeline_model.py - ideal 1.5-bit pipeline and its converter waves
# ==============================================================================

import math

import numpy as np

VR       = 0.5               # V, refp - refn
LSB      = 1.0 / 1024        # V
STAGES   = 8
RAW_BITS = 18

PERIOD         = 50e-9       # s
HIGH_TIME      = 0.52        # clk duty
EDGE           = 0.1e-9      # s, clk and input transitions
SAMPLE_DELAY   = 0.4e-9      # s, clk falling to the sampling instant
DECISION_DELAY = 0.6e-9      # s, sampling instant to a latched decision
RAW_EDGE       = 0.2e-9      # s
VCM            = 0.6         # V
SHORT_DELAY    = 1.2e-9      # s, clk crossing to the short line's rise
STROBE_LAG     = 0.2e-9      # s, short rise to strobe rise
LINE_RELEASE   = 0.3e-9      # s, next clk crossing to both lines falling
FINE_STEP      = 0.1e-9      # s, time step over 3 ns after each clk crossing
GUARD_LINES    = ["v(xadc.sh1)", "v(xadc.stb1)", "v(xadc.sh2)", "v(xadc.stb2)"]


# ------------------------------------------------------------------------------
# Decisions and codes
# ------------------------------------------------------------------------------

def decide(vin):
    """raw[0..17] of one sample: {H, L} of stages 1 to 8, then the flash {b0, b1}."""
    bits = [0] * RAW_BITS
    residue = vin
    for k in range(1, STAGES + 1):
        high, low = int(residue > VR / 4), int(residue > -VR / 4)
        bits[2 * k - 1], bits[2 * k - 2] = high, low
        residue = 2 * residue - (high + low - 1) * VR

    upper, middle, lower = int(residue > VR / 2), int(residue > 0), int(residue > -VR / 2)
    bits[17], bits[16] = middle, upper ^ middle ^ lower
    return bits


def corrected(bits):
    """Redundant-digit sum of one sample's raw bits."""
    stages = sum((bits[2 * k - 1] + bits[2 * k - 2]) << (9 - k) for k in range(1, STAGES + 1))
    return stages + 2 * bits[17] + bits[16]


def ideal_code(vin):
    return min(max(math.floor(vin / LSB) + 512, 0), 1023)


# ------------------------------------------------------------------------------
# Clock and phase lines
# ------------------------------------------------------------------------------

def clock_wave(crossings, vddd, rises_first=True):
    """PWL corners of clk with its 50% crossings at the given times."""
    wave, level = [(0.0, 0.0 if rises_first else vddd)], rises_first
    for crossing in crossings:
        before, after = (0.0, vddd) if level else (vddd, 0.0)
        wave += [(crossing - EDGE / 2, before), (crossing + EDGE / 2, after)]
        level = not level
    return wave


def line_pair(crossings, vddd, delay=SHORT_DELAY, lag=STROBE_LAG, skip=()):
    """Short and strobe lines of one polarity, firing after the given clk crossings.

    Both rise after a crossing and fall after the next one. lag may be a
    dict of crossing index to lag, and skip lists crossings left out."""
    short, strobe = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, crossing in enumerate(crossings):
        if index in skip:
            continue
        own = lag.get(index, STROBE_LAG) if isinstance(lag, dict) else lag
        rise = crossing + delay
        short += [(rise - RAW_EDGE / 2, 0.0), (rise + RAW_EDGE / 2, vddd)]
        strobe += [(rise + own - RAW_EDGE / 2, 0.0), (rise + own + RAW_EDGE / 2, vddd)]
        if index + 1 < len(crossings):
            fall = crossings[index + 1] + LINE_RELEASE
            short += [(fall - RAW_EDGE / 2, vddd), (fall + RAW_EDGE / 2, 0.0)]
            strobe += [(fall + own - RAW_EDGE / 2, vddd), (fall + own + RAW_EDGE / 2, 0.0)]
    return short, strobe


def fine_grid(crossings, span=3e-9, step=FINE_STEP):
    """Time points that resolve every clk edge the way the guard asks."""
    offsets = np.arange(-EDGE, span + step / 2, step)
    return {float(t) for crossing in crossings for t in crossing + offsets if t > 0}


# ------------------------------------------------------------------------------
# Converter waves
# ------------------------------------------------------------------------------

def converter_waves(vin, warmup, vddd=1.2, tail=8, shown=None, period=PERIOD):
    """Piecewise-linear clk, vsp, vsn and raw waves of the converter bench.

    vin holds the ramp, sampled on falling edges warmup and on. The decisions
    come from vin, while vsp and vsn show `shown` (vin unless given), so a test
    can plant a known error. Returns the vector names and the columns."""
    shown = vin if shown is None else shown

    def falling_edge(index):
        return (index + 1) * period

    count = warmup + len(vin) + tail
    held = [vin[0]] * warmup + list(vin) + [vin[-1]] * tail
    held_shown = [shown[0]] * warmup + list(shown) + [shown[-1]] * tail
    end = falling_edge(count) + period / 4

    # clk starts low, odd stages' lines fire after falling edges and even ones after rising edges
    crossings = []
    for index in range(count + 1):
        fall = falling_edge(index)
        crossings += [fall - HIGH_TIME * period, fall]
    clk = clock_wave(crossings, vddd)
    sh2, stb2 = line_pair(crossings[0::2], vddd)
    sh1, stb1 = line_pair(crossings[1::2], vddd)

    # Input flat for a quarter period either side of each falling edge and
    # sloped between, so a reading at the wrong edge is off.
    diff = [(0.0, held_shown[0])]
    for index in range(count):
        fall = falling_edge(index)
        diff += [(fall - period / 4, held_shown[index]), (fall + period / 4, held_shown[index])]

    # stage k decides k-1 half periods after its sample, the flash as a ninth stage
    decisions = [decide(value) for value in held]
    raw = []
    for bit in range(RAW_BITS):
        stage = bit // 2 + 1
        wave, level = [(0.0, 0.0)], 0.0
        for index, bits in enumerate(decisions):
            change = falling_edge(index) + SAMPLE_DELAY + (stage - 1) * period / 2 + DECISION_DELAY
            new = bits[bit] * vddd
            if change < end and new != level:
                wave += [(change, level), (change + RAW_EDGE, new)]
                level = new
        raw.append(wave)

    lines = [sh1, stb1, sh2, stb2]
    grid = {0.0, end} | {t for wave in [clk, diff] + raw + lines for t, _ in wave if t <= end}
    grid = np.unique(np.round(sorted(grid | {t for t in fine_grid(crossings) if t <= end}), 13))

    def sampled(wave):
        times, values = zip(*wave)
        return np.interp(grid, times, values)

    vdiff = sampled(diff)
    names = ["time", "v(clk)", "v(vsp)", "v(vsn)"] + GUARD_LINES + [f"v(raw{bit})" for bit in range(RAW_BITS)]
    columns = ([grid, sampled(clk), VCM + vdiff / 2, VCM - vdiff / 2] + [sampled(wave) for wave in lines]
               + [sampled(wave) for wave in raw])
    return names, columns


def write_wrdata(path, names, columns):
    """Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_pwl_deck(path, names, columns, data_name="converter.dat"):
    """A deck of PWL sources that makes ngspice write the same waves.

    Nodes inside an instance (v(xadc.sh1)) are driven from a subcircuit
    of that name, so ngspice writes them under the same vector names."""
    top, inner = [], {}
    grid = columns[0]
    for name, column in zip(names[1:], columns[1:]):
        instance, _, node = name[2:-1].rpartition(".")
        pairs = [f"{t:.9e} {v:.6e}" for t, v in zip(grid, column)]
        source = [f"v{node} {node} 0 pwl("] + [f"+ {' '.join(pairs[i:i + 8])}" for i in range(0, len(pairs), 8)]
        (inner.setdefault(instance, []) if instance else top).extend(source + ["+ )"])

    lines = ["* converter waves from PWL sources", ".option num_threads=1"] + top
    for instance, sources in inner.items():
        lines += [f".subckt {instance}_lines"] + sources + [f".ends {instance}_lines", f"{instance} {instance}_lines"]
    lines += [f".tran 0.5n {grid[-1]:.6e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_name} " + " ".join(names[1:]), ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
