"""Dasher-Step behavioural model: the converter cycle by cycle, from block figures.

Each 100 ns cycle starts at the CLK falling edge, where the comparator samples FB = r * VOUT.
It decides `below` when

    r * v + n < VREF + Vos                                  (r tap ratio, Vos offset, n noise)

and a decision of `below` grants one pump in the CLK-high phase that follows. The controller
(rule "none", the RTL's) samples every cycle. Two rules that skip decisions are kept for
comparison: "postpump" keeps k in 0..3, the cycles s still to skip and a flag f, "the next
sample is the first after a pump's skip" (reset: k = s = 0, f = 1); a cycle is sampled when
s = 0, and

    skipped:         s' = s - 1    k' = k                          f' = (s' = 0)
    sampled, below:  s' = k        k' = max(k - 1, 0) if f else k   f' = (s' = 0)
    sampled, above:  s' = 0        k' = min(k + 1, 3) if f else k   f' = 0

so each pump is followed by k skipped cycles (three at most), and the first sample after them
moves k down when it pumps and up when it does not. "longrun" (the controller before) samples
every cycle until ABOVE_RUN decisions of `above` in a row; from then on SKIPS cycles are
skipped before each sample until a sample decides `below`. A skipped cycle holds the
comparator in reset and masks the grant.

A pump starts from the parked state and delivers the charge packet

    q(v) = q_lo + b * (v - v_lo),   b = (q_hi - q_lo) / (v_hi - v_lo) < 0

measured with VOUT held at v_lo and v_hi (incomplete settling through the switches is in the
measured packet). VOUT rises by half the packet while it flows, so the packet at a start value v
is Q = q(v) / (1 - b / (2 C)), of which the share k1 arrives in phase 1 at the charge centroid
t1 after the GCLK rise and the rest in phase 2 at t2. C is the capacitance at VOUT with the
stage parked (COUT, the flying capacitors' parked share, the switches). Between the steps VOUT
falls at (I_load + I_leak + I_div) / C.

The input energy of a cycle is the comparator's energy a decision when the cycle is sampled,
the controller's idle power, the static power at VIN, and for a pump the controller's energy a
pump (its grant, the skip after it and the first sample's event), the stage's input charge
times VIN and the drivers' energy. The controller's two figures are those of the RTL's rule;
the other rules are modelled with the same controller, so they compare the decisions. The load is what the bench's sink draws at its reference (a copy gain near 1) plus its
inverter chain; the output energy is that current times VOUT integrated over time. The
packet's output impedance at 10 MHz is R_out = -1 / (f * b).
"""
import math

import numpy as np

FCLK = 10e6
T = 1.0 / FCLK
VREF = 0.30
RULE = "none"
KMAX = 3          # postpump: most cycles skipped after a pump
ABOVE_RUN = 8     # longrun: decisions of `above` in a row before the first skip
SKIPS = 3         # longrun: cycles skipped before each sample

REQUIRED = [
    "vin", "vset",
    "stage.cnode_pf", "stage.pump_lo_pc", "stage.pump_hi_pc", "stage.ph1_frac",
    "stage.t1_ns", "stage.t2_ns", "stage.qin_lo_pc", "stage.qin_hi_pc", "stage.edrv_pj",
    "stage.ileak_ua", "stage.istat_stage_ua", "stage.istat_drv_ua",
    "divider.ratio", "divider.idiv_ua",
    "comp.offset_mv", "comp.energy_pj", "comp.noise_uv",
    "load.sink_gain", "load.ichain_ua",
]
# the controller's power: efficiency only
REQUIRED_POWER = ["ctrl.pidle_uw", "ctrl.ppump_uw"]
PUMP_PERIOD = 9   # model/decks/ctrl.sp: cycles a pump in its pump window
# the mismatch sigmas: the yield's draws only
REQUIRED_MISMATCH = ["divider.ratio_sigma", "comp.offset_sigma_mv"]


class ModelError(Exception):
    """The model cannot give a figure from the parameters it was given."""


class PostPump:
    """Skips k cycles after each pump; the first sample after the skip steps k."""

    def __init__(self, n):
        self.k = np.zeros(n, dtype=int)
        self.s = np.zeros(n, dtype=int)
        self.first = np.ones(n, dtype=bool)

    def sampled(self):
        return self.s == 0

    def full_rate(self, sampled):
        """Cycles at the controller's sampling power; the others at its skipping power."""
        return sampled

    def next(self, sampled, below):
        above = sampled & ~below
        s = np.where(below, self.k, np.where(above, 0, self.s - 1))
        k = np.where(sampled & self.first, np.clip(self.k + np.where(below, -1, 1), 0, KMAX),
                     self.k)
        self.s, self.k, self.first = s, k, (s == 0) & ~above


class LongRun:
    """Skips SKIPS cycles of every SKIPS + 1 after ABOVE_RUN decisions of `above` in a row."""

    def __init__(self, n):
        self.run = np.zeros(n, dtype=int)       # cycles since the last `below`

    def sampled(self):
        return (self.run < ABOVE_RUN) | ((self.run - ABOVE_RUN) % (SKIPS + 1) == SKIPS)

    def full_rate(self, sampled):
        return self.run < ABOVE_RUN

    def next(self, sampled, below):
        self.run = np.where(below, 0, self.run + 1)


class EveryCycle:
    """Samples every cycle."""

    def __init__(self, n):
        self.n = n

    def sampled(self):
        return np.ones(self.n, dtype=bool)

    def full_rate(self, sampled):
        return sampled

    def next(self, sampled, below):
        pass


RULES = {"postpump": PostPump, "longrun": LongRun, "none": EveryCycle}


class Converter:
    """The converter's parameters at one corner and range, in SI units."""

    def __init__(self, table, power=True, mismatch=True):
        """Without power, the table may lack the controller's power and the model gives no
        efficiency (the mean output, the ripple and the yield do not depend on it). Without
        mismatch, it may lack the sigmas, and the model draws no yield."""
        self.power = power
        self.mismatch = mismatch
        missing = [k for k in REQUIRED + (REQUIRED_POWER if power else [])
                   + (REQUIRED_MISMATCH if mismatch else []) if k not in table]
        if missing:
            raise ModelError(f"parameter table lacks {', '.join(missing)}")
        g = table.get
        self.vin = g("vin")
        self.vset = g("vset")
        self.v_lo, self.v_hi = self.vset - 0.01, self.vset + 0.01
        self.c = g("stage.cnode_pf") * 1e-12
        self.q_lo = g("stage.pump_lo_pc") * 1e-12
        self.q_hi = g("stage.pump_hi_pc") * 1e-12
        self.b = (self.q_hi - self.q_lo) / (self.v_hi - self.v_lo)
        self.k1 = g("stage.ph1_frac")
        self.t1 = g("stage.t1_ns") * 1e-9
        self.t2 = g("stage.t2_ns") * 1e-9
        self.qin_lo = g("stage.qin_lo_pc") * 1e-12
        self.qin_hi = g("stage.qin_hi_pc") * 1e-12
        self.e_drv = g("stage.edrv_pj") * 1e-12
        self.i_out_static = (g("stage.ileak_ua") + g("divider.idiv_ua")) * 1e-6
        self.p_static = self.vin * (g("stage.istat_stage_ua") + g("stage.istat_drv_ua")) * 1e-6
        self.ratio = g("divider.ratio")
        self.ratio_sigma = g("divider.ratio_sigma") if mismatch else math.nan
        self.offset = g("comp.offset_mv") * 1e-3
        self.offset_sigma = g("comp.offset_sigma_mv") * 1e-3 if mismatch else math.nan
        self.e_cmp = g("comp.energy_pj") * 1e-12
        # comparator noise, referred to FB from its figure at VOUT
        self.noise = g("comp.noise_uv") * 1e-6 * self.ratio
        # controller: its idle power in every cycle, and a pump's extra energy (the grant, the
        # skip after it and the first sample's event) from its window of a pump every nine
        # cycles; the other rules are given the same controller
        p_idle, p_pump = ((g(k) * 1e-6 if power else math.nan) for k in REQUIRED_POWER)
        self.p_skip = p_idle
        self.p_sample = p_idle
        self.e_grant = max(0.0, (p_pump - p_idle) * PUMP_PERIOD * T) if power else math.nan
        self.sink_gain = g("load.sink_gain")
        self.i_chain = g("load.ichain_ua") * 1e-6
        self._check()

    def _check(self):
        if not self.b < 0:
            raise ModelError(f"the packet does not fall with VOUT (slope {self.b:.3g} C/V)")
        if not 0 < self.k1 < 1:
            raise ModelError(f"phase-1 share {self.k1} outside 0..1")
        if not 0 < self.t2 - T / 2 < T / 2 + self.t1:
            raise ModelError(f"phase-2 charge at {self.t2 * 1e9:.1f} ns after the GCLK rise does "
                             "not land between the next sample and the next pump")
        if not self.c > 0:
            raise ModelError("no capacitance at VOUT")

    @property
    def rout(self):
        """Output impedance of the pumping stage at 10 MHz, ohm."""
        return -1.0 / (FCLK * self.b)

    @property
    def voc(self):
        """VOUT at which a pump delivers no charge."""
        return self.v_lo - self.q_lo / self.b

    def packet(self, v):
        return (self.q_lo + self.b * (v - self.v_lo)) / (1.0 - self.b / (2.0 * self.c))

    def q_in(self, v):
        return self.qin_lo + (self.qin_hi - self.qin_lo) * (v - self.v_lo) / (self.v_hi - self.v_lo)

    def simulate(self, iload, cycles=4000, warm=400, offset=None, ratio=None, noise=False,
                 seed=1, rule=RULE):
        """Mean output, ripple, efficiency, pump and decision rates at a load current under a
        controller rule (RULES), with the pumps in the cycle right after a pump per simulated
        cycle (double_pumps) and the longest run of skipped cycles (max_skip_in_row).

        offset and ratio may be arrays (one entry a draw); the figures are then arrays too."""
        if rule not in RULES:
            raise ModelError(f"no controller rule {rule!r}: the rules are {', '.join(RULES)}")
        offset = np.atleast_1d(self.offset if offset is None else offset).astype(float)
        ratio = np.atleast_1d(self.ratio if ratio is None else ratio).astype(float)
        offset, ratio = np.broadcast_arrays(offset, ratio)
        n = len(offset)
        rng = np.random.default_rng(seed)
        ctrl = RULES[rule](n)
        i_out = iload * self.sink_gain + self.i_chain
        s = -(i_out + self.i_out_static) / self.c

        vtrip = (VREF + offset) / ratio
        v = vtrip + 0.5 * self.packet(vtrip) / self.c
        q2_due = np.zeros(n)
        tally = Tally(n)
        for cycle in range(warm + cycles):
            sampled = ctrl.sampled()
            fb = ratio * v
            if noise:
                fb = fb + self.noise * rng.standard_normal(n)
            below = sampled & (fb < VREF + offset)
            v_start = v + s * T / 2 + q2_due / self.c      # VOUT at this cycle's GCLK rise
            q = np.where(below, self.packet(v_start), 0.0)
            if cycle >= warm:
                tally.add(*self._swing(v, s, q2_due, q),
                          self._energy(sampled, ctrl.full_rate(sampled), below, v_start),
                          sampled, below)
            tally.pumped = below
            ctrl.next(sampled, below)
            v = v + s * T + q2_due / self.c + self.k1 * q / self.c
            q2_due = (1.0 - self.k1) * q
        if np.any(tally.pumps == 0):
            raise ModelError(f"no pump in {cycles} cycles at {iload * 1e6:g} uA")
        span = cycles * T
        return {"mean": tally.area / span, "ripple": tally.vmax - tally.vmin,
                "eff": i_out * tally.area / tally.e_in, "pump_rate": tally.pumps / span,
                "sample_rate": tally.samples / span, "double_pumps": tally.doubles / cycles,
                "max_skip_in_row": tally.max_skip}

    def _swing(self, v, s, q2_due, q):
        """VOUT's integral over a cycle that starts at v, and its highest and lowest values:
        it falls at s, steps by the last pump's phase-2 charge at ta and by this pump's
        phase-1 charge at tb."""
        c, ta, tb = self.c, self.t2 - T / 2, T / 2 + self.t1
        v_a = v + s * ta                          # just before phase 2 of the last pump
        v_b = v + s * tb + q2_due / c             # just before phase 1 of this pump
        v_next = v + s * T + q2_due / c + self.k1 * q / c
        area = v * T + s * T * T / 2 + q2_due / c * (T - ta) + self.k1 * q / c * (T - tb)
        hi = np.maximum.reduce([v, v_a + q2_due / c, v_b + self.k1 * q / c])
        lo = np.minimum.reduce([v_a, v_b, v_next])
        return area, hi, lo

    def _energy(self, sampled, full_rate, below, v_start):
        """Input energy of a cycle: a decision, the controller at its sampling or skipping
        power, the static power, and for a pump the grant, the stage's charge and the drivers."""
        return (self.e_cmp * sampled
                + (np.where(full_rate, self.p_sample, self.p_skip) + self.p_static) * T
                + np.where(below, self.e_grant + self.vin * self.q_in(v_start) + self.e_drv, 0.0))


class Tally:
    """Sums and extremes over the simulated cycles, one entry a draw."""

    def __init__(self, n):
        self.area = np.zeros(n)
        self.e_in = np.zeros(n)
        self.vmax = np.full(n, -np.inf)
        self.vmin = np.full(n, np.inf)
        self.pumps = np.zeros(n, dtype=int)
        self.samples = np.zeros(n, dtype=int)
        self.doubles = np.zeros(n, dtype=int)     # pumps in the cycle right after a pump
        self.pumped = np.zeros(n, dtype=bool)     # the last cycle pumped
        self.skip_run = np.zeros(n, dtype=int)
        self.max_skip = np.zeros(n, dtype=int)

    def add(self, area, hi, lo, e_in, sampled, below):
        self.area += area
        self.e_in += e_in
        self.vmax = np.maximum(self.vmax, hi)
        self.vmin = np.minimum(self.vmin, lo)
        self.pumps += below
        self.samples += sampled
        self.doubles += below & self.pumped
        self.skip_run = np.where(sampled, 0, self.skip_run + 1)
        self.max_skip = np.maximum(self.max_skip, self.skip_run)


def draws(conv, count, seed):
    """Offsets and ratios of count mismatch draws (normal, about the nominal values)."""
    if not conv.mismatch:
        raise ModelError("the parameter table holds no mismatch sigmas: no draws")
    rng = np.random.default_rng(seed)
    offset = conv.offset + conv.offset_sigma * rng.standard_normal(count)
    ratio = conv.ratio + conv.ratio_sigma * rng.standard_normal(count)
    return offset, ratio


def regulation_yield(conv, loads, window, count, seed):
    """Share of draws whose mean output lies within vset +/- window at every load."""
    offset, ratio = draws(conv, count, seed)
    good = np.ones(count, dtype=bool)
    worst = np.zeros(count)
    for i, iload in enumerate(loads):
        res = conv.simulate(iload, offset=offset, ratio=ratio, noise=True, seed=seed + 1 + i)
        err = res["mean"] - conv.vset
        good &= np.abs(err) <= window
        worst = np.where(np.abs(err) > np.abs(worst), err, worst)
    return 100.0 * good.mean(), worst


def worst_offset(values, k=3.0):
    """mean - k sigma or mean + k sigma of the samples, whichever lies further from zero."""
    v = np.asarray(values, dtype=float)
    if v.size < 2:
        raise ModelError("a spread needs two samples or more")
    m, sd = float(v.mean()), float(v.std(ddof=1))
    lo, hi = m - k * sd, m + k * sd
    return lo if abs(lo) > abs(hi) else hi


def spread(values, what):
    """Mean and sample sigma; fails when every sample gives the same figure (the header's
    nominal sections, loaded where mismatch sections were meant)."""
    v = np.asarray(values, dtype=float)
    if v.size < 2:
        raise ModelError(f"{what}: fewer than two samples")
    if np.ptp(v) == 0.0:
        raise ModelError(f"{what}: all {v.size} samples give {v[0]:.6g}: the runs drew no mismatch")
    return float(v.mean()), float(v.std(ddof=1))
