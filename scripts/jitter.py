#!/usr/bin/env python3
# Input, one "key values" line each ('#' starts a comment): carrier HZ, fref HZ, band LOW HIGH, peak_band LOW HIGH
# (inside the band, where the DCO's share of variance is taken), sigma S (error spread at the detector), dco_white W
# and dco_flicker NAME COEFFICIENT EXPONENT at dco_flicker_at HZ (rate of edge time error, 1/Hz), white NAME DENSITY
# SOURCE_TEXT (input-referred edge time, one-sided s^2/Hz, reference and divider needed), h F RE IM (closed-loop
# transfer, rising F).
"""Random jitter of the loop from its linearised transfer and the sources' noise.

Usage: jitter.py INPUT TABLE. Prints "name = value" lines and "# " notes on stdout, and writes the output
phase noise by source against offset to TABLE, with the DCO's free-running phase noise last.
"""

import math
import sys

import numpy


class InputError(Exception):
    pass


SINGLE = {"carrier": 1, "fref": 1, "band": 2, "sigma": 1, "dco_white": 1, "dco_flicker_at": 1, "peak_band": 2}
NEEDED_WHITE = ("reference", "divider")
TAKEN_NAMES = ("dco", "detector", "total", "free_running")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what} '{text}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{what} '{text}' is not finite")
    return value


def positive(text, what):
    value = number(text, what)
    if not value > 0:
        raise InputError(f"{what} '{text}' is not above zero")
    return value


def read_input(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")

    values = {}
    flicker = []
    white = {}
    points = []
    for index, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        key, rest = words[0], words[1:]
        where = f"{path} line {index}"
        try:
            if key in SINGLE:
                if key in values:
                    raise InputError(f"{key} is given twice")
                if len(rest) != SINGLE[key]:
                    raise InputError(f"{key} takes {SINGLE[key]} value(s), got {len(rest)}")
                values[key] = [positive(word, key) for word in rest]
            elif key == "dco_flicker":
                if len(rest) != 3:
                    raise InputError("dco_flicker takes a name, a coefficient and an exponent")
                flicker.append((rest[0], positive(rest[1], "flicker coefficient"),
                                number(rest[2], "flicker exponent")))
            elif key == "white":
                if len(rest) < 3:
                    raise InputError("white takes a name, a density and the source of its value")
                name = rest[0]
                if not name.isidentifier() or name in TAKEN_NAMES or name in white:
                    raise InputError(f"white source name '{name}' is taken or not a plain name")
                white[name] = (positive(rest[1], f"{name} density"), " ".join(rest[2:]))
            elif key == "h":
                if len(rest) != 3:
                    raise InputError("h takes a frequency and the real and imaginary parts of H")
                points.append((positive(rest[0], "frequency"), number(rest[1], "Re H"), number(rest[2], "Im H")))
            else:
                raise InputError(f"unknown key '{key}'")
        except InputError as error:
            raise InputError(f"{where}: {error}")

    for key in SINGLE:
        if key not in values and key not in ("dco_flicker_at", "peak_band"):
            raise InputError(f"{path}: no {key} line")
    if flicker and "dco_flicker_at" not in values:
        raise InputError(f"{path}: no dco_flicker_at line")
    for name in NEEDED_WHITE:
        if name not in white:
            raise InputError(f"{path}: no white {name} line")
    if "peak_band" not in values:
        raise InputError(f"{path}: no peak_band line")
    if len(points) < 2:
        raise InputError(f"{path}: {len(points)} transfer points, two or more are needed")
    frequencies = numpy.array([point[0] for point in points])
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise InputError(f"{path}: the transfer frequencies do not rise")
    low, high = values["band"]
    fref = values["fref"][0]
    if not low < high:
        raise InputError(f"{path}: band {low:g} to {high:g} Hz is empty")
    peak_low, peak_high = values["peak_band"]
    if not peak_low < peak_high:
        raise InputError(f"{path}: peak_band {peak_low:g} to {peak_high:g} Hz is empty")
    if peak_low < low * (1 - 1e-9) or peak_high > high * (1 + 1e-9):
        raise InputError(f"{path}: peak_band {peak_low:g} to {peak_high:g} Hz is not inside the band "
                         f"{low:g} to {high:g} Hz")
    if high > fref / 2 * (1 + 1e-9):
        raise InputError(f"{path}: band reaches {high:g} Hz, past fref/2")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise InputError(f"{path}: the transfer covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                         f"not the band {low:g} to {high:g} Hz")
    return {
        "carrier": values["carrier"][0], "fref": fref, "band": (low, high),
        "peak_band": (peak_low, peak_high), "sigma": values["sigma"][0],
        "dco_white": values["dco_white"][0], "flicker_at": values.get("dco_flicker_at", [1.0])[0],
        "flicker": flicker, "white": white, "frequencies": frequencies,
        "h": numpy.array([complex(point[1], point[2]) for point in points]),
    }


def free_running(data):
    """One-sided density of the ring's edge time error without the loop (s^2/Hz). The rate of edge time
    error integrates to edge time, so its density falls as 1/(2 pi f)^2."""
    f = data["frequencies"]
    rate = numpy.full_like(f, data["dco_white"])
    for _, coefficient, exponent in data["flicker"]:
        rate = rate + coefficient * (data["flicker_at"] / f) ** exponent
    return rate / (2 * math.pi * f) ** 2


def densities(data):
    """One-sided density of the output edge time error by source (s^2/Hz) at the grid frequencies."""
    h2 = numpy.abs(data["h"]) ** 2

    # DCO: the loop removes what it tracks and raises what it overshoots
    result = {"dco": free_running(data) * numpy.abs(1 - data["h"]) ** 2}

    # Detector. The bang-bang detector is taken as its describing-function gain Kbb = sqrt(2/pi)/sigma for a
    # Gaussian error of spread sigma plus a quantisation error q uncorrelated with the error (Bussgang). Its
    # decisions are +-1, so q carries what is left of their unit variance, 1 - 2/pi, white at one sample a
    # reference cycle. Referred to the detector's input through Kbb, this is an edge time noise of variance
    # sigma^2 (pi/2 - 1), which the loop passes as it does the reference. In reference phase that is
    # N^2 |H|^2; in edge time, as here, the factor is |H|^2.
    variance = data["sigma"] ** 2 * (math.pi / 2 - 1)
    result["detector"] = 2 * variance / data["fref"] * h2

    for name, (density, _) in data["white"].items():
        result[name] = density * h2
    return result


def integral(f, density, low, high):
    """Integral of a density over [low, high], each grid interval taken as a power law in f (exact for
    white and 1/f^n shapes), or as a straight line where either end is zero."""
    total = 0.0
    for k in range(len(f) - 1):
        fa, fb = f[k], f[k + 1]
        if fb <= low or fa >= high:
            continue
        sa, sb = density[k], density[k + 1]
        if sa > 0 and sb > 0:
            slope = math.log(sb / sa) / math.log(fb / fa)
            at = lambda x: sa * (x / fa) ** slope
        else:
            at = lambda x: sa + (sb - sa) * (x - fa) / (fb - fa)
            slope = None
        a, b = max(fa, low), min(fb, high)
        va, vb = at(a), at(b)
        if slope is None:
            total += 0.5 * (va + vb) * (b - a)
        elif abs(slope + 1) < 1e-9:
            total += va * a * math.log(b / a)
        else:
            total += va * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def phase_noise_dbc(carrier, density):
    with numpy.errstate(divide="ignore"):
        return 10 * numpy.log10((2 * math.pi * carrier) ** 2 * density / 2)


def main(argv):
    if len(argv) != 3:
        print("usage: jitter.py INPUT TABLE", file=sys.stderr)
        return 2
    try:
        data = read_input(argv[1])
    except InputError as error:
        print(f"jitter.py: {error}", file=sys.stderr)
        return 1

    by_source = densities(data)
    low, high = data["band"]
    f = data["frequencies"]
    squares = {name: integral(f, density, low, high) for name, density in by_source.items()}
    total = sum(squares.values())
    if not (math.isfinite(total) and total > 0):
        print(f"jitter.py: the integral came to {total}", file=sys.stderr)
        return 1

    names = list(by_source)
    carrier = data["carrier"]
    ring = phase_noise_dbc(carrier, free_running(data))
    columns = [f] + [phase_noise_dbc(carrier, sum(by_source.values()))]
    columns += [phase_noise_dbc(carrier, by_source[name]) for name in names]
    columns += [ring]
    try:
        with open(argv[2], "w") as handle:
            handle.write("# output phase noise (dBc/Hz) by source from scripts/jitter.py, nan where a source is nil\n")
            handle.write("# free_running is the ring without the loop and is not part of the total\n")
            handle.write("# offset_hz total " + " ".join(names) + " free_running\n")
            for row in zip(*columns):
                handle.write(" ".join(f"{value:.6g}" if numpy.isfinite(value) else "nan" for value in row) + "\n")
    except OSError as error:
        print(f"jitter.py: cannot write {argv[2]}: {error.strerror}", file=sys.stderr)
        return 1

    print("# estimate from simulated sensitivities and device noise through the linearised loop,"
          " not the jitter of a noiseless run")
    print(f"# integrated from {low / 1e6:g} to {high / 1e6:g} MHz at a carrier of {data['carrier'] / 1e9:g} GHz")
    for name, (density, source) in data["white"].items():
        print(f"# {name}: white edge time density {density:.4g} s^2/Hz, {source}")
    # DCO peaking: where the loop raises the ring's noise most, and the share of its variance there
    peak_low, peak_high = data["peak_band"]
    share = None
    if squares["dco"] > 0:
        inside = numpy.flatnonzero((f >= low) & (f <= high))
        at = inside[numpy.argmax(numpy.abs(1 - data["h"][inside]))]
        dco = phase_noise_dbc(carrier, by_source["dco"][at])
        share = 100 * integral(f, by_source["dco"], peak_low, peak_high) / squares["dco"]
        print(f"# DCO: the loop raises the ring's noise most at {f[at] / 1e6:.3g} MHz, by {dco - ring[at]:.1f} dB "
              f"to {dco:.1f} dBc/Hz against {ring[at]:.1f} dBc/Hz free-running")
        print(f"# DCO: {share:.1f}% of its in-loop variance from {low / 1e6:g} to {high / 1e6:g} MHz "
              f"lies between {peak_low / 1e6:g} and {peak_high / 1e6:g} MHz")
    else:
        print(f"# DCO: no in-loop variance, so no share of it between {peak_low / 1e6:g} and {peak_high / 1e6:g} MHz")
    print(f"rj_ps = {math.sqrt(total) * 1e12:.6g}")
    for name in names:
        print(f"rj_{name}_ps = {math.sqrt(squares[name]) * 1e12:.6g}")
    if share is not None:
        print(f"rj_dco_peak_share_pct = {share:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
