#!/usr/bin/env python3
"""Dasher-Step measurements on ngspice transient data.

The whole-converter benches write their waveforms with `wrdata` (one time column, vector
names in the header) into their run folder; this module turns them into the figures that
the benches print as "name = number".  Every function raises MeasureError when its input
cannot give a figure (missing file, garbled line, too few points, no pump cycle in the
window): a figure that can't be measured is never a zero.

Definitions:
  mean        time average of VOUT over the window (trapezoid on the simulator's steps)
  ripple      max - min of VOUT over the window
  efficiency  output energy / input energy (the benches' meters, in pJ), both between two phi1
              rising edges in the window at which VOUT is most nearly equal (at least 70%
              of the first-to-last stretch apart), so whole pump cycles are counted and no energy
              stored on COUT at the ends is taken as output or input
  undershoot  VOUT just before the step minus the minimum in the span after it
  recovery    last time VOUT is outside vset +/- band in the span after the step, minus
              the step time; 0 when VOUT never leaves the band
  settle      the time from which VOUT stays inside vset +/- band to the end of the run
  decisions   falling edges of the comparator's clock (CMPCLK) in the window, per microsecond:
              10 when every cycle is sampled, fewer when the controller skips cycles
  double pumps  pumps (phi1 rising edges) in the window that start less than 1.5 clock periods
              after the previous one in the window, i.e. in the cycle right after a pump
  pumps in a row  the longest run of pumps in consecutive cycles in the window; 1 when every
              pump stands alone. Neither is given for a window without a pump.
"""
import math
import os
import sys

import numpy as np

TCLK = 100e-9      # the controller's clock period


class MeasureError(Exception):
    """A figure could not be measured from the data given."""


def load_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of name -> numpy array; the first column is 'time'."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file: {path}")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line.strip()[:60]}")
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    names = [h.lower() for h in header]
    names[0] = "time"
    out = {name: data[:, i] for i, name in enumerate(names)}
    t = out["time"]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return out


def _window(t, v, t0, t1):
    """Samples of v on [t0, t1], with interpolated end points."""
    if not (t1 > t0):
        raise MeasureError(f"empty window {t0}..{t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0}..{t1} outside the data {t[0]}..{t[-1]}")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    if len(tw) < 3:
        raise MeasureError("fewer than three points in the window")
    return tw, vw


def integral(t, v, t0, t1):
    tw, vw = _window(t, v, t0, t1)
    return float(np.trapezoid(vw, tw))


def window_mean(t, v, t0, t1):
    return integral(t, v, t0, t1) / (t1 - t0)


def ripple(t, v, t0, t1):
    _, vw = _window(t, v, t0, t1)
    return float(vw.max() - vw.min())


def vmin(t, v, t0, t1):
    _, vw = _window(t, v, t0, t1)
    return float(vw.min())


def rising_edges(t, v, threshold):
    """Times at which v crosses threshold going up (linear interpolation)."""
    below = v < threshold
    idx = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(t, v, threshold):
    """Times at which v crosses threshold going down (linear interpolation)."""
    return rising_edges(t, -v, -threshold)


def energy(t, e, t0, t1):
    """Energy between t0 and t1 from a meter's cumulative trace (its unit)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"span {t0}..{t1} outside the data {t[0]}..{t[-1]}")
    return float(np.interp(t1, t, e) - np.interp(t0, t, e))


def efficiency(t, ein, eout, phi1, threshold, t0, t1, vout=None, span=0.7):
    """Efficiency in percent over whole pump cycles inside [t0, t1], from the benches' energy
    meters (cumulative input and output energy, integrated by the simulator itself).

    With vout, the cycles run between the two phi1 rising edges, at least span of the
    first-to-last stretch apart, at which VOUT is most nearly equal, so the energy stored on
    the output capacitor is the same at both ends and is not counted as output."""
    edges = rising_edges(t, phi1, threshold)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} phi1 rising edge(s) in the window: no whole pump cycle")
    i, j = 0, len(edges) - 1
    if vout is not None:
        v = np.interp(edges, t, vout)
        least = span * (edges[-1] - edges[0])
        pairs = [(abs(v[b] - v[a]), -(edges[b] - edges[a]), a, b)
                 for a in range(len(edges)) for b in range(a + 1, len(edges))
                 if edges[b] - edges[a] >= least]
        _, _, i, j = min(pairs)
    a, b = float(edges[i]), float(edges[j])
    e_in = energy(t, ein, a, b)
    e_out = energy(t, eout, a, b)
    if e_in <= 0:
        raise MeasureError(f"input energy {e_in} is not positive")
    return 100.0 * e_out / e_in, a, b, j - i


def pump_runs(edges):
    """(double pumps, longest run of pumps in consecutive cycles) from phi1 rising edges."""
    if len(edges) == 0:
        raise MeasureError("no phi1 rising edge in the window: no pump to count")
    next_cycle = np.diff(edges) < 1.5 * TCLK
    longest = run = 1
    for joined in next_cycle:
        run = run + 1 if joined else 1
        longest = max(longest, run)
    return int(np.count_nonzero(next_cycle)), longest


def step_metrics(t, v, tstep, vset, band, span):
    """(undershoot in V, recovery in s) for a load step at tstep."""
    if not (t[0] < tstep and tstep + span <= t[-1]):
        raise MeasureError("the step and its span are not inside the data")
    before = t < tstep
    v_before = float(v[before][-1]) if np.any(before) else float(np.interp(tstep, t, v))
    _, vw = _window(t, v, tstep, tstep + span)
    undershoot = v_before - float(vw.min())
    tw, vw = _window(t, v, tstep, tstep + span)
    outside = np.abs(vw - vset) > band
    if not np.any(outside):
        return undershoot, 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(tw) - 1:
        return undershoot, float(tw[-1] - tstep)
    # interpolate the re-entry between the last outside sample and the next one
    ta, tb, va, vb = tw[last], tw[last + 1], vw[last], vw[last + 1]
    edge = vset + band if va > vset else vset - band
    t_in = ta + (edge - va) * (tb - ta) / (vb - va) if vb != va else tb
    return undershoot, float(t_in - tstep)


def settle_time(t, v, vset, band, t_from=0.0):
    """Time (from t_from) after which v stays within vset +/- band to the end of the data."""
    outside = np.abs(v - vset) > band
    if outside[-1]:
        raise MeasureError(f"not inside vset +/- {band*1e3:.0f} mV at the end of the run "
                           f"(last value {v[-1]:.4f} V)")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    ta, tb, va, vb = t[last], t[last + 1], v[last], v[last + 1]
    edge = vset + band if va > vset else vset - band
    t_in = ta + (edge - va) * (tb - ta) / (vb - va) if vb != va else tb
    return float(t_in - t_from)


# bench front ends: print "name = number" lines

def _env_float(name):
    val = os.environ.get(name)
    if val is None:
        raise MeasureError(f"environment variable {name} is not set")
    return float(val)


def _col(d, name):
    if name not in d:
        raise MeasureError(f"column {name} missing; have {sorted(d)}")
    return d[name]


def s9_stress(d):
    """S9B's peak VGS (gate over T2) and VGD (gate over B1) over the whole run, volts"""
    gb = _col(d, "gb")
    return float(max(np.max(gb - _col(d, "t2")), np.max(gb - _col(d, "b1"))))


def bench_reg(d, vset, t0, t1):
    t = d["time"]
    vout = _col(d, "vo")
    ein = _col(d, "ein")
    eout = _col(d, "eout")
    phi1 = _col(d, "phi1")
    vin = _col(d, "vi")
    out = {}
    out["vout_mean_v"] = window_mean(t, vout, t0, t1)
    out["vout_err_mv"] = abs(out["vout_mean_v"] - vset) * 1e3
    out["ripple_mv"] = ripple(t, vout, t0, t1) * 1e3
    out["vout_start_mv"] = float(np.interp(t0, t, vout)) * 1e3
    thr = 0.5 * float(np.median(vin))
    try:
        eff, a, b, n = efficiency(t, ein, eout, phi1, thr, t0, t1, vout)
        out["eff_pct"] = eff
        out["eff_cycles"] = n
        out["pump_rate_mhz"] = n / (b - a) * 1e-6
    except MeasureError as e:
        # light loads may hold fewer than two pumps in the window; efficiency is only a row at 20 uA
        out["eff_note"] = str(e)
    edges = rising_edges(t, phi1, thr)
    edges = edges[(edges >= t0) & (edges <= t1)]
    try:
        out["double_pumps"], out["max_pumps_in_row"] = pump_runs(edges)
    except MeasureError as e:
        out["pumps_note"] = str(e)
    bmin = min(vmin(t, _col(d, "b1"), t0, t1), vmin(t, _col(d, "b2"), t0, t1))
    out["vb_min_mv"] = bmin * 1e3
    falls = falling_edges(t, _col(d, "cmpclk"), thr)
    out["decisions_per_us"] = np.count_nonzero((falls >= t0) & (falls < t1)) / ((t1 - t0) * 1e6)
    out["pin_uw"] = energy(t, ein, t0, t1) / (t1 - t0) * 1e-6
    out["s9_stress_v"] = s9_stress(d)
    return out


def bench_step(d, vset, tstep, span, band):
    t = d["time"]
    vout = _col(d, "vo")
    us, rec = step_metrics(t, vout, tstep, vset, band, span)
    bmin = min(_col(d, "b1").min(), _col(d, "b2").min())
    return {"undershoot_mv": us * 1e3, "recovery_us": rec * 1e6, "vb_min_mv": bmin * 1e3}


def bench_startup(d, vset, band):
    t = d["time"]
    vout = _col(d, "vo")
    st = settle_time(t, vout, vset, band, 0.0)
    bmin = min(_col(d, "b1").min(), _col(d, "b2").min())
    return {"settle_us": st * 1e6, "vb_min_mv": bmin * 1e3, "s9_stress_v": s9_stress(d)}


def bench_quiescent(d, t0, t1):
    """Mean input power over the window, and how many pumps (phi1 rising edges) it holds."""
    t = d["time"]
    thr = 0.5 * float(np.median(_col(d, "vi")))
    edges = rising_edges(t, _col(d, "phi1"), thr)
    pumps = int(np.count_nonzero((edges >= t0) & (edges <= t1)))
    return {"pin_uw": energy(t, _col(d, "ein"), t0, t1) / (t1 - t0) * 1e-6, "pumps": pumps}


def main(argv):
    """.venv/bin/python tools/dsmeas.py BENCH [FILE]; parameters come from SIGNOFF_* variables."""
    if len(argv) < 2:
        print("usage: dsmeas.py reg|main|step|startup|quiescent [file]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[2] if len(argv) > 2 else os.path.join(folder, "wave.dat")
    try:
        d = load_wrdata(path)
        if bench in ("reg", "main"):
            res = bench_reg(d, _env_float("SIGNOFF_VSET"), 0.3e-6, 10.3e-6)
        elif bench == "step":
            res = bench_step(d, _env_float("SIGNOFF_VSET"), 4e-6, 3e-6, 0.025)
        elif bench == "startup":
            res = bench_startup(d, _env_float("SIGNOFF_VSET"), 0.025)
        elif bench == "quiescent":
            res = bench_quiescent(d, 0.3e-6, 10.3e-6)
        else:
            raise MeasureError(f"unknown bench {bench}")
    except MeasureError as e:
        print(f"dsmeas {bench}: {e}", file=sys.stderr)
        return 1
    for k, v in res.items():
        if isinstance(v, str):
            print(f"* {k}: {v}")
        elif math.isfinite(v):
            print(f"{k} = {v:.6g}")
        else:
            print(f"dsmeas {bench}: {k} is not finite", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
