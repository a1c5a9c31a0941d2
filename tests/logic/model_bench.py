import argparse
import json
import math
import os
import random
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.simtime import get_sim_time  # noqa: E402
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer  # noqa: E402

from model import residual  # noqa: E402

FAST, LOWNOISE = residual.MODES
PERIOD_PS = residual.PERIOD_PS
READY_BOUND = residual.READY_BOUND_CYCLES
LEAD = {FAST: 4, LOWNOISE: 2}
CAP = {FAST: 64, LOWNOISE: 32}
RESIDUAL_LIMIT_MV = 1.5
MODE_LEAD_CYCLES = 480          # MODE may rise this long before CLK slows
RESTART_CYCLES = 4              # a restart has landed this many CLK edges after its event
RESET_HOLD_PS = 3 * PERIOD_PS[LOWNOISE]
RECORDS_VARIABLE = "PIATRIM_LOGIC_RECORDS"


def bit(handle):
    value = handle.value
    return int(value) if value.is_resolvable else None


def mode_name(lp):
    return LOWNOISE if lp else FAST


@dataclass
class PinEvent:
    kind: str
    ps: int
    cycle: int


@dataclass
class Vote:
    ps: int
    cycle: int
    lp: int
    low_ps: int = None
    valid: bool = False
    outp: int = None
    outp_at_rise: int = None
    outp_moved: bool = False


# REFERENCE SEARCH
def reference_trim(votes, slow_ps):
    """TRIM that the search of How it calibrates gives for these enabled edges, or None."""
    side, code, position = None, 0, 5
    lead = attempts = 0
    for index, vote in enumerate(votes):
        mode = mode_name(vote.lp)
        counted = vote.valid and (not vote.lp or vote.low_ps >= slow_ps)
        if counted:
            lead += 1 if vote.outp else -1
        step_end = abs(lead) == LEAD[mode] or attempts == CAP[mode] - 1
        attempts += 1
        if not step_end:
            continue

        if side is None:
            side = 0 if lead > 0 else 1
            code = 1 << 5
        else:
            trimmed_wins = lead >= 0 if side else lead <= 0
            if trimmed_wins:
                code &= ~(1 << position)
            if position == 0:
                return (side << 6 | code) if index == len(votes) - 1 else None
            position -= 1
            code |= 1 << position
        lead = attempts = 0
    return None


# BENCH
class Bench:
    def __init__(self, dut, name, seed):
        self.dut = dut
        self.name = name
        self.random = random.Random(seed)
        self.probe = cocotb.tops[residual.PROBE]
        self.clock = residual.ClockPin(dut.clk)
        self.comparator = dut.comparator
        self.slow_ps = round(float(dut.RATE_DELAY_NS.value) * 1000)

        self.checks = 0
        self.failures = []
        self.cycle = 0
        self.fall_ps = 0
        self.votes = []
        self.open_vote = None
        self.events = []
        self.ready_rise = None
        self.late_edges_flagged = None
        self.gclk_edges = 0
        self.errors_seen = bit(dut.comparator.errors) or 0
        self.clock_task = None
        self.cal_task = None

    def now(self):
        return round(get_sim_time("ps"))

    def check(self, passed, what):
        self.checks += 1
        if not passed:
            self.failures.append(f"{self.now() / 1000:.3f} ns: {what}")
            self.dut._log.error("FAIL %s", what)
        return passed

    def period(self):
        return self.clock.period_ps

    def check_errors(self, label):
        # Each model error is reported once, by the first check after it
        errors = bit(self.comparator.errors)
        added = errors - self.errors_seen
        self.errors_seen = errors
        return self.check(added == 0, f"{label}: {added} model errors")

    async def start(self, mode=FAST):
        dut = self.dut
        dut.rst_n.value = 0
        dut.cal.value = 0
        dut.mode.value = 1 if mode == LOWNOISE else 0
        dut.vin_mv.value = 0.0
        await self.clock.run(PERIOD_PS[mode])
        for monitor in (self.watch_clock, self.watch_en, self.watch_valid, self.watch_gclk,
                        self.watch_ready, self.watch_trim_path):
            cocotb.start_soon(monitor())
        await Timer(1, "ps")

    # MONITORS
    async def watch_clock(self):
        clk = self.dut.clk
        while True:
            await clk.value_change
            if bit(clk) == 1:
                self.cycle += 1
                if self.open_vote is not None and self.open_vote.low_ps is None:
                    self.open_vote.low_ps = self.now() - self.fall_ps
            else:
                self.fall_ps = self.now()

    async def watch_en(self):
        dut = self.dut
        while True:
            await dut.en.value_change
            if bit(dut.en) == 1:
                self.open_vote = Vote(self.now(), self.cycle, bit(dut.lp), outp_at_rise=bit(dut.outp))
                self.votes.append(self.open_vote)
            else:
                if self.open_vote is not None:
                    self.open_vote.outp_moved = bit(dut.outp) != self.open_vote.outp_at_rise
                self.open_vote = None

    async def watch_valid(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.valid)
            vote = self.open_vote
            if vote is not None and not vote.valid:
                vote.valid = True
                vote.outp = bit(dut.outp)

    async def watch_gclk(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.gclk)
            self.gclk_edges += 1
            if bit(dut.ready) != 1 or not self.events:
                continue
            since_event = self.cycle - self.events[-1].cycle
            if since_event > RESTART_CYCLES + 2 and self.late_edges_flagged is not self.ready_rise:
                self.late_edges_flagged = self.ready_rise
                self.check(False, f"controller clock edge while READY is high, {since_event} cycles after "
                                  f"the last {self.events[-1].kind}")

    async def watch_ready(self):
        dut = self.dut
        while True:
            await dut.ready.value_change
            ready = bit(dut.ready)
            if ready == 1:
                self.ready_rise = PinEvent("ready", self.now(), self.cycle)
                await ReadOnly()
                self.check_ready_outputs()
            elif ready == 0 and bit(dut.rst_n) == 1 and self.ready_rise is not None:
                # READY falls only on a restart, whose event comes after READY rose
                event = self.events[-1] if self.events else None
                if event is not None and event.ps < self.ready_rise.ps:
                    high = self.cycle - self.ready_rise.cycle
                    self.check(False, f"READY rose {self.ready_rise.cycle - event.cycle} cycles after a "
                                      f"{event.kind} and fell {high} cycles later: the earlier calibration "
                                      f"was shown as ready")

    async def watch_trim_path(self):
        dut = self.dut
        watched = [dut.short_in, dut.selp, dut.seln, dut.gndp, dut.gndn, dut.code, dut.half, dut.lp, dut.trim]
        while True:
            fired = await First(*(handle.value_change for handle in watched))
            if bit(dut.rst_n) != 1:
                continue
            if bit(dut.ready) != 0 or bit(dut.en) != 0:
                self.check(False, f"{fired.signal._name} moved while READY was {dut.ready.value} "
                                  f"and EN {dut.en.value}")

    def check_ready_outputs(self):
        dut = self.dut
        known = all(handle.value.is_resolvable
                    for handle in (dut.trim, dut.outp, dut.outn, dut.valid, dut.code, dut.half,
                                   dut.selp, dut.seln, dut.gndp, dut.gndn, dut.short_in, dut.en, dut.lp))
        if not self.check(known, "unknown output or trim-path bit at READY"):
            return
        trim = bit(dut.trim)
        side = trim >> 6
        switches = (bit(dut.selp), bit(dut.seln), bit(dut.gndp), bit(dut.gndn))
        self.check(switches == ((1, 0, 0, 1) if side else (0, 1, 1, 0)),
                   f"body switches {switches} (SELP, SELN, GNDP, GNDN) do not match TRIM[6] at {side}")
        self.check(bit(dut.code) == trim & 63, f"CODE {bit(dut.code)} differs from TRIM {trim:07b}")
        self.check(bit(dut.half) == 1 and bit(dut.short_in) == 0 and bit(dut.en) == 1,
                   "HALF, SHORT or EN wrong at READY")

    # PIN DRIVERS
    def mark(self, kind):
        self.events.append(PinEvent(kind, self.now(), self.cycle))

    async def cal_edge(self, width_ps=None):
        dut = self.dut
        if self.cal_task is not None and not self.cal_task.done():
            self.cal_task.cancel()
        if bit(dut.cal):
            dut.cal.value = 0
            await Timer(1, "ps")
        if width_ps is None:
            width_ps = 3 * self.period()
        dut.cal.value = 1
        self.mark("CAL edge")
        self.cal_task = cocotb.start_soon(self.cal_fall(width_ps))

    async def cal_fall(self, width_ps):
        await Timer(width_ps, "ps")
        self.dut.cal.value = 0

    async def set_mode(self, mode, clock_lag_cycles=0):
        """MODE changes; CLK takes the new rate that many of its cycles later (earlier if negative),
        or keeps its rate if the lag is None."""
        if self.clock_task is not None and not self.clock_task.done():
            self.clock_task.cancel()
        period = PERIOD_PS[mode]
        if clock_lag_cycles is None:
            pass
        elif clock_lag_cycles <= 0:
            await self.clock.run(period)
            await Timer(-clock_lag_cycles * period + 1, "ps")
        else:
            self.clock_task = cocotb.start_soon(self.clock_after(clock_lag_cycles, period))
        self.dut.mode.value = 1 if mode == LOWNOISE else 0
        self.mark("MODE change")

    async def clock_after(self, cycles, period):
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
        await self.clock.run(period)

    async def reset_pulse(self, hold_ps=RESET_HOLD_PS):
        dut = self.dut
        dut.rst_n.value = 0
        self.mark("RST_N fall")
        await Timer(1, "ps")
        self.check(dut.ready.value.is_resolvable and dut.trim.value.is_resolvable and bit(dut.ready) == 0,
                   f"READY {dut.ready.value}, TRIM {dut.trim.value} just after RST_N fell")
        await Timer(hold_ps - 1, "ps")
        dut.rst_n.value = 1
        self.mark("RST_N release")

    async def release(self):
        self.dut.rst_n.value = 1
        self.mark("RST_N release")

    async def wait_cycles(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)

    def set_offset(self, offset_mv):
        self.comparator.offset_mv.value = float(offset_mv)

    def draw_offset(self, mode):
        value = self.random.gauss(0.0, residual.PRETRIM_SIGMA_MV[mode])
        return max(-residual.TRIM_RANGE_MV, min(residual.TRIM_RANGE_MV, value))

    async def read_residual(self):
        return await residual.read_residual(self.probe)

    def trim_mv(self):
        # Input offset that the bodies add now; the noiseless build settles them at once
        comparator = self.comparator
        gain = comparator.TRIM_GAIN_LOWNOISE if bit(self.dut.lp) else comparator.TRIM_GAIN_FAST
        gain = float(gain.value)
        return 1000.0 * gain * (float(comparator.body_p_target.value) - float(comparator.body_n_target.value))

    # CALIBRATION CHECKS
    async def calibration(self, label, limit_mv=None, expected_trim=None, check_bound=True):
        """Waits for the calibration of the last event and checks it; returns its votes or None."""
        dut = self.dut
        event = self.events[-1]
        give_up = event.cycle + max(READY_BOUND.values()) + 16
        while True:
            rise = self.ready_rise
            if rise is not None and rise.ps > event.ps:
                await self.wait_cycles(RESTART_CYCLES + 2)
                if self.ready_rise is rise and bit(dut.ready) == 1:
                    break
                continue
            if self.cycle >= give_up or event is not self.events[-1]:
                self.check(False, f"{label}: READY did not rise after the {event.kind}")
                return None
            await First(RisingEdge(dut.ready), RisingEdge(dut.clk))

        lp = bit(dut.lp)
        mode = mode_name(lp)
        elapsed = rise.cycle - event.cycle
        votes = [vote for vote in self.votes
                 if vote.cycle > event.cycle + RESTART_CYCLES and vote.ps < rise.ps]
        trim = bit(dut.trim)
        reference = reference_trim(votes, self.slow_ps)

        self.check(lp == bit(dut.mode), f"{label}: LP {lp} does not follow MODE")
        if check_bound:
            self.check(elapsed <= READY_BOUND[mode],
                       f"{label}: READY {elapsed} cycles after the {event.kind}, bound {READY_BOUND[mode]}")
        self.check(all(vote.lp == lp for vote in votes), f"{label}: LP changed during the calibration")
        self.check(reference is not None and trim == reference,
                   f"{label}: TRIM {trim:07b}, the search over its {len(votes)} enabled edges gives "
                   + (f"{reference:07b}" if reference is not None else "no end"))
        if expected_trim is not None:
            self.check(trim == expected_trim, f"{label}: TRIM {trim:07b}, expected {expected_trim:07b}")
        if limit_mv is not None:
            value = await self.read_residual()
            self.check(abs(value) <= limit_mv, f"{label}: residual {value:.3f} mV beyond {limit_mv} mV")
        self.check_errors(label)
        self.dut._log.info(f"{label}: {mode}, TRIM {trim:07b} after {len(votes)} enabled edges, "
                           f"{elapsed} cycles")
        return votes

    async def settled(self, label, quiet_cycles=20):
        """After events that may or may not restart: READY must be up and stay up, whichever it is."""
        dut = self.dut
        event = self.events[-1]
        give_up = event.cycle + max(READY_BOUND.values()) + quiet_cycles
        high_since = None
        while self.cycle < give_up:
            await RisingEdge(dut.clk)
            if bit(dut.ready) != 1:
                high_since = None
            elif high_since is None:
                high_since = self.cycle
            elif self.cycle - high_since >= quiet_cycles:
                self.check(bit(dut.lp) == bit(dut.mode), f"{label}: LP does not follow MODE")
                self.check_errors(label)
                return True
        self.check(False, f"{label}: READY not up {max(READY_BOUND.values())} cycles after the {event.kind}")
        return False

    async def wake_check(self, label):
        """After an event on a stopped controller: the clock runs and READY falls within a few cycles."""
        dut = self.dut
        edges = self.gclk_edges
        await self.wait_cycles(RESTART_CYCLES)
        await Timer(self.period() // 2 + 1, "ps")
        self.check(self.gclk_edges > edges, f"{label}: the controller clock did not wake")
        self.check(bit(dut.ready) == 0, f"{label}: READY still high {RESTART_CYCLES} cycles after the event")

    def record(self, crashed=None):
        return {"test": self.name, "checks": self.checks, "failures": self.failures, "crashed": crashed}


def save(bench, crashed=None):
    folder = os.environ.get(RECORDS_VARIABLE)
    if folder:
        with open(Path(folder) / f"{bench.name}.json", "w") as file:
            json.dump(bench.record(crashed), file, indent=1)


async def run(dut, name, body, seed, mode=FAST):
    bench = Bench(dut, name, seed)
    try:
        await bench.start(mode)
        await body(bench)
        bench.check_errors("end of the test")
    except Exception:
        save(bench, traceback.format_exc())
        raise
    save(bench)
    assert not bench.failures, f"{len(bench.failures)} failing checks"


# DIRECTED CASES, DEFAULT PARAMETERS
async def reset_and_first_calibrations(bench):
    dut = bench.dut
    await Timer(4 * bench.period(), "ps")
    outputs = (dut.ready, dut.trim, dut.outp, dut.outn, dut.valid)
    known = all(handle.value.is_resolvable for handle in outputs)
    bench.check(known, "unknown output while RST_N is held low")
    bench.check(bit(dut.ready) == 0, "READY high during reset")

    bench.set_offset(bench.draw_offset(FAST))
    await bench.release()
    await bench.calibration("reset release, fast", RESIDUAL_LIMIT_MV)

    # Reset during a calibration, released in low-noise mode
    await bench.cal_edge()
    await bench.wait_cycles(300)
    await bench.reset_pulse()
    bench.check(all(handle.value.is_resolvable for handle in outputs), "unknown output after RST_N fell")
    await bench.set_mode(LOWNOISE, -4)
    await bench.reset_pulse()
    await bench.calibration("reset release, low-noise", RESIDUAL_LIMIT_MV)


async def cal_after_ready(bench):
    for mode in (FAST, LOWNOISE):
        if mode == LOWNOISE:
            await bench.set_mode(LOWNOISE, -4)
            await bench.calibration("to low-noise", RESIDUAL_LIMIT_MV)
        else:
            await bench.release()
            await bench.calibration("reset release", RESIDUAL_LIMIT_MV)
        for index in range(6):
            await bench.wait_cycles(bench.random.randrange(1, 40))
            await Timer(bench.random.randrange(bench.period()), "ps")
            bench.set_offset(bench.draw_offset(mode))
            await bench.cal_edge(bench.random.randrange(1, 4 * bench.period()))
            await bench.wake_check(f"CAL after READY, {mode} {index}")
            await bench.calibration(f"CAL after READY, {mode} {index}", RESIDUAL_LIMIT_MV)


async def mode_after_ready(bench):
    await bench.release()
    await bench.calibration("reset release", RESIDUAL_LIMIT_MV)
    for index in range(4):
        # CLK slows before MODE rises, as the pin table asks; MODE falls before or after CLK speeds up
        for mode, lag in ((LOWNOISE, -bench.random.randrange(1, 20)), (FAST, bench.random.randrange(0, 20)),
                          (LOWNOISE, -1), (FAST, -bench.random.randrange(1, 20))):
            await bench.wait_cycles(bench.random.randrange(1, 30))
            await Timer(bench.random.randrange(bench.period()), "ps")
            bench.set_offset(bench.draw_offset(mode))
            await bench.set_mode(mode, lag)
            await bench.wake_check(f"MODE after READY, to {mode} {index}")
            await bench.calibration(f"MODE after READY, to {mode} {index}", RESIDUAL_LIMIT_MV)


async def mode_before_clock_slows(bench):
    await bench.release()
    await bench.calibration("reset release", RESIDUAL_LIMIT_MV)
    for lag in (1, 17, 100, 250, 400, 470, MODE_LEAD_CYCLES):
        for start in ("after READY", "during a calibration"):
            if start == "during a calibration":
                await bench.cal_edge()
                await bench.wait_cycles(bench.random.randrange(20, 300))
            else:
                await bench.wait_cycles(bench.random.randrange(1, 30))
            await Timer(bench.random.randrange(bench.period()), "ps")
            bench.set_offset(bench.draw_offset(LOWNOISE))
            await bench.set_mode(LOWNOISE, lag)
            votes = await bench.calibration(f"MODE {lag} cycles before CLK slows, {start}", RESIDUAL_LIMIT_MV)
            if votes:
                fast_votes = [vote for vote in votes if vote.low_ps < bench.slow_ps]
                bench.check(lag < 20 or bool(fast_votes), f"lag {lag}: no enabled edge at 200 MHz")
            await bench.set_mode(FAST, bench.random.randrange(-5, 5))
            await bench.calibration("back to fast", RESIDUAL_LIMIT_MV)

    # Both kinds of low-noise decision at 200 MHz must have come up: late ones and voided ones
    early = [vote for vote in bench.votes
             if vote.lp and vote.low_ps is not None and vote.low_ps < bench.slow_ps]
    bench.check(any(not vote.valid for vote in early), "no low-noise enabled edge at 200 MHz without VALID")
    bench.check(any(vote.valid for vote in early), "no low-noise decision at 200 MHz with VALID")
    bench.dut._log.info(f"low-noise enabled edges at 200 MHz: {len(early)}, "
                        f"{sum(vote.valid for vote in early)} with VALID")


async def reset_in_operation(bench):
    # RST_N is asynchronous: it may fall while CLK is high and the comparator evaluates
    dut = bench.dut
    await bench.release()
    await bench.calibration("reset release", RESIDUAL_LIMIT_MV)
    for mode in (FAST, LOWNOISE, FAST):
        if mode != mode_name(bit(dut.mode)):
            await bench.set_mode(mode, -3)
            await bench.calibration(f"to {mode}", RESIDUAL_LIMIT_MV)
        for phase in (0.25, 0.75):
            await RisingEdge(dut.clk)
            await Timer(round(phase * bench.period()), "ps")
            await bench.reset_pulse()
            level = "high" if phase < 0.5 else "low"
            bench.check_errors(f"{mode}: RST_N falling with CLK {level} after READY")
            await bench.calibration(f"after RST_N in operation, {mode}", RESIDUAL_LIMIT_MV)


# RANDOM PIN SEQUENCES
async def random_sequences(bench, episodes=120):
    dut = bench.dut
    await bench.release()
    await bench.calibration("reset release", RESIDUAL_LIMIT_MV)
    for episode in range(episodes):
        draw = bench.random
        await bench.wait_cycles(draw.randrange(0, 60))
        last_mode_change = -100
        first = len(bench.events)
        reset = None
        for event in range(draw.choice((1, 1, 2, 3, 4))):
            if event > 0:
                limit = 700 if bit(dut.mode) == 0 else 350
                await bench.wait_cycles(draw.randrange(0, limit))
            await Timer(draw.randrange(bench.period()), "ps")
            mode = mode_name(bit(dut.mode))
            kind = draw.choice(("cal", "cal", "mode", "reset"))
            if kind == "mode" and bench.cycle - last_mode_change < 8:
                kind = "cal"
            bench.set_offset(bench.draw_offset(mode))
            if kind == "cal":
                await bench.cal_edge(draw.randrange(1, 4 * bench.period()))
            elif kind == "reset":
                # CAL and MODE may move while RST_N is held low
                if reset is not None:
                    await reset
                hold = RESET_HOLD_PS + draw.randrange(10 * PERIOD_PS[LOWNOISE])
                reset = cocotb.start_soon(bench.reset_pulse(hold))
            else:
                target = LOWNOISE if mode == FAST else FAST
                if target == LOWNOISE:
                    lag = draw.randrange(-20, MODE_LEAD_CYCLES + 1)
                else:
                    lag = draw.randrange(-20, 200)
                bench.set_offset(bench.draw_offset(target))
                await bench.set_mode(target, lag)
                last_mode_change = bench.cycle
        if reset is not None:
            await reset
        label = f"episode {episode}, " + ", ".join(event.kind for event in bench.events[first:])
        await bench.calibration(label, RESIDUAL_LIMIT_MV)


# DIRECTED CASES, NOISELESS
class Steering:
    """Sets the offset before each enabled edge so that the comparator sees input(index, true input)."""

    def __init__(self, bench, virtual_mv, shape):
        self.bench = bench
        self.virtual_mv = virtual_mv
        self.shape = shape
        self.task = cocotb.start_soon(self.steer())

    async def steer(self):
        bench = self.bench
        index = 0
        while True:
            await RisingEdge(bench.dut.en)
            trim = bench.trim_mv()
            bench.set_offset(self.shape(index, self.virtual_mv + trim) - trim)
            index += 1

    async def stop(self):
        self.task.cancel()
        await Timer(1, "ps")
        self.bench.set_offset(self.virtual_mv)
        await Timer(1, "ps")


def sign(value):
    return 1.0 if value >= 0.0 else -1.0


def stale_input_mv(bench):
    # Input whose decision lands between the last VALID_LAG_NS of the high phase and its end, so
    # OUTP moves but VALID never rises
    comparator = bench.comparator
    delay = PERIOD_PS[FAST] / 2000.0 - float(comparator.VALID_LAG_NS.value) / 2.0
    return math.exp((float(comparator.DELAY_FAST_NS.value) - delay) / float(comparator.TAU_FAST_NS.value))


async def steered(bench, label, virtual_mv, shape, limit_mv=None, expected_trim=None):
    steering = Steering(bench, virtual_mv, shape)
    await bench.cal_edge()
    votes = await bench.calibration(label, expected_trim=expected_trim)
    await steering.stop()
    if limit_mv is not None and votes is not None:
        value = await bench.read_residual()
        bench.check(abs(value) <= limit_mv, f"{label}: residual {value:.3f} mV beyond {limit_mv} mV")
    return votes


async def ties(bench):
    await bench.release()
    await bench.calibration("reset release")
    tie = 1 << 6   # BP trimmed by the tied polarity step, every tied bit cleared

    votes = await steered(bench, "fast tie, decisions alternate", 0.0,
                          lambda index, true: 0.01 if index % 2 == 0 else -0.01, expected_trim=tie)
    if votes is not None:
        bench.check(len(votes) == 7 * CAP[FAST], f"fast alternating tie: {len(votes)} enabled edges")

    votes = await steered(bench, "fast tie, no decision", 0.0, lambda index, true: 0.0, expected_trim=tie)
    if votes is not None:
        bench.check(not any(vote.valid for vote in votes), "fast tie at the trip: a decision came")
        bench.check(len(votes) == 7 * CAP[FAST], f"fast tie without decisions: {len(votes)} enabled edges")

    await bench.set_mode(LOWNOISE, -2)
    await bench.calibration("to low-noise")
    votes = await steered(bench, "low-noise tie, decisions alternate", 0.0,
                          lambda index, true: 0.01 if index % 2 == 0 else -0.01, expected_trim=tie)
    if votes is not None:
        bench.check(len(votes) == 7 * CAP[LOWNOISE], f"low-noise alternating tie: {len(votes)} enabled edges")


async def missing_and_stale(bench):
    await bench.release()
    await bench.calibration("reset release")
    stale = stale_input_mv(bench)

    for index in range(4):
        virtual = bench.draw_offset(FAST)
        votes = await steered(bench, f"VALID missing on every third vote {index}", virtual,
                              lambda number, true: 0.0 if number % 3 == 2 else sign(true) * 2.0,
                              RESIDUAL_LIMIT_MV)
        if votes is not None:
            bench.check(sum(not vote.valid for vote in votes) > 0, "no vote without VALID")

    for index in range(4):
        virtual = bench.draw_offset(FAST)
        votes = await steered(bench, f"stale OUTP without VALID {index}", virtual,
                              lambda number, true: sign(true) * (2.0 if number % 3 == 0 else -stale),
                              RESIDUAL_LIMIT_MV)
        if votes is not None:
            moved = [vote for vote in votes if vote.outp_moved and not vote.valid]
            bench.check(len(moved) > 0, "no OUTP change without VALID was produced")

    # Votes of every kind at random: the reference search is the judge
    for index in range(4):
        draw = bench.random
        choices = [0.0, stale, -stale, 1.0, -1.0, 0.01, -0.01]
        await steered(bench, f"random votes {index}", 0.0, lambda number, true: draw.choice(choices))


async def events_near_the_end(bench):
    # CAL or MODE within a few cycles of the end of a calibration
    await bench.release()
    await bench.calibration("reset release")
    virtual = 9.3
    for mode in (FAST, LOWNOISE):
        if mode == LOWNOISE:
            await bench.set_mode(LOWNOISE, -2)
            await bench.calibration("to low-noise")
        bench.set_offset(virtual)
        await bench.cal_edge()
        await bench.calibration(f"{mode} timing run")
        length = bench.ready_rise.cycle - bench.events[-1].cycle
        for before in range(6, -1, -1):
            for phase in (0.1, 0.6):
                await bench.wait_cycles(5)
                await bench.cal_edge()
                await bench.wait_cycles(length - before)
                await Timer(round(phase * bench.period()), "ps")
                await bench.cal_edge()
                await bench.calibration(f"{mode}: CAL {before} cycles before READY, phase {phase}")
        if mode == LOWNOISE:
            for before in range(6, -1, -1):
                await bench.cal_edge()
                await bench.wait_cycles(length - before)
                await Timer(round(0.3 * bench.period()), "ps")
                await bench.set_mode(FAST, None)   # fast mode works at the slow clock too
                await bench.calibration(f"MODE falls {before} cycles before READY")
                await bench.set_mode(LOWNOISE, None)
                await bench.calibration("back to low-noise")


async def mode_glitches(bench):
    # MODE pulses shorter than the synchroniser, near the end of a calibration and after READY
    dut = bench.dut
    await bench.release()
    await bench.calibration("reset release")
    bench.set_offset(9.3)
    await bench.cal_edge()
    await bench.calibration("fast timing run")
    length = bench.ready_rise.cycle - bench.events[-1].cycle
    for before in (3, 2, 1, 0, -1, -20):
        for width_ps in (200, 1000, 3000, 8000):
            for phase in (0.1, 0.45, 0.6, 0.95):
                label = f"MODE pulse of {width_ps} ps, {before} cycles before READY, phase {phase}"
                await bench.wait_cycles(5)
                await bench.cal_edge()
                await bench.wait_cycles(length - before)
                await Timer(round(phase * bench.period()), "ps")
                dut.mode.value = 1
                bench.mark("MODE pulse")
                await Timer(width_ps, "ps")
                dut.mode.value = 0
                bench.mark("MODE pulse end")
                await bench.settled(label)


# TESTS
def cocotb_test(function):
    return cocotb.test(timeout_time=20, timeout_unit="ms")(function)


@cocotb_test
async def test_reset_and_first_calibrations(dut):
    await run(dut, "reset_and_first_calibrations", reset_and_first_calibrations, 11)


@cocotb_test
async def test_cal_after_ready(dut):
    await run(dut, "cal_after_ready", cal_after_ready, 12)


@cocotb_test
async def test_mode_after_ready(dut):
    await run(dut, "mode_after_ready", mode_after_ready, 13)


@cocotb_test
async def test_mode_before_clock_slows(dut):
    await run(dut, "mode_before_clock_slows", mode_before_clock_slows, 14)


@cocotb_test
async def test_reset_in_operation(dut):
    await run(dut, "reset_in_operation", reset_in_operation, 15)


@cocotb_test
async def test_random_sequences(dut):
    await run(dut, "random_sequences", random_sequences, 16)


@cocotb_test
async def test_ties(dut):
    await run(dut, "ties", ties, 21)


@cocotb_test
async def test_missing_and_stale(dut):
    await run(dut, "missing_and_stale", missing_and_stale, 22)


@cocotb_test
async def test_events_near_the_end(dut):
    await run(dut, "events_near_the_end", events_near_the_end, 23)


@cocotb_test
async def test_mode_glitches(dut):
    await run(dut, "mode_glitches", mode_glitches, 24)


# RUNNER
# Ties and constructed votes need the noiseless build, whose bodies also settle at once
NOISELESS = {"NOISE_FAST_MV": 0.0, "NOISE_LOWNOISE_MV": 0.0, "TAU_TRIM_NS": 0.001}
BUILDS = {
    "tt": ({}, ["reset_and_first_calibrations", "cal_after_ready", "mode_after_ready",
                "mode_before_clock_slows", "reset_in_operation", "random_sequences"]),
    "noiseless": (NOISELESS, ["ties", "missing_and_stale", "events_near_the_end", "mode_glitches"]),
}
SEED = 7


def simulate(build, parameters, tests, work):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    folder = work / build
    records = folder / "records"
    records.mkdir(parents=True, exist_ok=True)
    for old in records.glob("*.json"):
        old.unlink()

    problems = []
    runner = get_runner("icarus")
    try:
        runner.build(sources=residual.SOURCES, hdl_toplevel=residual.TOPLEVEL,
                     parameters=residual.parameter_options(parameters), build_args=["-s", residual.PROBE],
                     build_dir=folder, always=True, log_file=folder / "build.log")
        results = runner.test(test_module="model_bench", hdl_toplevel=residual.TOPLEVEL,
                              test_filter=r"\.test_(" + "|".join(tests) + r")$", seed=SEED,
                              plusargs=[f"+model_seed={SEED}"], extra_env={RECORDS_VARIABLE: str(records)},
                              build_dir=folder, log_file=folder / "sim.log")
        count, _ = get_results(results)
        if count != len(tests):
            problems.append(f"{build}: {count} of {len(tests)} tests ran")
    except (SystemExit, RuntimeError) as error:
        problems.append(f"{build}: simulation failed ({error}), see {folder}")

    outcome = []
    for test in tests:
        path = records / f"{test}.json"
        if not path.exists():
            outcome.append({"test": test, "checks": 0, "failures": ["no record: the test did not finish"]})
            continue
        record = json.loads(path.read_text())
        if record["crashed"]:
            record["failures"].append("crashed: " + record["crashed"].strip().splitlines()[-1])
        outcome.append(record)
    return outcome, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_bench.py")
    names = [name for _, tests in BUILDS.values() for name in tests]
    parser.add_argument("--test", action="append", choices=names,
                        help="run only this test (repeatable); the residual record is then left out")
    arguments = parser.parse_args(argv)

    work = ROOT / "build" / "logic" / "model_bench"
    failures = 0
    try:
        for build, (parameters, tests) in BUILDS.items():
            if arguments.test:
                tests = [test for test in tests if test in arguments.test]
                if not tests:
                    continue
            outcome, problems = simulate(build, parameters, tests, work)
            for record in outcome:
                failed = len(record["failures"])
                print(f"{build} {record['test']}: {record['checks']} checks, {failed} failed")
                for failure in record["failures"]:
                    print(f"  FAIL {failure}")
                failures += len(record["failures"])
            for problem in problems:
                print(f"  FAIL {problem}")
            failures += len(problems)

        if not arguments.test:
            residuals, _ = residual.simulate({}, 1000, SEED, work / "residual")
            for mode in residual.MODES:
                value = residual.percentile_999(residuals[mode])
                passed = value <= RESIDUAL_LIMIT_MV
                print(f"residual {mode} over 1000 calibrations: {value:.3f} mV at the 99.9th percentile, "
                      f"limit {RESIDUAL_LIMIT_MV} mV{'' if passed else ', FAIL'}")
                failures += 0 if passed else 1
    except Exception:
        traceback.print_exc()
        failures += 1

    print(f"failures = {failures}")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
