"""Event-driven loop at reference edges"""
import argparse
import math
import sys

import numpy as np

from coquel import measure
from coquel.loop_model import (ModelError, format_table, lock_region, lock_voltage, loop_figures,
                               worst)
from coquel.params import load
from coquel.phase_noise import noise_figures, plot, time_domain_noise

LOCK_TOL_S = 20e-12
LOGIC_DIV = 4
RELEASE_LOGIC_EDGES = 3     # tap seen through two flops, then a registered output
QUIET_S = 1e-6              # a relock holds within tolerance this long to count
RELOCK_MAX_S = 10e-6
PIN_EPS_S = 1e-15           # events at a pin change's instant come before it
PIECE_MAX_S = 20e-9
PIECE_MAX_V = 0.02          # the gates move at most this much over one quadrature piece
MODE_FLOOR_V = 1e-6         # a filter mode this small no longer shortens the pieces
NEWTON_STEPS = 12
PHASE_TOL = 1e-9            # cycles

# three-point Gauss-Legendre on [0, 1]
_GX = (0.5 - 0.5 * math.sqrt(0.6), 0.5, 0.5 + 0.5 * math.sqrt(0.6))
_GW = (5 / 18, 8 / 18, 5 / 18)


class Normals:
    """Seeded standard normal draws, taken in blocks."""

    def __init__(self, seed_sequence):
        self.rng = np.random.default_rng(seed_sequence)
        self.block, self.i = [], 0

    def __call__(self):
        if self.i == len(self.block):
            self.block, self.i = self.rng.standard_normal(4096).tolist(), 0
        self.i += 1
        return self.block[self.i - 1]


class Path:
    """Every filter voltage over one interval, v_j(s) = a_j + b_j s + sum_k c_jk exp(-s / tau_k)."""

    def __init__(self, a, b, c, taus, current):
        self.a, self.b, self.c, self.taus, self.current = a, b, c, taus, current

    def at(self, j, s):
        return self.a[j] + self.b[j] * s + sum(c * math.exp(-s / tau) for c, tau in zip(self.c[j], self.taus))

    def rate(self, j):
        """The largest slope of v_j over the interval, at most."""
        return abs(self.b[j]) + sum(abs(c) / tau for c, tau in zip(self.c[j], self.taus))


class Filter:
    """The loop filter with the oscillator's control input on vctrl: C1 behind R, C2, and
    the gates' Cg behind Rg. The state is v = (v1, v2, vg), with v2 = vctrl and vg the
    gates' voltage, which the oscillator follows. With Cg = 0 the gate branch is left out
    and the gates sit at vctrl.

    A constant current i into vctrl gives C dv/dt = i e2 - G v, with C the diagonal of the
    capacitances and G the branches' conductances. In u = C^(1/2) v the matrix
    S = C^(-1/2) G C^(-1/2) is symmetric, with eigenvalues 0 (the total charge, which
    rises by i t) and 1 / tau_k, so every voltage is a + b t + sum_k c_k exp(-t / tau_k)."""

    def __init__(self, r, c1, c2, rg, cg):
        caps = [c1, c2] + ([cg] if cg > 0 else [])
        n = len(caps)
        g = np.zeros((n, n))
        g[:2, :2] = np.array([[1, -1], [-1, 1]]) / r
        if n == 3:
            g[1:, 1:] += np.array([[1, -1], [-1, 1]]) / rg
        root = np.sqrt(caps)
        rates, modes = np.linalg.eigh(g / np.outer(root, root))

        # the total charge's mode exactly, the others as found
        modes[:, 0] = root / np.linalg.norm(root)
        rates[0] = 0.0
        if not np.all(rates[1:] > 0):
            raise ModelError("the loop filter has a mode that does not decay")
        self.caps = caps
        self.ct = float(sum(caps))
        self.gate = n - 1
        self.taus = (1 / rates[1:]).tolist()
        self.to_mode = (modes * root[:, None]).T.tolist()          # m = U^T C^(1/2) v
        self.to_volt = (modes / root[:, None]).tolist()            # v = C^(-1/2) U m
        self.drive = (modes[1] / root[1]).tolist()                 # U^T C^(-1/2) e2
        self.gate_tau = rg * cg

    def path(self, v, i):
        """The voltages from state v with a constant current i into vctrl."""
        n = len(self.caps)
        m = [sum(self.to_mode[k][j] * v[j] for j in range(n)) for k in range(n)]
        a, b, c = [], [], []
        for j in range(n):
            w = self.to_volt[j]
            a.append(w[0] * m[0] + sum(w[k] * self.drive[k] * i * self.taus[k - 1] for k in range(1, n)))
            b.append(w[0] * self.drive[0] * i)
            c.append([w[k] * (m[k] - self.drive[k] * i * self.taus[k - 1]) for k in range(1, n)])
        return Path(a, b, c, self.taus, i)

    def held(self, v, vmid, tau):
        """The voltages with hold on: C1 and C2 relax to vmid with tau, and the gates
        follow vctrl through Rg Cg."""
        a = [vmid] * len(v)
        b = [0.0] * len(v)
        if len(v) == 2:
            return Path(a, b, [[v[0] - vmid], [v[1] - vmid]], [tau], 0.0)
        tg = self.gate_tau
        through = (v[1] - vmid) * tau / (tau - tg)
        c = [[v[0] - vmid, 0.0], [v[1] - vmid, 0.0], [through, v[2] - vmid - through]]
        return Path(a, b, c, [tau, tg], 0.0)


class Loop:
    """The analog loop from the pfd to the dividers, advanced event by event.

    Between events the pump's current is constant, so the filter's state (C1, C2 and the
    gates' voltages) is updated in closed form (Filter). The oscillator's phase integrates
    f(band, vg(t)) by three-point Gauss-Legendre on each interval, and an fb edge is where
    that phase reaches its next multiple of n_div.

    Each window of the pfd delivers the charge table's charge for its error: the DC
    current of the side that is set first, then, while both are on, whatever current
    brings the window to the table's direct charge plus what the two tails release.
    """

    def __init__(self, params, fref_hz, band, vctrl, t0=0.0, seed=1, noise=False):
        p = load(params)
        self.p = p
        self.fref, self.period = fref_hz, 1.0 / fref_hz
        p.curve(band)
        p.icp(band, vctrl)
        self.band = band
        self.t = t0
        self.filter = Filter(p.r, p.c1, p.c2, p.rg, p.cg)
        self.v = [float(vctrl)] * len(self.filter.caps)
        if p.hold_tau is not None and abs(p.hold_tau / self.filter.gate_tau - 1) < 0.01:
            raise ModelError("the hold's time constant is the gates' own: the held path has no closed form")

        # set up the oscillator and dividers
        self.running = False
        self.forced = None
        self.div_on = False
        self.cycles = 0.0
        self.edge_index = 0
        self.taps_per_fb = p.tap_div // p.n_div

        # set up the pfd and pump
        self.pump_on = False
        self.hold = False
        self.pfd_on = False
        self.i_noise = 0.0
        self._clear_pfd()

        # set up the reference and its noise
        self.k = math.ceil(t0 * fref_hz - 1e-9)
        self.jitter = {}
        self.noise = noise
        if noise:
            streams = np.random.SeedSequence(seed).spawn(3)
            self.draw_ref, self.draw_vco, self.draw_pump = (Normals(s) for s in streams)
            td = time_domain_noise(p, fref_hz)
            self.ref_sigma = td["ref_jitter_s"]
            self.pump_sigma = td["pump_rms_a"]
            self.vco_sigma = math.sqrt(td["vco_cycles2_s"] * self.period)
        self._schedule_ref()

        # keep the edges
        self.fb_times, self.errors, self.taps = [], [], []
        self.last_error = None

    # ---- pins ----

    def set_pfd(self, on):
        if on and not self.pfd_on:
            self.edge_index = max(self.edge_index, self._passed())
            self.k = math.floor(self.t * self.fref + 1e-9) + 1
            self._schedule_ref()
        self.pfd_on = on
        self._clear_pfd()
        if not on:
            self.last_error = None

    def set_band(self, band):
        self.band = band
        self._latch_current()

    def set_div(self, on):
        if on and not self.div_on:
            self.cycles = 0.0
            self.edge_index = 0
        self.div_on = on

    @property
    def v1(self):
        return self.v[0]

    @property
    def v2(self):
        """vctrl"""
        return self.v[1]

    @property
    def vg(self):
        """The varactors' gates"""
        return self.v[self.filter.gate]

    def frequency(self):
        if not self.running:
            return 0.0
        if self.forced is not None:
            return self.forced
        return self.p.tuning[self.band](self._clip(self.vg))

    # ---- reference ----

    def _ref_jitter(self, k):
        if not self.noise:
            return 0.0
        if k not in self.jitter:
            top = max(self.jitter) if self.jitter else k - 1
            for j in range(top + 1, k + 1):
                self.jitter[j] = self.ref_sigma * self.draw_ref()
            for j in [j for j in self.jitter if j < k - 8]:
                del self.jitter[j]
        return self.jitter[k]

    def _ref_edge(self, k):
        return k * self.period + self._ref_jitter(k)

    def _schedule_ref(self):
        self.next_ref = self._ref_edge(self.k)

    # ---- filter and phase over one interval ----

    def _clip(self, v):
        return 0.0 if v < 0.0 else (self.p.vdd if v > self.p.vdd else v)

    def _latch_current(self):
        """Take the pump's DC current of the side that is set at the present vctrl; it
        is held until the next change of state, however the interval is cut."""
        if self.up and self.dn:
            return
        self.i_pfd = 0.0
        if self.up or self.dn:
            up, dn = self.p.icp(self.band, self._clip(self.v2))
            self.i_pfd = up if self.up else -dn

    def _delivering(self):
        return not self.hold and self.pump_on and self.forced is None and self.pfd_on

    def _current(self):
        if not self._delivering():
            return 0.0
        return self.i_pfd + self.i_noise

    def _shape(self):
        """Every filter voltage from now (a Path)."""
        if self.hold:
            return self.filter.held(self.v, self.p.vmid, self.p.hold_tau)
        return self.filter.path(self.v, self._current())

    def _commit(self, path, h, t_new=None):
        self.v = [self._clip(path.at(j, h)) for j in range(len(self.v))]
        if not self.hold and self._delivering():
            self.q_window += self.i_pfd * h
        self.t = self.t + h if t_new is None else t_new

    def _phase(self, path, h):
        """Oscillator cycles over the next h seconds."""
        if not self.running:
            return 0.0
        if self.forced is not None:
            return self.forced * h
        curve = self.p.tuning[self.band]
        gate = self.filter.gate
        total = 0.0
        for x, w in zip(_GX, _GW):
            total += w * curve(self._clip(path.at(gate, x * h)))
        return total * h

    def _f_at(self, path, s):
        if self.forced is not None:
            return self.forced
        return self.p.tuning[self.band](self._clip(path.at(self.filter.gate, s)))

    def _piece(self, path, h):
        """h cut so that the gates move at most PIECE_MAX_V and no mode that still
        counts decays by more than half its time constant over it."""
        gate = self.filter.gate
        rate = path.rate(gate)
        h = min(h, PIECE_MAX_S, PIECE_MAX_V / rate if rate > 0 else math.inf)
        for c, tau in zip(path.c[gate], path.taus):
            if abs(c) > MODE_FLOOR_V:
                h = min(h, tau / 2)
        return h

    def _solve(self, shape, need, h_max):
        """Time within (0, h_max] at which the phase has advanced by `need` cycles."""
        h = min(max(need / self._f_at(shape, 0.0), 0.0), h_max)
        for _ in range(NEWTON_STEPS):
            err = self._phase(shape, h) - need
            if abs(err) < PHASE_TOL:
                break
            h = min(max(h - err / self._f_at(shape, h), 0.0), h_max)
        return h

    # ---- edges ----

    def _edges_wanted(self):
        """fb edges are followed one by one while the pfd runs; else only the tap's."""
        return self.pfd_on

    def _next_target(self):
        n = self.p.n_div
        if self._edges_wanted():
            index = self.edge_index
        else:
            index = -(-self.edge_index // self.taps_per_fb) * self.taps_per_fb
        return n / 2 + index * n, index

    def _passed(self):
        n = self.p.n_div
        if self.cycles < n / 2:
            return 0
        return math.floor((self.cycles - n / 2) / n) + 1

    def _fb_edge(self, index):
        t = self.t
        if index % self.taps_per_fb == 0:
            self.taps.append(t)
        self.edge_index = index + 1
        if not self._edges_wanted():
            return
        k = round(t * self.fref)
        error = t - self._ref_edge(k)
        self.fb_times.append(t)
        self.errors.append(error)
        self.last_error = error
        self._pfd_edge("dn")

    def _ref_event(self):
        if self.noise:
            if self.running and self.forced is None:
                self.cycles += self.vco_sigma * self.draw_vco()
            self.i_noise = self.pump_sigma * self.draw_pump()
        self._pfd_edge("up")
        self.k += 1
        self._schedule_ref()

    # ---- pfd ----

    def _clear_pfd(self):
        self.up = self.dn = False
        self.set_at = {"up": None, "dn": None}
        self.reset_at = math.inf
        self.blind_until = {"up": -math.inf, "dn": -math.inf}
        self.pending = {}
        self.i_pfd = 0.0
        self.q_window = 0.0
        self.tail_fast = self.tail_slow = 0.0
        self.last_window = -math.inf

    def _pfd_edge(self, side):
        """A rising edge of ref (side up) or fb (dn): lost within the blind time after a
        pair's completion, held for the end of the reset after it, else it sets its side."""
        if not self.pfd_on or self.t < self.blind_until[side]:
            return
        if self.reset_at < math.inf:
            self.pending.setdefault(side, self.t)
            return
        self._set_side(side, self.t)

    def _set_side(self, side, t_edge):
        if self.set_at[side] is not None:
            return
        if not (self.up or self.dn):
            self.q_window = 0.0
        self.set_at[side] = t_edge
        setattr(self, side, True)
        if self.up and self.dn:
            self._complete_window(side)
        else:
            self._latch_current()

    def _complete_window(self, last):
        """Both sides are set: hold them for the reset delay, with the current that
        brings the window's charge to the table's direct charge for its error plus the
        tails' release, then add this window's tails."""
        p = self.p
        t = self.t
        error = self.set_at["dn"] - self.set_at["up"]
        v = self._clip(self.v2)
        direct, fast, slow = p.window_charge(self.band, v, error)

        # Release the tails since the last window. A tail is the replica loop's trim
        # current, so a window carries it for as long as dn is on, which is the reset
        # delay in a zero-error window and longer when fb comes first. The share stops
        # where the table does: a long dn window would otherwise multiply a tail that was
        # never measured there, and at fast a slipped pfd held vctrl at 0 V that way.
        elapsed = t - self.last_window
        released = p.tail_share(error) * (self.tail_fast * (1 - math.exp(-elapsed / p.fast_tau))
                            + self.tail_slow * (1 - math.exp(-elapsed / p.slow_tau)))
        self.tail_fast *= math.exp(-elapsed / p.fast_tau)
        self.tail_slow *= math.exp(-elapsed / p.slow_tau)
        self.last_window = t

        self.i_pfd = (direct + released - self.q_window) / p.reset_delay
        self.tail_fast += fast
        self.tail_slow += slow
        self.reset_at = t + p.reset_delay
        first = "up" if last == "dn" else "dn"
        self.blind_until = {first: t + p.blind[first], last: self.reset_at}

    def _reset_event(self):
        self.up = self.dn = False
        self.set_at = {"up": None, "dn": None}
        self.reset_at = math.inf
        self.i_pfd = 0.0
        pending, self.pending = self.pending, {}
        for side, t_edge in sorted(pending.items(), key=lambda item: item[1]):
            self._set_side(side, t_edge)

    # ---- run ----

    def _advance_to(self, t_end):
        """Advance towards t_end; stop early at an fb (or tap) edge, which may change
        the pfd's state and schedule a reset."""
        while self.t < t_end:
            shape = self._shape()
            h = self._piece(shape, t_end - self.t)
            if self.div_on and self.running:
                if not self._edges_wanted():
                    self.edge_index = max(self.edge_index, self._passed())
                target, index = self._next_target()
                need = target - self.cycles
                if need <= 0:
                    self._fb_edge(index)
                    return
                dphase = self._phase(shape, h)
                if dphase >= need:
                    h_edge = self._solve(shape, need, h)
                    self._commit(shape, h_edge)
                    self.cycles = target
                    self._fb_edge(index)
                    return
                self.cycles += dphase
            self._commit(shape, h, t_end if h == t_end - self.t else None)

    def run(self, t_until):
        """Advance to t_until, processing reference edges and the pfd's resets."""
        while True:
            # Reference edges only matter to a running pfd or to the noise drawn at them.
            follow_ref = self.pfd_on or self.noise
            t_next = min(t_until, self.reset_at, self.next_ref if follow_ref else math.inf)
            if t_next > self.t:
                self._advance_to(t_next)
            fired = False
            if self.reset_at <= self.t:
                self._reset_event()
                fired = True
            if follow_ref and self.next_ref <= self.t:
                self._ref_event()
                fired = True
            if not fired and self.t >= t_until:
                return


# ---- uses ----

def _resolve(p, band, fref_hz, v_lock):
    if (fref_hz is None) == (v_lock is None):
        raise ModelError("give exactly one of fref_hz and v_lock")
    if fref_hz is None:
        return float(p.f(band, v_lock)) / p.n_div, v_lock
    return fref_hz, lock_voltage(p, band, p.n_div * fref_hz)


def _stepped(params, band, error_s, fref_hz, v_lock, freq_error, noise=False, seed=1):
    """A loop at phase_step's start, at t = -period / 2 with the pfd just released."""
    p = load(params)
    fref, v_lock = _resolve(p, band, fref_hz, v_lock)
    period = 1.0 / fref
    if not abs(error_s) < period / 2:
        raise ModelError(f"a step of {error_s:g} s is not within half a reference period")
    v0 = v_lock if freq_error == 0 else lock_voltage(p, band, p.n_div * fref * (1 + freq_error))
    loop = Loop(p, fref, band, v0, t0=-period / 2, seed=seed, noise=noise)
    loop.pump_on = loop.running = loop.div_on = True
    loop.set_pfd(True)
    loop.cycles = p.n_div / 2 - loop.frequency() * (error_s + period / 2)
    return loop, period


def phase_step(params, band, error_s, fref_hz=None, v_lock=None, freq_error=0.0, cycles=60,
               noise=False, seed=1):
    """Time error t(fb) - t(ref) of each reference cycle after a phase step.

    The loop starts at v_lock's frequency times (1 + freq_error) with its filter settled
    there, the pfd released half a period before the first reference edge (at t = 0) and
    the first fb edge at t = error_s. Returns (reference edge times, errors).
    """
    loop, period = _stepped(params, band, error_s, fref_hz, v_lock, freq_error, noise, seed)
    loop.run((cycles - 0.5) * period)
    refs = np.arange(cycles) * period
    times, errors = measure.time_errors(refs, np.array(loop.fb_times))
    if times.size != cycles:
        raise ModelError(f"phase step gave {times.size} of {cycles} cycles")
    return times, errors


def pull_in(params, band, error_s, fref_hz, freq_error, duration):
    """phase_step's start followed for `duration` after the pfd's release, however far
    the phase moves. Returns the fb edges' times from the release and each one's error
    against its nearest reference edge, which wraps where the loop slips a cycle."""
    loop, period = _stepped(params, band, error_s, fref_hz, None, freq_error)
    loop.run(duration - period / 2)
    return np.array(loop.fb_times) + period / 2, np.array(loop.errors)


def settle_cycles(params, band, error_s, **kwargs):
    """Cycles until |error| stays within 20 ps after a phase step (1-based)."""
    _, errors = phase_step(params, band, error_s, **kwargs)
    return measure.settle_cycles(errors, LOCK_TOL_S)


def _logic_edge_after(t, fref, count=1):
    """The count-th logic clock edge (every 4th reference edge from 0) after t."""
    step = LOGIC_DIV / fref
    return (math.floor(t / step + 1e-9) + count) * step


def _relock_run(params, band, fref_hz, v_lock):
    """The wake sequence and pull-in; (lock time from wake or inf, the pfd's release, loop)."""
    p = load(params)
    fref, v_lock = _resolve(p, band, fref_hz, v_lock)
    loop = Loop(p, fref, band, p.vmid)
    loop.pump_on = True
    loop.hold = True

    # start the oscillator, then the dividers
    loop.run(p.vco_start)
    loop.running = True
    t_div = _logic_edge_after(p.vco_start - PIN_EPS_S, fref, 1)
    loop.run(t_div + PIN_EPS_S)
    loop.set_div(True)
    for _ in range(8):
        if loop.taps:
            break
        loop.run(loop.t + loop.period)
    if not loop.taps:
        raise ModelError("no fb edge after the divider's release")

    # release hold and the pfd
    t_release = _logic_edge_after(loop.taps[0], fref, RELEASE_LOGIC_EDGES)
    loop.run(t_release + PIN_EPS_S)
    loop.hold = False
    loop.set_pfd(True)

    # pull in until the error holds within tolerance
    settled = None
    chunks = math.ceil(RELOCK_MAX_S / QUIET_S) * 4
    for _ in range(chunks):
        loop.run(loop.t + QUIET_S / 4)
        errors = np.abs(np.array(loop.errors))
        outside = np.nonzero(errors > LOCK_TOL_S)[0]
        first_in = 0 if outside.size == 0 else outside[-1] + 1
        if first_in < len(loop.errors) and loop.t - loop.fb_times[first_in] >= QUIET_S:
            settled = loop.fb_times[first_in]
            break
        if loop.t > RELOCK_MAX_S:
            break
    return (math.inf if settled is None else settled), t_release, loop


def relock(params, band, fref_hz=None, v_lock=None, trace=False):
    """Time (s) from wake to the phase error within 20 ps for good, inf if never.

    At wake (t = 0, a logic edge) the oscillator restarts on the kept band with vctrl at
    vmid, the bias on. div_rstb is released on the first logic edge once the oscillator
    runs; the first fb edge raises the tap, and hold and pfd_rstb fall on the third logic
    edge after it, so the pfd starts from reset with no stale up.
    """
    result, _, loop = _relock_run(params, band, fref_hz, v_lock)
    if trace:
        return result, np.array(loop.fb_times), np.array(loop.errors)
    return result


def relock_times(params, band, fref_hz=None, v_lock=None):
    """relock's run timed from wake and from the pfd's own release.

    Returns wake_s (relock's figure), release_s (hold and pfd_rstb released, from wake),
    from_release_s (wake_s - release_s, inf if never), and the fb edges and errors after
    the release, each fb time counted from the release.
    """
    wake, release, loop = _relock_run(params, band, fref_hz, v_lock)
    fb = np.array(loop.fb_times)
    return {"wake_s": wake, "release_s": release, "from_release_s": wake - release,
            "fb_s": fb - release, "errors_s": np.array(loop.errors)}


def relock_figures(params, region=None):
    """relock_us, worst over each chosen band at both ends of its lock region."""
    p = load(params)
    region = lock_region(p) if region is None else region
    rows = []
    for band, r in region.items():
        for where, v in (("low end", r["v_lo"]), ("high end", r["v_hi"])):
            rows.append({"band": band, "where": where, "v": v, "relock_s": relock(p, band, v_lock=v)})
    top = worst(rows, "relock_s")
    return {"relock_us": top["relock_s"] * 1e6, "relock_at": (top["band"], top["where"], top["v"]),
            "relock_rows": rows}


def model_figures(params):
    """Every figure of the locked limits that comes from the model alone, with the tables."""
    p = load(params)
    region = lock_region(p)
    loop = loop_figures(p, region)
    noise = noise_figures(p, region)
    relocking = relock_figures(p, region)
    figures = {k: loop[k] for k in ("bw_min_mhz", "bw_max_mhz", "peaking_max_db")}
    figures.update(jitter_ps=noise["jitter_ps"], vco_pn_1mhz_dbc=noise["vco_pn_1mhz_dbc"],
                   relock_us=relocking["relock_us"])
    return {"figures": figures, "region": region, "table": loop["table"],
            "worst": {"bw_min": loop["bw_min_at"], "bw_max": loop["bw_max_at"],
                      "peaking_max": loop["peaking_max_at"], "jitter": noise["jitter_at"],
                      "relock": relocking["relock_at"]},
            "jitter_rows": noise["jitter_rows"], "relock_rows": relocking["relock_rows"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model figures of one corner's parameters")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    args = parser.parse_args(argv)

    # compute and print the figures
    p = load(args.params)
    print(f"model of {p.corner} from {p.source}", flush=True)
    result = model_figures(p)
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    worst_at = result["worst"]
    print(f"worst: bandwidth low {worst_at['bw_min']}, high {worst_at['bw_max']}, "
          f"peaking {worst_at['peaking_max']}, jitter {worst_at['jitter'][:2]}, "
          f"relock {worst_at['relock'][:2]}")
    print("\n".join(format_table(result["table"])))

    # draw the worst band's phase noise
    if args.plot:
        band, _, v = worst_at["jitter"]
        plot(p, args.plot, band, v)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
