"""The RTL's pins closed around the plant, one logic clock cycle at a time."""
import importlib
import importlib.util
import math
import os
import sys

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

import logic_measure

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

PINS = ("en_bias", "en_vco", "hold", "band", "div_rstb", "pfd_rstb")
FLAGS = ("lock", "lol", "cal_fail")
CLOCK_TO_OUT = 0.4e-9   # the logic's outputs reach the analog this long after a clk edge
RESET_CYCLES = 4

# The host writes on its own clock: we high and then low for at least 3 clk cycles each,
# addr and wdata set a host cycle before we rises and changed as it falls. A read
# samples rdata one clk cycle or more after addr is set.
HOST_PERIOD = 20e-9
HOST_OFFSET = 7.3e-9
WE_CYCLES = 3
READ_CYCLES = 1
READ_TRIES = 4

CONTROL, BAND, STATUS, COUNT = 0, 1, 2, 3
STATE_CODES = {"reset": 0, "bias": 1, "search": 2, "choose": 3, "handover": 4, "check": 5,
               "locked": 6, "standby": 7, "cal_fail": 8}


def plant_class():
    """Plant from the file named in LOGIC_PLANT, else coquel.plant."""
    path = os.environ.get("LOGIC_PLANT")
    if path:
        spec = importlib.util.spec_from_file_location("logic_plant", path)
        if spec is None or not os.path.exists(path):
            raise FileNotFoundError(f"LOGIC_PLANT names no file: {path}")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module.Plant
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    return importlib.import_module("coquel.plant").Plant


def fs(t):
    return int(round(t * 1e15))


def host_cycles(clk_cycles, clk_period, host_period):
    """Whole host cycles that last at least this many clk cycles."""
    if not (clk_cycles > 0 and clk_period > 0 and host_period > 0):
        raise ValueError(f"host_cycles needs positive values, got {clk_cycles}, {clk_period}, {host_period}")
    return math.ceil(clk_cycles * clk_period / host_period - 1e-9)


class Loop:
    """One run from reset: the DUT, a fresh plant and the event log of the run."""

    def __init__(self, dut, params, fref, seed=1, noise=False):
        self.dut = dut
        self.params = params
        self.fref = float(fref)
        self.plant = plant_class()(params, self.fref, seed=seed, noise=noise)
        self.period = 4.0 / self.fref
        self.k = 0
        self.origin = 0
        self.pending = []
        self.pins = {}
        self.flags = {name: 0 for name in FLAGS}
        self.log = []
        self.problems = {}
        self.standby = 0
        self.host_period = HOST_PERIOD
        self.host_offset = HOST_OFFSET
        self.host = []
        self.reads = []
        self.taken = []
        self.t_release = 2.0 / self.fref
        self.released = False
        self.railed_cycles = 0
        self.tap_count = 0

    # time
    def clk_fs(self, k):
        return self.origin + fs(k * self.period)

    @property
    def t(self):
        """Plant time of the last clk rising edge."""
        return (self.k - 1) * self.period

    def since_release_us(self, t):
        return (t - self.t_release) * 1e6

    def problem(self, name, detail):
        self.problems.setdefault(name, detail)

    # bring-up
    async def start(self):
        dut = self.dut
        await Timer(1, "ns")
        dut.rst_n.value = 0
        dut.clk.value = 0
        dut.tap.value = 0
        dut.vlo.value = 0
        dut.vhi.value = 0
        dut.standby.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        half = fs(self.period / 2)
        for _ in range(RESET_CYCLES):
            await Timer(half, "fs")
            dut.clk.value = 1
            await Timer(half, "fs")
            dut.clk.value = 0
        self.origin = get_sim_time("fs") + half
        await Timer(half, "fs")
        dut.clk.value = 1
        self.k = 1
        await ReadOnly()
        self._sense(first=True)
        self._plan()
        return self

    # one cycle
    def _read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            if self.released:
                self.problem("unknown_output", f"{name} = {value} at {self.t * 1e6:.3f} us")
            return 0
        return int(value)

    def _sense(self, first=False):
        t = self.t
        pins = {name: self._read(name) for name in PINS}
        changed = {n: v for n, v in pins.items() if first or v != self.pins.get(n)}
        if changed:
            self.plant.set_pins(t + CLOCK_TO_OUT, **changed)
            for n, v in changed.items():
                self.log.append((t, n, v))
        self.pins = pins
        for name in FLAGS:
            v = self._read(name)
            if v != self.flags[name]:
                self.log.append((t, name, v))
            self.flags[name] = v
        self._invariants()

    def _invariants(self):
        p, f = self.pins, self.flags
        t = self.t
        if p["pfd_rstb"] and (p["hold"] or not p["div_rstb"] or not p["en_vco"]):
            self.problem("pfd_released_early", f"pfd_rstb high with hold/div_rstb/en_vco at {t * 1e6:.3f} us")
        if p["en_vco"] and not p["en_bias"]:
            self.problem("vco_without_bias", f"en_vco high with en_bias low at {t * 1e6:.3f} us")
        if f["lock"] and f["cal_fail"]:
            self.problem("lock_and_cal_fail", f"both at {t * 1e6:.3f} us")
        if f["lock"] and (p["hold"] or not p["pfd_rstb"]):
            self.problem("lock_open_loop", f"lock with the loop open at {t * 1e6:.3f} us")
        railed = self.plant.vlo or self.plant.vhi
        self.railed_cycles = self.railed_cycles + 1 if railed else 0
        if f["lock"] and self.railed_cycles > 256 + 8:
            self.problem("railed_locked", f"lock with vctrl {self.plant.vctrl:.3f} V at {t * 1e6:.3f} us")

    def _plan(self):
        """Ask the plant for the tap edges up to the next edge's outputs, schedule them."""
        t_next = self.k * self.period
        for t in self.plant.tap_edges(t_next + CLOCK_TO_OUT):
            self.pending.append((self.origin + fs(t), 1))
            self.pending.append((self.origin + fs(t + 1.6 / self.fref), 0))
        self.vlo_now = int(bool(self.plant.vlo))
        self.vhi_now = int(bool(self.plant.vhi))

    async def cycle(self):
        dut = self.dut
        fall = self.clk_fs(self.k - 1) + fs(self.period / 2)
        rise = self.clk_fs(self.k)
        self.pending.sort()
        events = [(at, 0, "tap", level) for at, level in self.pending if at <= rise]
        self.pending = [e for e in self.pending if e[0] > rise]
        events.append((fall, 1, "fall", None))
        events += [(at, 2, name, value) for at, name, value in self.host if at <= rise]
        self.host = [e for e in self.host if e[0] > rise]
        events.sort(key=lambda e: e[:2])
        now = get_sim_time("fs")
        for at, _, name, value in events:
            if at > now:
                await Timer(at - now, "fs")
                now = at
            if name == "fall":
                dut.clk.value = 0
                self._mid_cycle()
            elif name == "tap":
                dut.tap.value = value
                self.tap_count += value
            elif name == "sample":
                self.reads.append(self._read("rdata"))
            else:
                getattr(dut, name).value = value
        if rise > now:
            await Timer(rise - now, "fs")
        dut.clk.value = 1
        self.k += 1
        await ReadOnly()
        self._sense()
        if self._read_strobe():
            self.taken.append(self.t)
        self._plan()

    def _read_strobe(self):
        """The register block's write strobe, high for the one cycle that takes a write."""
        value = self.dut.u_regs.strobe.value
        if not value.is_resolvable:
            self.problem("unknown_strobe", f"strobe = {value} at {self.t * 1e6:.3f} us")
            return 0
        return int(value)

    def _mid_cycle(self):
        dut = self.dut
        dut.vlo.value = self.vlo_now
        dut.vhi.value = self.vhi_now
        dut.standby.value = self.standby
        if not self.released and self.t + self.period / 2 >= self.t_release - 1e-15:
            dut.rst_n.value = 1
            self.released = True

    # the host
    def host_edge(self):
        """The first host clock edge after now, in fs."""
        now = get_sim_time("fs")
        j = math.floor(((now - self.origin) * 1e-15 - self.host_offset) / self.host_period) + 1
        while self.origin + fs(self.host_offset + j * self.host_period) <= now:
            j += 1
        return lambda n: self.origin + fs(self.host_offset + (j + n) * self.host_period)

    def host_cycles(self, clk_cycles):
        return host_cycles(clk_cycles, self.period, self.host_period)

    async def host_wait(self, end):
        """Run clk cycles until every host event up to `end` (fs) has been driven."""
        while self.clk_fs(self.k - 1) < end:
            await self.cycle()

    # running
    async def run(self, seconds=None, until=None):
        """Run whole cycles for at most `seconds` of plant time; stop early when until() holds."""
        cycles = int(round(seconds / self.period)) if seconds is not None else 0
        for _ in range(cycles):
            if until is not None and until():
                return True
            await self.cycle()
        return until() if until is not None else True

    async def write(self, addr, data):
        """One write on the host's clock; returns the time of the clk edge that took it, or None."""
        edge = self.host_edge()
        high = self.host_cycles(WE_CYCLES)
        low = self.host_cycles(WE_CYCLES)
        taken = len(self.taken)

        # set addr and wdata, raise we a host cycle later, and change all three as we falls
        self.host += [(edge(0), "addr", addr), (edge(0), "wdata", data), (edge(1), "we", 1),
                      (edge(1 + high), "we", 0), (edge(1 + high), "addr", addr ^ 3),
                      (edge(1 + high), "wdata", data ^ 0xFFFF)]
        await self.host_wait(edge(1 + high + low))
        return self.taken[taken] if len(self.taken) > taken else None

    async def read_once(self, addr):
        edge = self.host_edge()
        settle = self.host_cycles(READ_CYCLES)
        self.host += [(edge(0), "addr", addr), (edge(settle), "sample", None)]
        await self.host_wait(edge(settle))
        return self.reads.pop(0)

    async def read(self, addr):
        """Read until two reads in a row agree, as a host must for a field that may be changing."""
        last = await self.read_once(addr)
        for _ in range(READ_TRIES):
            value = await self.read_once(addr)
            if value == last:
                return value
            last = value
        self.problem("unsettled_read", f"register {addr} read {READ_TRIES + 1} times without two agreeing")
        return value

    def force(self, frac):
        """Open the loop at a frequency error from the plant's present time on (None restores)."""
        t = self.k * self.period + CLOCK_TO_OUT
        self.plant.force_frequency_error(t, frac)
        self.log.append((t, "force", frac))
        return t

    # the event log
    def first(self, name, value, after=-1.0):
        return logic_measure.first(self.log, name, value, after)

    def count(self, name, value, after=-1.0):
        return logic_measure.count(self.log, name, value, after)
