"""The analog PLL as the logic sees it"""
import math

from coquel.event_loop import PIN_EPS_S, Loop
from coquel.params import load


class Plant:
    """The analog loop driven by the logic's pins, returning tap edges and vlo/vhi.

    plant = Plant(params, fref_hz, seed=1, noise=False)
    plant.set_pins(t, en_bias=..., en_vco=..., hold=..., band=..., div_rstb=..., pfd_rstb=...)
    edges = plant.tap_edges(t_until)
    """

    def __init__(self, params, fref_hz, seed=1, noise=False):
        p = load(params)
        self.p = p
        self.fref = fref_hz
        self.loop = Loop(p, fref_hz, 0, p.vmid, t0=0.0, seed=seed, noise=noise)
        self.pins = {"en_bias": False, "en_vco": False, "hold": False, "band": 0,
                     "div_rstb": False, "pfd_rstb": False}
        self.bias_ready_at = math.inf
        self.vco_on_at = math.inf
        self.en_vco_at = math.inf
        self.t_called = 0.0
        self.pending = []
        self.forced_frac = None

    # ---- time ----

    def _milestones(self):
        """Apply the bias and oscillator start-ups that are due by the loop's time."""
        loop = self.loop
        loop.pump_on = self.pins["en_bias"] and loop.t >= self.bias_ready_at
        loop.running = self.pins["en_vco"] and loop.t >= self.vco_on_at

    def _advance(self, t):
        if t < self.t_called - PIN_EPS_S:
            raise ValueError(f"time goes back: {t:g} s after {self.t_called:g} s")
        self.t_called = max(self.t_called, t)
        loop = self.loop
        for _ in range(4):
            self._milestones()
            stops = [x for x in (self.bias_ready_at, self.vco_on_at) if loop.t < x <= t]
            loop.run(min(stops) if stops else t)
            if not stops:
                break
        self._milestones()
        self.pending += loop.taps
        loop.taps.clear()

    # ---- pins ----

    def set_pins(self, t, en_bias=None, en_vco=None, hold=None, band=None, div_rstb=None,
                 pfd_rstb=None):
        """Logic outputs changed at time t (None leaves a pin as it is)."""
        # Settle everything due at t first: the logic's outputs follow its clock edge.
        self._advance(t + PIN_EPS_S)
        loop = self.loop
        now = max(t, loop.t)
        if en_bias is not None and bool(en_bias) != self.pins["en_bias"]:
            self.pins["en_bias"] = bool(en_bias)
            self.bias_ready_at = now + self.p.bias_settle if en_bias else math.inf
        if en_vco is not None and bool(en_vco) != self.pins["en_vco"]:
            self.pins["en_vco"] = bool(en_vco)
            self.en_vco_at = now if en_vco else math.inf
        self.vco_on_at = max(self.en_vco_at, self.bias_ready_at) + self.p.vco_start
        if hold is not None:
            self.pins["hold"] = loop.hold = bool(hold)
        if band is not None:
            if band not in range(16) or isinstance(band, bool):
                raise ValueError(f"band code {band!r} is not 0..15")
            self.pins["band"] = int(band)
            loop.set_band(int(band))
        if div_rstb is not None:
            self.pins["div_rstb"] = bool(div_rstb)
            loop.set_div(bool(div_rstb))
        if pfd_rstb is not None:
            self.pins["pfd_rstb"] = bool(pfd_rstb)
            loop.set_pfd(bool(pfd_rstb))
        self._milestones()

    def force_frequency_error(self, t, frac):
        """From t the loop is open and fvco = n_div fref (1 + frac); None closes it again."""
        self._advance(t + PIN_EPS_S)
        self.forced_frac = frac
        self.loop.forced = None if frac is None else self.p.n_div * self.fref * (1 + frac)

    def tap_edges(self, t_until):
        """Advance to t_until; rising tap edges since the last call, up to t_until."""
        self._advance(t_until)
        edges = [x for x in self.pending if x <= t_until]
        self.pending = [x for x in self.pending if x > t_until]
        return edges

    # ---- outputs ----

    @property
    def vctrl(self):
        return self.loop.v2

    @property
    def vlo(self):
        return self.loop.v2 < self.p.vlo

    @property
    def vhi(self):
        return self.loop.v2 > self.p.vhi

    @property
    def f_vco(self):
        if not self.loop.running:
            return 0.0
        return self.loop.frequency()

    @property
    def phase_error_s(self):
        return self.loop.last_error
