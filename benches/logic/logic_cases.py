"""Closed-loop cases of pll_ctrl on the plant (cocotb on Icarus)."""
import json
import os

import cocotb

from logic_driver import BAND, CONTROL, COUNT, STATE_CODES, STATUS, Loop
from logic_measure import (WINDOW, band_freq, delay_us, handover_order, mid_count, nearest_band, ref_for_count,
                           table_ends)

LOCK_BUDGET_S = 35e-6
DETECT_BUDGET_S = 10e-6
ERROR = 0.015
HANDOVER = 16
PAST_REACH = 0.003     # just past the bands' reach, as a share of frequency
PHASES = (0.0, 0.002, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 0.998)


# parameters and results
def params():
    with open(os.environ["LOGIC_PARAMS"]) as f:
        return json.load(f)


def references():
    text = os.environ.get("LOGIC_REFS")
    if text:
        return [float(x) for x in text.split(",")]
    return [240e6 + 1e6 * k for k in range(11)]


class Results:
    def __init__(self, test):
        self.test = test
        self.path = os.environ["LOGIC_RESULTS"]

    def _write(self, entry):
        entry["test"] = self.test
        with open(self.path, "a") as f:
            f.write(json.dumps(entry) + "\n")

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self._write({"check": name, "ok": ok, "detail": detail})
        cocotb.log.info("%s %s: %s", "pass" if ok else "FAIL", name, detail)
        return ok

    def figure(self, name, value):
        self._write({"figure": name, "value": value})
        cocotb.log.info("figure %s = %s", name, value)

    def problems(self, loop, label):
        self.check(f"{label}: outputs and pin order", not loop.problems,
                   "; ".join(f"{k}: {v}" for k, v in loop.problems.items()) or "clean")

    def done(self):
        self._write({"done": True})


# common runs
async def lock_from_reset(dut, p, fref, seed=1, noise=False, limit=45e-6):
    loop = Loop(dut, p, fref, seed=seed, noise=noise)
    await loop.start()
    await loop.run(limit, until=lambda: loop.flags["lock"] or loop.flags["cal_fail"])
    return loop


def first_fb(loop):
    """The first fb edge after div_rstb: n_div/2 cycles of an oscillator up to 10 % fast."""
    return loop.params["n_div"] / 2 / (loop.params["n_div"] * loop.fref * 1.1)


def lock_time_us(loop):
    t = loop.first("lock", 1)
    return None if t is None else loop.since_release_us(t)


# cases
@cocotb.test()
async def lock_sweep(dut):
    """Lock from reset at references across 240-250 MHz, both ends included."""
    r = Results("lock_sweep")
    p = params()
    worst = 0.0
    for fref in references():
        label = f"{fref / 1e6:.2f} MHz"
        loop = await lock_from_reset(dut, p, fref)
        us = lock_time_us(loop)
        worst = max(worst, us if us is not None else float("inf"))
        r.figure(f"lock_us_{fref / 1e6:.2f}", us)
        r.check(f"{label}: lock within 35 us", us is not None and us <= LOCK_BUDGET_S * 1e6,
                f"lock at {us} us, cal_fail {loop.flags['cal_fail']}")
        band = loop.pins["band"]
        best = nearest_band(p, fref)
        excess = abs(mid_count(p, band, fref) - WINDOW) - abs(mid_count(p, best, fref) - WINDOW)
        r.check(f"{label}: band nearest 256", band == best or excess <= 1.0,
                f"band {band} ({mid_count(p, band, fref):.2f}), nearest {best} ({mid_count(p, best, fref):.2f})")
        if us is not None:
            ok, detail = handover_order(loop.log, loop.first("lock", 1), first_fb(loop))
            r.check(f"{label}: handover order", ok, detail)
            t_lock = loop.first("lock", 1)
            await loop.run((WINDOW + 8) * loop.period)
            r.check(f"{label}: lock held a further window",
                    loop.count("lock", 0, t_lock) == 0 and loop.flags["lol"] == 0,
                    f"lock drops {loop.count('lock', 0, t_lock)}, lol {loop.flags['lol']}, vctrl {loop.plant.vctrl:.3f} V")
        r.problems(loop, label)
    r.figure("lock_us", worst)
    r.done()


@cocotb.test()
async def search_ends(dut):
    """A search that ends at code 0 and one that runs past band 15, each lockable."""
    r = Results("search_ends")
    p = params()
    for code, count in ((0, 255.0), (15, 257.5)):
        fref = ref_for_count(p, code, count)
        label = f"band {code} ({fref / 1e6:.3f} MHz)"
        loop = await lock_from_reset(dut, p, fref)
        us = lock_time_us(loop)
        r.figure(f"lock_us_band{code}", us)
        r.check(f"{label}: lock within 35 us", us is not None and us <= LOCK_BUDGET_S * 1e6,
                f"lock at {us} us, cal_fail {loop.flags['cal_fail']}")
        r.check(f"{label}: locked on that band", loop.flags["lock"] == 1 and loop.pins["band"] == code,
                f"band {loop.pins['band']}, lock {loop.flags['lock']}")
        r.problems(loop, label)
    r.done()


@cocotb.test()
async def search_ends_258(dut):
    """Counts of ~258 at either end of the bands: lock or cal_fail, never neither."""
    r = Results("search_ends_258")
    p = params()
    for code, count in ((15, 258.5), (0, 253.5)):
        fref = ref_for_count(p, code, count)
        label = f"band {code} at {count} ({fref / 1e6:.3f} MHz)"
        loop = Loop(dut, p, fref)
        await loop.start()
        await loop.run(100e-6, until=lambda: loop.flags["lock"] or loop.flags["cal_fail"])
        ended = loop.flags["lock"] + loop.flags["cal_fail"]
        r.check(f"{label}: lock or cal_fail", ended == 1,
                f"lock {loop.flags['lock']}, cal_fail {loop.flags['cal_fail']}, vctrl {loop.plant.vctrl:.3f} V")
        if loop.flags["lock"]:
            await loop.run((WINDOW + 8) * loop.period)
            inside = not (loop.plant.vlo or loop.plant.vhi)
            r.check(f"{label}: locked inside the control window", inside and loop.flags["lock"],
                    f"vctrl {loop.plant.vctrl:.3f} V")
        r.problems(loop, label)
    r.done()


@cocotb.test()
async def unreachable_references(dut):
    """References too far off for any band give cal_fail and never lock."""
    r = Results("unreachable_references")
    p = params()
    low = band_freq(p, 15, p["window"]["vlo"]) / p["n_div"] * (1 - PAST_REACH)
    high = band_freq(p, 0, p["window"]["vhi"]) / p["n_div"] * (1 + PAST_REACH)
    for fref in (200e6, 290e6, low, high):
        label = f"{fref / 1e6:.3f} MHz"
        loop = Loop(dut, p, fref)
        await loop.start()
        await loop.run(150e-6, until=lambda: loop.flags["cal_fail"])
        r.check(f"{label}: cal_fail", loop.flags["cal_fail"] == 1,
                f"state after {loop.t * 1e6:.1f} us, vctrl {loop.plant.vctrl:.3f} V")
        r.check(f"{label}: never locked", loop.first("lock", 1) is None, f"lock at {loop.first('lock', 1)}")
        stopped = loop.pins["en_vco"] == 0 and loop.pins["hold"] == 1 and loop.pins["pfd_rstb"] == 0
        r.check(f"{label}: oscillator stopped in cal_fail", stopped or not loop.flags["cal_fail"], str(loop.pins))
        r.problems(loop, label)
    r.done()


@cocotb.test()
async def railed_loop(dut):
    """A loop railed 0.3 % off reads quiet counts but is never flagged locked."""
    r = Results("railed_loop")
    p = params()
    low, high = table_ends(p, 7), table_ends(p, 8)
    cases = ((7, band_freq(p, 7, low[0]) / p["n_div"] / (1 + PAST_REACH), "vlo"),
             (8, band_freq(p, 8, high[1]) / p["n_div"] / (1 - PAST_REACH), "vhi"))
    for code, fref, side in cases:
        label = f"band {code} railed to {side} ({fref / 1e6:.3f} MHz)"
        loop = Loop(dut, p, fref)
        await loop.start()
        await loop.run(4 * loop.period)
        await loop.write(CONTROL, (code << 4) | 0x4)
        railed = False

        def ended():
            nonlocal railed
            railed = railed or loop.plant.vlo or loop.plant.vhi
            return loop.flags["cal_fail"]

        await loop.run(80e-6, until=ended)
        r.check(f"{label}: never locked", loop.first("lock", 1) is None, f"lock at {loop.first('lock', 1)}")
        r.check(f"{label}: cal_fail", loop.flags["cal_fail"] == 1, f"vctrl {loop.plant.vctrl:.3f} V")
        r.check(f"{label}: control railed", railed, f"vctrl {loop.plant.vctrl:.3f} V")
        r.check(f"{label}: override band kept", loop.count("band", code) >= 1 and
                all(v == code for t, n, v in loop.log if n == "band" and t > 2 * loop.period),
                str([(round(t * 1e6, 3), v) for t, n, v in loop.log if n == "band"]))
        r.problems(loop, label)
    r.done()


async def monitor_run(dut, r, p, frac, fref, phase, sticky=False):
    label = f"error {frac * 100:+.1f} % from {phase:.2f} of a window"
    loop = await lock_from_reset(dut, p, fref)
    t_lock = loop.first("lock", 1)
    if not r.check(f"{label}: locked before the error", t_lock is not None, f"lock_us {lock_time_us(loop)}"):
        return None
    # An error that starts about a quarter into a window leaves the part window short of
    # 3 counts, so the flag needs the whole next window: the slowest detection.
    window_s = WINDOW * loop.period
    start = t_lock + (1 + phase) * window_s
    await loop.run(start - loop.t)
    t_force = loop.force(frac)
    await loop.run(20e-6, until=lambda: loop.flags["lol"])
    t_lol = loop.first("lol", 1, t_force)
    detect = delay_us(loop.log, "lol", 1, t_force)
    r.check(f"{label}: flagged within 10 us", detect is not None and detect <= DETECT_BUDGET_S * 1e6,
            f"lol {detect} us after the error")
    r.check(f"{label}: lock dropped with the flag", loop.flags["lock"] == 0, f"lock {loop.flags['lock']}")
    r.check(f"{label}: no flag before the error", loop.first("lol", 1) == t_lol, "")
    if sticky and t_lol is not None:
        loop.force(None)
        await loop.run(30e-6, until=lambda: loop.flags["lock"])
        r.check(f"{label}: relocked after the error", loop.flags["lock"] == 1, f"vctrl {loop.plant.vctrl:.3f} V")
        status = await loop.read(STATUS)
        r.check(f"{label}: lol sticky in status and pin", status & 0x2 and loop.flags["lol"], f"status {status:#06x}")
        await loop.write(STATUS, 0x2)
        status = await loop.read(STATUS)
        r.check(f"{label}: lol cleared by writing 1", not status & 0x2 and not loop.flags["lol"] and status & 0x1,
                f"status {status:#06x}, pin {loop.flags['lol']}")
    r.problems(loop, label)
    return detect


@cocotb.test()
async def monitor(dut):
    """A 1.5 % frequency error of either sign from a locked loop is flagged within 10 us."""
    r = Results("monitor")
    p = params()
    fref = float(os.environ.get("LOGIC_MONITOR_REF", 240e6))
    worst = 0.0
    for frac in (+ERROR, -ERROR):
        for phase in (0.22, 0.30):
            detect = await monitor_run(dut, r, p, frac, fref, phase, sticky=frac > 0 and phase == 0.22)
            r.figure(f"monitor_detect_us_{'plus' if frac > 0 else 'minus'}_{phase:.2f}", detect)
            worst = max(worst, detect if detect is not None else float("inf"))
    r.figure("monitor_detect_us", worst)
    r.done()


@cocotb.test()
async def false_flags(dut):
    """A long locked run with the plant's noise on raises no flag."""
    r = Results("false_flags")
    p = params()
    fref = float(os.environ.get("LOGIC_QUIET_REF", 245e6))
    length = float(os.environ.get("LOGIC_QUIET_S", 200e-6))
    loop = await lock_from_reset(dut, p, fref, seed=7, noise=True)
    t_lock = loop.first("lock", 1)
    if r.check("locked with noise on", t_lock is not None, f"lock_us {lock_time_us(loop)}"):
        await loop.run(length)
        flags = loop.count("lol", 1, t_lock) + loop.count("lock", 0, t_lock)
        r.figure("monitor_false_flags", flags)
        r.figure("monitor_quiet_us", (loop.t - t_lock) * 1e6)
        r.check(f"no flag in {length * 1e6:.0f} us of lock", flags == 0 and loop.flags["lock"] == 1,
                f"lol rises {loop.count('lol', 1, t_lock)}, lock drops {loop.count('lock', 0, t_lock)}")
    else:
        r.figure("monitor_false_flags", None)
    r.problems(loop, "noise")
    r.done()


async def standby_run(dut, r, p, label, enter, leave):
    fref = 245e6
    loop = await lock_from_reset(dut, p, fref)
    t_lock = loop.first("lock", 1)
    if not r.check(f"{label}: locked before standby", t_lock is not None, ""):
        return
    band = loop.pins["band"]
    await loop.run(1e-6)
    await enter(loop)
    await loop.run(20 * loop.period)
    pins = loop.pins
    quiet = (pins["en_vco"], pins["div_rstb"], pins["hold"], pins["pfd_rstb"], pins["en_bias"]) == (0, 0, 1, 0, 1)
    r.check(f"{label}: oscillator, dividers and pfd stopped, control held", quiet, str(pins))
    r.check(f"{label}: lock low, no lol", loop.flags["lock"] == 0 and loop.flags["lol"] == 0, str(loop.flags))
    taps = loop.tap_count
    await loop.run(2e-6)
    r.check(f"{label}: no tap edges in standby", loop.tap_count == taps, f"{loop.tap_count - taps} edges")
    t_wake = await leave(loop)
    if not r.check(f"{label}: wake taken", t_wake is not None, "the write was not taken"):
        return
    await loop.run(12e-6, until=lambda: loop.flags["lock"])
    t_relock = loop.first("lock", 1, t_wake)
    wake_us = None if t_relock is None else (t_relock - t_wake) * 1e6
    r.figure(f"{label}_wake_to_lock_us", wake_us)
    budget = (HANDOVER + 2 * WINDOW + 8) * loop.period * 1e6
    r.check(f"{label}: relocked on the kept band", wake_us is not None and wake_us <= budget
            and loop.pins["band"] == band, f"wake to lock {wake_us} us (budget {budget:.2f}), band {loop.pins['band']} was {band}")
    r.check(f"{label}: band never moved", loop.count("band", band, t_lock) == 0 and
            all(v == band for t, n, v in loop.log if n == "band" and t > t_lock), "")
    if t_relock is not None:
        ok, detail = handover_order(loop.log, t_relock, first_fb(loop), p["timing"]["vco_start_s"])
        r.check(f"{label}: wake order", ok, detail)
    r.check(f"{label}: no lol over standby", loop.flags["lol"] == 0, "")
    r.problems(loop, label)


@cocotb.test()
async def standby(dut):
    """Standby from the pin and from the control bit keeps the band and relocks on it."""
    r = Results("standby")
    p = params()

    async def pin_on(loop):
        loop.standby = 1

    async def pin_off(loop):
        loop.standby = 0
        return loop.t + loop.period / 2

    async def bit_on(loop):
        await loop.write(CONTROL, 0x1)

    async def bit_off(loop):
        return await loop.write(CONTROL, 0x0)

    await standby_run(dut, r, p, "standby pin", pin_on, pin_off)
    await standby_run(dut, r, p, "standby bit", bit_on, bit_off)
    r.done()


@cocotb.test()
async def registers(dut):
    """Register reads in lock, then band override (kept, unreachable) and a fresh search."""
    r = Results("registers")
    p = params()
    fref = 245e6
    loop = await lock_from_reset(dut, p, fref)
    if not r.check("locked before register access", loop.flags["lock"] == 1, ""):
        r.done()
        return
    chosen = loop.pins["band"]
    value = await loop.read(BAND)
    r.check("band register is the band in use", value == chosen, f"{value} vs {chosen}")
    value = await loop.read(STATUS)
    r.check("status: lock, no lol, no cal_fail, state locked", value == (STATE_CODES["locked"] << 4) | 0x1,
            f"{value:#06x}")
    value = await loop.read(COUNT)
    r.check("last count within 256 +- 1", 255 <= value <= 257, str(value))
    value = await loop.read(CONTROL)
    r.check("control reads 0 after reset", value == 0, f"{value:#06x}")

    await loop.write(CONTROL, 0xFFA4)
    value = await loop.read(CONTROL)
    r.check("control reads back its fields only", value == 0x00A4, f"{value:#06x}")
    r.check("override waits for a restart", loop.pins["band"] == chosen and loop.flags["lock"] == 1,
            f"band {loop.pins['band']}, lock {loop.flags['lock']}")

    # override on the chosen band: a handover without a search
    t0 = await loop.write(CONTROL, (chosen << 4) | 0x4 | 0x2)
    if not r.check("override write taken", t0 is not None, ""):
        r.done()
        return
    await loop.run(12e-6, until=lambda: loop.flags["lock"] and loop.t > t0 + 4 * loop.period)
    relock = loop.first("lock", 1, t0)
    budget = (HANDOVER + 2 * WINDOW + 8) * loop.period
    r.check("override on the chosen band relocks without a search",
            relock is not None and relock - t0 <= budget and
            all(v == chosen for t, n, v in loop.log if n == "band" and t > t0),
            f"relock {None if relock is None else (relock - t0) * 1e6} us")
    value = await loop.read(CONTROL)
    r.check("restart reads back 0", value == (chosen << 4) | 0x4, f"{value:#06x}")

    # override four bands off: the loop rails, never locks, cal_fail
    far = chosen + 4 if chosen < 8 else chosen - 4
    t0 = loop.t
    await loop.write(CONTROL, (far << 4) | 0x4 | 0x2)
    await loop.run(60e-6, until=lambda: loop.flags["cal_fail"])
    r.check("override four bands off: cal_fail, never locked",
            loop.flags["cal_fail"] == 1 and loop.first("lock", 1, t0 + 2 * loop.period) is None,
            f"cal_fail {loop.flags['cal_fail']}, band {loop.pins['band']}")
    value = await loop.read(STATUS)
    r.check("status shows cal_fail", value == (STATE_CODES["cal_fail"] << 4) | 0x4, f"{value:#06x}")

    # override off and restart: a fresh search finds the band again
    t0 = loop.t
    await loop.write(CONTROL, 0x2)
    await loop.run(40e-6, until=lambda: loop.flags["lock"])
    relock = loop.first("lock", 1, t0)
    r.check("restart searches and relocks", relock is not None and relock - t0 <= LOCK_BUDGET_S
            and loop.pins["band"] == chosen and loop.flags["cal_fail"] == 0,
            f"band {loop.pins['band']}, relock {None if relock is None else (relock - t0) * 1e6} us")
    r.problems(loop, "registers")
    r.done()


@cocotb.test()
async def write_phases(dut):
    """Writes from host clocks at several phases and frequencies against clk each land exactly once."""
    r = Results("write_phases")
    p = params()
    loop = Loop(dut, p, 245e6)
    await loop.start()
    await loop.run(8 * loop.period)

    # clk's own frequency at fixed phases, then hosts that slide against clk
    hosts = [(loop.period, phase * loop.period, f"host at clk's frequency, {phase:.3f} of a cycle late")
             for phase in PHASES]
    hosts += [(10e-9, 3.1e-9, "host at 100 MHz"), (20e-9, 7.3e-9, "host at 50 MHz"),
              (23.7e-9, 0.0, "host at 42.2 MHz")]
    writes = 0
    for number, (period, offset, label) in enumerate(hosts):
        loop.host_period, loop.host_offset = period, offset
        for attempt in range(2):
            value = (((2 * number + attempt) % 15 + 1) << 4) | (0x4 if attempt else 0x0)
            before = len(loop.taken)
            await loop.write(CONTROL, value)
            landed = len(loop.taken) - before
            writes += 1
            readback = await loop.read(CONTROL)
            r.check(f"{label}, write {attempt + 1}: taken exactly once with its own data",
                    landed == 1 and readback == value,
                    f"taken {landed} times, wrote {value:#06x}, read {readback:#06x}")
    r.check("no write taken outside a write", len(loop.taken) == writes, f"{len(loop.taken)} for {writes} writes")
    r.problems(loop, "write phases")
    r.done()
