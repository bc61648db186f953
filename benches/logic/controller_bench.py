"""Cocotb bench of the refresh controller, coop_ctrl, against what its datasheet promises."""

import json
import os
import random

import cocotb
from cocotb.triggers import RisingEdge, Timer

from reference import (Access, Ages, IDLE, Judge, Outputs, RESET_OUTPUTS, ROWS, ALL_ONES,
                       CYCLE_NS, LONGEST_INTERVAL, MONITOR_ONE, MONITOR_WORDS, MONITOR_ZERO,
                       RETENTION_CYCLES, STANDBY_MULTIPLE, SWEEP_CYCLES, Controller, age_bound,
                       catch_up, effective_interval, longest_burst, stop_cost, track_bound)
from traffic import AlternatingBursts, DenseHost, LegalHost, TrackingHost, random_word

from model import tracking  # noqa: E402  (reference puts the project on the path)

SUMMARY = os.environ.get("LOGIC_SUMMARY", "logic_summary.jsonl")
SHOWN_MISMATCHES = 12

# bound of traffic that keeps no rule, so that its ages are only reported
UNBOUNDED = 10 ** 9


def microseconds(cycles):
    return cycles * CYCLE_NS / 1000.0


class Bench:
    """Drives the harness one cycle at a time and checks every cycle.

    Every step starts at the sample point, 0.5 ns after a rising edge. There
    the outputs of the cycle that has just begun are read and judged, and the
    host pins for the next cycle are set, so they change exactly at the end of
    their hold time."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.log = dut._log
        self.mismatches = 0
        self.notes = []
        self.cycle = 0
        self.lag = 0.0
        self.host_value = None
        self.refresh_enable = False
        self.refresh_track = False
        self.interval = 64
        self.model = None
        self.last_wbl = ALL_ONES
        self.trace = []
        self.stop_cost = stop_cost
        self.in_reset = True
        self.judge = None
        self.ages = None
        self.bound = UNBOUNDED
        self.stopped_at = None
        self.fetch_cycles = [[] for _ in range(ROWS)]
        self.hazards_before = self.hazards()

    @property
    def counts(self):
        return self.judge.counts

    # pins and probes
    def hazards(self):
        dut = self.dut
        return {"gate enable moved at a rising edge": int(dut.enable_at_edge.value),
                "WBL moved under an open write gate": int(dut.wbl_under_gate.value),
                "select high or unknown in the low half": int(dut.select_in_low_half.value)}

    def array_words(self):
        value = self.dut.array_words.value
        if not value.is_resolvable:
            self.miss(f"array holds unknown bits: {value}")
            return None
        flat = value.to_unsigned()
        return [(flat >> (16 * row)) & 0xFFFF for row in range(ROWS)]

    def internal(self, name):
        return int(getattr(self.dut.dut, name).value)

    def apply(self, access):
        value = access.packed()
        if value != self.host_value:
            self.dut.host.value = value
            self.host_value = value

    def set_refresh(self, enable, interval=None, track=None):
        if track is not None:
            self.refresh_track = track
            self.dut.refresh_track.value = int(track)
        if self.ages is not None:
            if self.refresh_enable and not enable and self.stopped_at is None:
                self.stopping()
            elif (enable and not self.refresh_enable and self.stopped_at is not None
                  and not self.in_reset):
                self.restarted()
        self.refresh_enable = enable
        if interval is not None:
            self.interval = interval
        self.dut.refresh_enable.value = int(enable)
        self.dut.refresh_interval.value = self.interval

    def stopping(self):
        """The walker stops for a reset or a pause of refresh."""
        self.stopped_at = self.cycle
        if self.ages is not None:
            self.ages.stopping(self.cycle, self.interval)

    def restarted(self):
        """The walker starts again, and the stop counts against every row."""
        self.ages.stopped(self.cycle, self.interval)
        self.stopped_at = None

    def traffic(self, bound):
        """The age bound that the rules give the traffic from here on."""
        self.bound = bound
        if self.ages is not None:
            self.ages.traffic(bound)

    def miss(self, text):
        self.mismatches += 1
        if self.mismatches <= SHOWN_MISMATCHES:
            self.log.error("%s, cycle %d: %s", self.name, self.cycle, text)

    def note(self, text):
        self.notes.append(text)
        self.log.info("%s: %s", self.name, text)

    async def wait_until(self, lag):
        if lag > self.lag:
            await Timer(round(lag - self.lag, 3), "ns", round_mode="round")
            self.lag = lag

    async def probe(self, lag):
        await self.wait_until(lag)
        value = self.dut.observed.value
        if not value.is_resolvable:
            self.miss(f"unknown outputs {value} at {lag + 0.5:.1f} ns into the cycle")
            return None
        return Outputs.unpack(value.to_unsigned())

    # cycles
    async def step(self, access=IDLE, apply_after=0.0):
        await self.wait_until(apply_after)
        self.apply(access)
        await Timer(round(CYCLE_NS - self.lag, 3), "ns", round_mode="round")
        self.lag = 0.0
        self.cycle += 1
        self.observe(access)

    def observe(self, access):
        value = self.dut.observed.value
        if not value.is_resolvable:
            unknown = sum(1 for bit in str(value) if bit not in "01")
            self.miss(f"{unknown} unknown output bits: {value}")
            return
        outputs = Outputs.unpack(value.to_unsigned())

        if self.in_reset:
            self.judge.reset()
            if self.model is not None:
                self.model.clear()
            if outputs != RESET_OUTPUTS:
                for name, seen, wanted in zip(Outputs._fields, outputs, RESET_OUTPUTS):
                    if seen != wanted:
                        self.miss(f"under reset: {name} {seen:04x}, expected {wanted:04x}")
        elif self.model is not None:
            self.follow_model(access, outputs)
        else:
            for fault in self.judge.step(access, outputs, self.cycle):
                self.miss(fault)
        self.last_wbl = outputs.wbl_data

        if self.ages is not None:
            rows = outputs.write_row
            for row in range(ROWS):
                if rows >> row & 1:
                    self.ages.write(row, self.cycle)
        if outputs.read_go and not access.read and not self.in_reset:
            for row in range(ROWS):
                if outputs.read_row >> row & 1:
                    self.fetch_cycles[row].append(self.cycle)

    def follow_model(self, access, outputs):
        """Judges a cycle against the controller's cycle-exact timing and keeps
        the trace of its own reads and writes."""
        sense = self.dut.sense_data.value
        sensed = sense.to_unsigned() if sense.is_resolvable else -1
        last = self.trace[-1] if self.trace else None
        if last and last[0] == self.cycle - 1 and last[1] == "read" and last[2] >= ROWS:
            self.trace.append((self.cycle, "sensed", self.trace[-1][2], sensed))
        expected = self.model.step(access, self.refresh_enable, self.refresh_track,
                                   self.interval, sensed, self.last_wbl, self.cycle)
        for name, seen, wanted in zip(Outputs._fields, outputs, expected):
            if seen != wanted:
                self.miss(f"{name} {seen:05x}, expected {wanted:05x}")
        if outputs.read_row and not access.read:
            self.trace.append((self.cycle, "read", outputs.read_row.bit_length() - 1))
        if outputs.write_row and not access.write:
            self.trace.append((self.cycle, "write", outputs.write_row.bit_length() - 1))

    async def idle(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run(self, host, cycles, apply_after=None, rng=None):
        for _ in range(cycles):
            lag = 0.0 if apply_after is None else rng.uniform(0.0, apply_after)
            await self.step(host.next(self.refresh_enable), lag)

    async def wait_for(self, condition, host=None, limit=2000):
        for _ in range(limit):
            if condition():
                return True
            await self.step(IDLE if host is None else host.next(self.refresh_enable))
        self.miss("state never reached")
        return False

    # reset
    async def assert_reset(self, lag):
        await self.wait_until(lag)
        self.dut.reset_n.value = 0
        if not self.in_reset and self.stopped_at is None:
            self.stopping()
        self.in_reset = True
        self.judge.reset()

    async def release(self):
        await self.wait_until(0.0)
        if self.lag != 0.0:
            await self.step()
        self.dut.reset_n.value = 1
        self.in_reset = False
        if self.ages is None:
            self.ages = Ages(self.cycle, self.bound, self.stop_cost)
        elif self.stopped_at is not None and self.refresh_enable:
            self.restarted()

    async def begin_tracking(self, interval, bound, track=True, reset_cycles=2):
        """Resets the controller into tracking mode, judged cycle by cycle
        against the controller's timing from here on."""
        self.dut.refresh_track.value = int(track)
        self.refresh_track = track
        await self.begin(True, interval, bound=bound, reset_cycles=reset_cycles)
        if self.model is None:
            self.model = Controller(self.judge.words)
        self.model.words = self.judge.words
        self.model.clear()

    async def begin(self, refresh_enable, interval, bound=None, reset_cycles=2):
        """Resets the controller, and from the release on holds the traffic to
        a bound (the bound of a host with no bursts unless given). The rows keep
        their ages across the reset, and the reset counts against them."""
        if self.judge is None:
            await RisingEdge(self.dut.clk)
            await Timer(0.5, "ns")
            self.lag = 0.0
            self.judge = Judge([0] * ROWS)
        self.apply(IDLE)
        await self.assert_reset(self.lag)
        self.refresh_enable = refresh_enable
        self.interval = interval
        self.dut.refresh_enable.value = int(refresh_enable)
        self.dut.refresh_interval.value = interval
        await self.idle(reset_cycles)
        words = self.array_words()
        self.judge.words = words if words is not None else [0] * ROWS
        self.fetch_cycles = [[] for _ in range(ROWS)]
        self.traffic(age_bound(interval, 0) if bound is None else bound)
        await self.release()

    # judgement
    def judge_ages(self, label, within_retention=True):
        ages = self.ages
        ages.settle(self.cycle)
        row = max(range(ROWS), key=lambda row: ages.oldest[row])
        self.note(f"{label}: oldest row {row}, {ages.oldest[row]} cycles "
                  f"({microseconds(ages.oldest[row]):.2f} us) against its bound of "
                  f"{ages.oldest_bound[row]}; bound of the traffic {self.bound} cycles "
                  f"(interval {effective_interval(self.interval)})")
        for row, (age, bound) in sorted(ages.over.items()):
            self.miss(f"{label}: row {row} unrefreshed for {age} cycles, bound {bound}")
        ages.over = {}
        if within_retention:
            widest = max(max(ages.bound), max(ages.oldest_bound))
            if widest > RETENTION_CYCLES:
                self.miss(f"{label}: the rules' bound of {widest} cycles passes the worst "
                          f"retention of {RETENTION_CYCLES}")
        ages.restart_oldest()

    def report_starved(self, label):
        self.ages.settle(self.cycle)
        self.ages.over = {}
        starved = self.ages.unrefreshed_past(RETENTION_CYCLES)
        oldest = max(self.ages.oldest)
        self.ages.restart_oldest()
        if not starved:
            self.note(f"{label}: oldest row {oldest} cycles ({microseconds(oldest):.1f} us), "
                      "no row unrefreshed for longer than the worst retention")
            return
        listing = ", ".join(f"{row} ({age} cycles, {microseconds(age):.1f} us)"
                            for row, age in starved)
        self.note(f"{label}: {len(starved)} rows unrefreshed past the worst retention "
                  f"({RETENTION_CYCLES} cycles): {listing}")

    def require(self, what, count):
        if count == 0:
            self.miss(f"the traffic never made {what}")

    async def finish(self):
        await self.step()
        await self.step()
        await Timer(CYCLE_NS / 2, "ns")
        self.lag += CYCLE_NS / 2
        words = self.array_words()
        if words is not None:
            for row in range(ROWS):
                if words[row] != self.judge.words[row]:
                    self.miss(f"row {row} holds {words[row]:04x}, expected "
                              f"{self.judge.words[row]:04x}")
        for what, count in self.hazards().items():
            if count != self.hazards_before[what]:
                self.miss(f"{what}: {count - self.hazards_before[what]} times")
        counts = self.counts
        if self.model is not None:
            self.note(f"{self.cycle} cycles, {len(self.model.checks)} check reads, "
                      f"{len(self.model.trips)} trips, judged cycle by cycle")
        else:
            self.note(f"{self.cycle} cycles, {counts.host_reads} host reads checked, "
                      f"{counts.refresh_reads} refresh reads, {counts.write_backs} write backs")
        with open(SUMMARY, "a") as summary:
            summary.write(json.dumps({"test": self.name, "mismatches": self.mismatches,
                                      "cycles": self.cycle, "notes": self.notes}) + "\n")
        assert self.mismatches == 0, f"{self.mismatches} mismatches"


def pending_row(bench):
    """A row for the host to aim at: one in flight, or the walker's next."""
    def row():
        if bench.judge.in_flight:
            return next(iter(bench.judge.in_flight))
        return bench.internal("pointer")
    return row


async def burst_traffic(bench, host, cycles):
    """Runs a host whose bursts reach the rules' longest, held to its bound."""
    bench.traffic(age_bound(bench.interval, host.longest_burst))
    await bench.run(host, cycles)
    if not host.bursts or max(host.bursts) != host.longest_burst:
        bench.miss(f"interval {bench.interval}: no burst of {host.longest_burst} cycles, "
                   f"bursts {sorted(host.bursts)[-3:]}")
    await settle_down(bench, host)


async def settle_down(bench, host):
    """Ends the bursts, and runs until every row has been written under the
    bound of a host with no bursts, so that a reset may follow within the
    rules."""
    host.burst_chance = 0.0
    await bench.wait_for(lambda: host.burst == 0 and host.drain == 0, host,
                         limit=host.longest_burst + 100)
    bench.traffic(age_bound(bench.interval, 0))
    await bench.run(host, 2 * effective_interval(bench.interval) + 50)


@cocotb.test()
async def legal_traffic(dut):
    """Random traffic that keeps the rules for the host, at several intervals:
    first with no burst, then with bursts up to the longest that the rules
    allow."""
    bench = Bench(dut, "legal_traffic")
    for seed, interval, share in [(11, 64, 0.5), (12, 250, 0.6), (13, 32, 0.4), (14, 100, 0.5)]:
        rng = random.Random(seed)
        await bench.begin(True, interval)
        host = LegalHost(rng, interval, share=share, burst_chance=0.0, hint=pending_row(bench),
                         written=rng.sample(range(ROWS), ROWS // 2))
        await bench.run(host, 2500)
        bench.judge_ages(f"interval {interval}, no burst")

        host.burst_chance = 0.01
        host.longest_burst = longest_burst(interval)
        await burst_traffic(bench, host, 2 * host.longest_burst + 3000)
        bench.judge_ages(f"interval {interval}, bursts up to {host.longest_burst} cycles")
    counts = bench.counts
    bench.require("a write back that waits", counts.waits)
    bench.require("a write back dropped for a write in its read cycle", counts.dropped_in_read)
    bench.require("a write back dropped for a write while it waits", counts.dropped_while_waiting)
    bench.require("a same-row read and write", counts.host_bypasses)
    bench.require("a read beside the row's write back", counts.restore_bypasses)
    await bench.finish()


@cocotb.test()
async def reset_between_bursts(dut):
    """A reset between two bursts of legal traffic. The rows keep their ages
    across it, and the bound adds what the datasheet says a reset costs."""
    bench = Bench(dut, "reset_between_bursts")
    rng = random.Random(101)
    cases = [(250, "after the catch-up", 1), (250, "before the catch-up", 1),
             (250, "in the burst", 3), (64, "before the catch-up", 2)]
    for interval, when, length in cases:
        await bench.begin(True, interval)
        # The reset counts from the cycle in which reset_n falls to the one in
        # which it rises.
        burst = longest_burst(interval, spare=stop_cost(length + 1, interval))
        host = LegalHost(rng, interval, share=0.5, burst_chance=0.0, longest_burst=burst,
                         hint=pending_row(bench), written=range(4))
        bench.traffic(age_bound(interval, burst))
        await bench.run(host, 300)
        await bench.wait_for(host.rules.round_done, host)
        host.start_burst(burst, (True, True))
        run = {"in the burst": burst // 2, "before the catch-up": burst,
               "after the catch-up": burst + catch_up(burst, interval)}[when]
        await bench.run(host, run)

        await bench.assert_reset(rng.uniform(1.0, 18.0))
        await bench.idle(length)
        await bench.release()
        host.restart()
        await bench.wait_for(host.rules.round_done, host, limit=3 * interval)
        host.start_burst(burst, (True, True))
        await bench.run(host, burst)
        await settle_down(bench, host)
        bench.judge_ages(f"interval {interval}, reset of {length} cycles {when}, "
                         f"bursts of {burst} cycles")
    await bench.finish()


@cocotb.test()
async def rule_breaking_traffic(dut):
    """Traffic that breaks the rules: the starved rows are reported, and only
    the outputs and the read words are judged."""
    bench = Bench(dut, "rule_breaking_traffic")

    await bench.begin(True, 250, bound=UNBOUNDED)
    await bench.run(AlternatingBursts(random.Random(21), 125, written=[0, 1]), 12000)
    bench.report_starved("alternating 125-cycle write and read bursts at interval 250")

    await bench.begin(True, 64, bound=UNBOUNDED)
    await bench.run(DenseHost(random.Random(22), 0.8, written=range(4)), 6000)
    bench.report_starved("80% traffic on both ports at interval 64")
    await bench.finish()


@cocotb.test()
async def same_row_read_and_write(dut):
    """A read and a write of one row in one cycle return the written word."""
    bench = Bench(dut, "same_row_read_and_write")
    rng = random.Random(31)

    await bench.begin(False, 64, bound=UNBOUNDED)
    for row in range(ROWS):
        await bench.step(Access(write=True, write_address=row, write_data=random_word(rng)))
    for row in range(ROWS):
        word = random_word(rng)
        await bench.step(Access(write=True, write_address=row, write_data=word,
                                read=True, read_address=row))
        await bench.step(Access(write=True, write_address=(row + 1) % ROWS,
                                write_data=~word & ALL_ONES, read=True, read_address=row))
    await bench.step(Access(write=True, write_address=5, write_data=0x0000, read=True,
                            read_address=5))
    await bench.step(Access(write=True, write_address=5, write_data=ALL_ONES, read=True,
                            read_address=5))
    await bench.step(Access(read=True, read_address=5))

    # beside the walker: the row it reads, the row it writes back
    await bench.begin(True, 32, bound=UNBOUNDED)
    judge = bench.judge
    for _ in range(40):
        await bench.wait_for(lambda: bool(judge.in_flight))
        row = next(iter(judge.in_flight))
        await bench.step(Access(read=True, read_address=row))
        await bench.wait_for(lambda: bench.internal("owed") > 0 and not judge.in_flight)
        row = bench.internal("pointer")
        word = random_word(rng)
        await bench.step(Access(write=True, write_address=row, write_data=word))
        await bench.step(Access(write=True, write_address=row, write_data=~word & ALL_ONES,
                                read=True, read_address=row))
    bench.require("a read beside the row's write back", bench.counts.restore_bypasses)
    bench.require("a write back dropped for a write in its read cycle",
                  bench.counts.dropped_in_read)
    await bench.finish()


@cocotb.test()
async def short_intervals(dut):
    """Intervals under 32 act as 32."""
    bench = Bench(dut, "short_intervals")
    for interval in [0, 1, 16, 31, 32, 33]:
        await bench.begin(True, interval)
        await bench.idle(4 * effective_interval(interval) + 4)
        for row in range(ROWS):
            fetches = bench.fetch_cycles[row]
            gaps = {later - earlier for earlier, later in zip(fetches, fetches[1:])}
            if len(fetches) < 3 or gaps != {effective_interval(interval)}:
                bench.miss(f"interval {interval}: row {row} read at cycles {fetches}")
        bench.judge_ages(f"interval {interval}, idle host")

    await bench.begin(True, 20)
    await bench.run(LegalHost(random.Random(41), 20, share=0.5, burst_chance=0.0,
                              hint=pending_row(bench)), 2000)
    bench.judge_ages("interval 20, legal traffic")
    await bench.finish()


@cocotb.test()
async def longest_interval(dut):
    """The longest interval, 65535 cycles, with sparse host traffic."""
    bench = Bench(dut, "longest_interval")
    await bench.begin(True, LONGEST_INTERVAL)
    host = LegalHost(random.Random(51), LONGEST_INTERVAL, share=0.05, burst_chance=0.0,
                     written=range(ROWS // 2, ROWS))
    await bench.run(host, LONGEST_INTERVAL + LONGEST_INTERVAL // ROWS + 8)
    for row in range(ROWS):
        if not bench.fetch_cycles[row]:
            bench.miss(f"row {row} never read")
    first = bench.fetch_cycles[0]
    if len(first) != 2 or first[1] - first[0] != LONGEST_INTERVAL:
        bench.miss(f"row 0 read at cycles {first}")
    bench.judge_ages("interval 65535", within_retention=False)
    bench.note("an interval of 65535 cycles is longer than the worst retention, so its ages "
               "are judged against the rules' bound alone")
    await bench.finish()


@cocotb.test()
async def refresh_off_and_on(dut):
    """Refresh switched off and on under legal traffic, each pause counted
    against the rows' ages."""
    bench = Bench(dut, "refresh_off_and_on")
    rng = random.Random(61)
    await bench.begin(True, 64)
    host = LegalHost(rng, 64, share=0.5, burst_chance=0.0, hint=pending_row(bench),
                     written=range(ROWS // 2))
    for _ in range(12):
        await bench.run(host, rng.randint(100, 700))
        bench.set_refresh(False)
        await bench.run(host, rng.randint(1, 200))
        bench.set_refresh(True)
    await bench.run(host, 300)
    bench.judge_ages("interval 64, refresh switched")
    await bench.finish()


async def reach(bench, state):
    """Brings the walker into a state and returns when, in the cycle, to
    assert reset."""
    judge = bench.judge
    counts = bench.counts
    if state == "idle":
        await bench.step()
        return 7.0, lambda: not any(bench.internal(name) for name in
                                    ("owed", "fetch_request", "sensing", "waiting",
                                     "restore_request"))
    if state == "fetch requested":
        await bench.wait_for(lambda: bench.internal("owed") > 0 and not judge.in_flight)
        return 14.0, lambda: bench.internal("fetch_request") == 1
    if state in ("sensing", "sensing, word captured"):
        before = counts.refresh_reads
        await bench.wait_for(lambda: counts.refresh_reads > before)
        lag = 3.0 if state == "sensing" else 14.0
        return lag, lambda: bench.internal("sensing") == 1
    if state in ("waiting for a write back", "restore requested"):
        before = counts.refresh_reads
        await bench.wait_for(lambda: counts.refresh_reads > before and bool(judge.in_flight))
        row = next(iter(judge.in_flight))
        await bench.step(Access(write=True, write_address=(row + 1) % ROWS, write_data=0x1234))
        if state == "waiting for a write back":
            return 5.0, lambda: bench.internal("waiting") == 1
        return 14.0, lambda: bench.internal("restore_request") == 1
    if state == "write back":
        before = counts.write_backs
        await bench.wait_for(lambda: counts.write_backs > before)
        return 3.0, lambda: bench.dut.write_row.value.to_unsigned() != 0
    if state == "owed requests":
        for step in range(24):
            await bench.step(Access(read=True, read_address=step % ROWS))
        return 11.0, lambda: bench.internal("owed") >= 2
    raise ValueError(state)


@cocotb.test()
async def reset_in_every_state(dut):
    """Reset asserted in each state of the walker, then legal traffic. The
    rows keep their ages across every reset."""
    bench = Bench(dut, "reset_in_every_state")
    rng = random.Random(71)
    states = ["idle", "fetch requested", "sensing", "sensing, word captured",
              "waiting for a write back", "restore requested", "write back", "owed requests"]
    for state in states:
        interval = 32 if state == "owed requests" else 64
        await bench.begin(True, interval)
        if state != "idle":
            host = LegalHost(rng, interval, share=0.5, burst_chance=0.0,
                             hint=pending_row(bench))
            await bench.run(host, rng.randint(50, 150))
        if state == "owed requests":
            # The host's reads break the first rule on purpose.
            bench.traffic(age_bound(interval, 24))
        lag, in_state = await reach(bench, state)
        await bench.wait_until(lag - 0.1)
        if not in_state():
            bench.miss(f"reset meant for state '{state}' came in another state")
        await bench.assert_reset(lag)
        outputs = await bench.probe(lag + 0.2)
        if outputs is not None and (outputs.busy or outputs.read_data):
            bench.miss(f"{state}: busy {outputs.busy} read_data {outputs.read_data:04x} "
                       "under reset")
        await bench.idle(rng.randint(1, 3))
        await bench.release()
        before = bench.counts.refresh_reads
        await bench.idle(2 * effective_interval(interval) // ROWS + 4)
        if bench.counts.refresh_reads == before:
            bench.miss(f"{state}: no refresh after the reset")
        await bench.run(LegalHost(rng, interval, share=0.5, burst_chance=0.0,
                                  hint=pending_row(bench)), 300)
        bench.judge_ages(f"after reset in state '{state}'")
    await bench.finish()


@cocotb.test()
async def reset_during_write_back(dut):
    """Reset in the high half of a write holds WBL and the gate to its end."""
    bench = Bench(dut, "reset_during_write_back")
    rng = random.Random(81)
    for kind in ("refresh", "host"):
        for lag in (0.1, 2.5, 8.9):
            await bench.begin(True, 32)
            await bench.run(LegalHost(rng, 32, share=0.4, burst_chance=0.0), 100)
            if kind == "refresh":
                before = bench.counts.write_backs
                await bench.wait_for(lambda: bench.counts.write_backs > before)
            else:
                await bench.step(Access(write=True, write_address=7,
                                        write_data=random_word(rng)))
            start = await bench.probe(0.0)
            await bench.assert_reset(lag)
            for when in (lag + 0.1, 9.4):
                outputs = await bench.probe(when)
                if start is None or outputs is None:
                    continue
                if outputs.write_row != start.write_row or outputs.wbl_data != start.wbl_data:
                    bench.miss(f"{kind} write cut by reset at {lag + 0.5:.1f} ns: row "
                               f"{outputs.write_row:04x} WBL {outputs.wbl_data:04x} "
                               f"at {when + 0.5:.1f} ns")
            outputs = await bench.probe(10.1)
            if outputs is not None and (outputs.write_row or outputs.read_row or outputs.read_go):
                bench.miss(f"{kind} write: a select is high after the falling edge")
            await bench.idle(2)
            await bench.release()
            await bench.idle(4)
    bench.judge_ages("resets during writes")
    await bench.finish()


@cocotb.test()
async def host_pins_anywhere_in_the_cycle(dut):
    """Host pins that move at any time from the end of their hold time to
    just before the next rising edge."""
    bench = Bench(dut, "host_pins_anywhere_in_the_cycle")
    rng = random.Random(91)
    await bench.begin(True, 64)
    host = LegalHost(rng, 64, share=0.5, burst_chance=0.0, hint=pending_row(bench))
    await bench.run(host, 3000, apply_after=CYCLE_NS - 1.0, rng=rng)
    bench.judge_ages("interval 64, pins moving anywhere")
    await bench.finish()


# retention tracking mode
def set_decay(bench, column=0, one_threshold=0, zero_threshold=0):
    """Lets the harness's monitor rows decay, 0 for never."""
    bench.dut.decay_column.value = column
    bench.dut.one_threshold.value = one_threshold
    bench.dut.zero_threshold.value = zero_threshold


def tracking_stop_cost(burst):
    """What a reset or a pause costs each row in tracking mode: its length, then
    the trip's sweep at release under the host's rule, or the walker's restart."""
    def cost(length, interval):
        return length + max(burst + SWEEP_CYCLES, stop_cost(0, interval))
    return cost


def own_events(bench, start=0):
    return [event for event in bench.trace[start:] if event[1] in ("read", "write")]


def judge_sweeps(bench, label, start=0):
    """Every check that reads a wrong word is followed by the rewrite of row 16,
    then of row 17, and then by the reads of rows 0 to 15 in order, each written
    back unless the host writes it first, with no other own read or write
    between. Returns the number of such trips."""
    trace = bench.trace
    trips = 0
    index = start
    while index < len(trace):
        cycle, kind, *rest = trace[index]
        index += 1
        if kind != "sensed" or rest[1] == MONITOR_WORDS[rest[0]]:
            continue
        events = [event for event in trace[index:] if event[1] in ("read", "write")]
        # the other monitor row may already be on its way
        if events and events[0][1] == "read" and events[0][2] >= ROWS and events[0][0] == cycle:
            events = events[1:]
        writes = [event[2] for event in events if event[1] == "write"]
        reads = [event[2] for event in events if event[1] == "read"]
        if len(reads) < ROWS or len(writes) < 2:
            bench.miss(f"{label}: trip at cycle {cycle} ended without its sweep")
            break
        last_read = [event[0] for event in events if event[1] == "read"][ROWS - 1]
        # A reset or a start of tracking begins the trip anew.
        if any(cycle < restart <= last_read for restart, cause in bench.model.trips
               if cause == "start"):
            continue
        if writes[:2] != [MONITOR_ONE, MONITOR_ZERO] or reads[:ROWS] != list(range(ROWS)):
            bench.miss(f"{label}: trip at cycle {cycle}: writes {writes[:4]}, reads "
                       f"{reads[:ROWS]}")
        rewrite_done = next(event[0] for event in events
                            if event[1] == "write" and event[2] == MONITOR_ZERO)
        first_read = next(event[0] for event in events if event[1] == "read")
        if first_read <= rewrite_done:
            bench.miss(f"{label}: sweep read at cycle {first_read} before the rewrite at "
                       f"{rewrite_done}")
        trips += 1
        # past the sweep
        while index < len(trace) and trace[index][0] <= last_read + 1:
            index += 1
    return trips


def check_reads(bench, start=0):
    return [(event[0], event[2]) for event in bench.trace[start:]
            if event[1] == "read" and event[2] >= ROWS]


@cocotb.test()
async def tracking_checks(dut):
    """Checks in both periods with an idle host and no decay: the first after
    the start's trip reads both rows within P, then row 17 alone every standby
    multiple of P; a write with a 0 brings the next check within P and it reads
    both rows, a write of all ones does not; steady traffic checks every P."""
    bench = Bench(dut, "tracking_checks")
    rng = random.Random(201)
    interval = 64
    standby = STANDBY_MULTIPLE * interval
    set_decay(bench)
    await bench.begin_tracking(interval, bound=UNBOUNDED)
    start = len(bench.trace)
    await bench.idle(4 * standby + 2 * interval)
    reads = check_reads(bench, start)
    if bench.counts.host_reads or bench.model.trips[-1][1] != "start":
        bench.miss("the start's trip is missing")
    rows = [row for _, row in reads]
    # The first check reads row 16 ahead of row 17, so the gaps start after it.
    cycles = [cycle for cycle, row in reads if row == MONITOR_ZERO][1:]
    gaps = {later - earlier for earlier, later in zip(cycles, cycles[1:])}
    if rows[:2] != [MONITOR_ONE, MONITOR_ZERO] or MONITOR_ONE in rows[2:] or gaps != {standby}:
        bench.miss(f"standby checks: rows {rows}, gaps {sorted(gaps)}")
    bench.note(f"standby: checks of row 17 every {sorted(gaps)} cycles at P = {interval}, "
               f"multiple {STANDBY_MULTIPLE}")

    for word in (0xFFFE, 0x0000, 0x7FFF, ALL_ONES, 0xFFEF):
        await bench.idle(rng.randint(1, standby))
        start = len(bench.trace)
        await bench.step(Access(write=True, write_address=rng.randrange(ROWS), write_data=word))
        written = bench.cycle
        await bench.idle(standby + interval + 2)
        reads = check_reads(bench, start)
        low = word != ALL_ONES
        first = reads[0] if reads else (None, None)
        if low and (first[1] != MONITOR_ONE or first[0] - written > interval + 1):
            bench.miss(f"write of {word:04x} at cycle {written}: checks {reads[:3]}")
        if not low and any(row == MONITOR_ONE for _, row in reads):
            bench.miss(f"write of all ones at cycle {written}: checks {reads[:3]}")
        bench.note(f"write of {word:04x}: next check {first[0] - written} cycles after it, "
                   f"rows {[row for cycle, row in reads if cycle <= first[0] + 1]}")

    # traffic with a 0 in every check period
    start = len(bench.trace)
    host = TrackingHost(rng, 40, share=0.3)
    await bench.run(host, 12 * interval)
    reads = check_reads(bench, start)
    cycles = [cycle for cycle, row in reads if row == MONITOR_ONE]
    gaps = [later - earlier for earlier, later in zip(cycles, cycles[1:])]
    if len(cycles) < 8 or max(gaps) > interval + 40 or min(gaps) < interval - 40:
        bench.miss(f"checks under traffic at cycles {cycles}")
    bench.note(f"traffic: checks of row 16 every {min(gaps)} to {max(gaps)} cycles, "
               f"host reads holding them {bench.model.yields['check read']} cycles")
    await bench.finish()


@cocotb.test()
async def tracking_trips(dut):
    """Trips caused by checks: row 17 decaying with time in standby, then row
    16 decaying under write traffic, each trip rewriting both rows before the
    sweep; no row's age passes the mode's bound."""
    bench = Bench(dut, "tracking_trips")
    rng = random.Random(211)
    interval = 64
    threshold = 2500
    bench.stop_cost = tracking_stop_cost(0)
    set_decay(bench, column=5, zero_threshold=threshold)
    bound = track_bound(interval, threshold, 0)
    await bench.begin_tracking(interval, bound=bound)
    await bench.idle(3 * (threshold + STANDBY_MULTIPLE * interval))
    trips = judge_sweeps(bench, "row 17 in standby")
    if trips < 2:
        bench.miss(f"row 17 in standby: {trips} trips caused by checks")
    bench.judge_ages(f"row 17 decaying after {threshold} cycles, idle host",
                     within_retention=False)
    bench.note(f"row 17 in standby: {trips} trips caused by checks, bound {bound} cycles")

    burst = 100
    threshold = 6000
    start = len(bench.trace)
    set_decay(bench, column=12, one_threshold=150, zero_threshold=threshold)
    bench.traffic(track_bound(interval, threshold, burst, traffic=True))
    host = TrackingHost(rng, burst, share=0.3)
    await bench.run(host, 6000)
    trips = judge_sweeps(bench, "row 16 under traffic", start)
    one_trips = sum(1 for event in bench.trace[start:]
                    if event[1] == "sensed" and event[2] == MONITOR_ONE
                    and event[3] != MONITOR_WORDS[MONITOR_ONE])
    if trips < 2 or one_trips < 2:
        bench.miss(f"row 16 under traffic: {trips} trips, {one_trips} wrong reads of row 16")
    yields = bench.model.yields
    for what in ("check read", "sweep read", "rewrite", "write back", "dropped write back"):
        bench.require(f"a {what} held by the host", yields[what])
    bench.note(f"row 16 under traffic: {trips} trips caused by checks; host held "
               + ", ".join(f"{what} {count}" for what, count in yields.items()))
    bench.judge_ages("row 16 decaying after 150 low cycles under traffic",
                     within_retention=False)
    await bench.finish()


async def quiet_until(bench, host, condition, limit):
    host.quiet = True
    reached = await bench.wait_for(lambda: host.used == 0 and condition(), host, limit=limit)
    host.quiet = False
    return reached


@cocotb.test()
async def tracking_bursts(dut):
    """At the datasheet's check period, host bursts as long as the mode's rule
    allows: just before a check falls due, as a trip starts and in the middle of
    a sweep. No row's age passes the mode's bound."""
    bench = Bench(dut, "tracking_bursts")
    rng = random.Random(221)
    interval = tracking.CHECK_PERIOD
    burst = tracking.BURST
    threshold = 3000
    standby = STANDBY_MULTIPLE * interval
    bench.stop_cost = tracking_stop_cost(burst)
    set_decay(bench, column=9, one_threshold=600, zero_threshold=threshold)
    bound = track_bound(interval, threshold, burst)
    await bench.begin_tracking(interval, bound=bound)
    host = TrackingHost(rng, burst, share=0.25)
    await bench.run(host, 1500)

    for ports in [(True, False), (True, True)]:
        reached = await quiet_until(bench, host,
                                    lambda: bench.model.due_in(interval) == 1,
                                    limit=standby + 2 * burst)
        if reached:
            due = bench.cycle + 1
            host.start_burst(burst, ports)
            await bench.run(host, burst + SWEEP_CYCLES + 20)
            reads = [cycle for cycle, _ in check_reads(bench) if cycle > due - 1]
            if not reads or reads[0] != due + burst:
                bench.miss(f"check held by a {burst}-cycle burst from cycle {due}: read at "
                           f"{reads[:1]}")
        await bench.run(host, rng.randint(200, 800))

    # as a trip starts, holding the rewrite, and in the middle of the sweep
    model = bench.model
    for ports, row in [((False, True), MONITOR_ONE), ((True, True), MONITOR_ONE),
                       ((False, True), 8), ((True, False), 8)]:
        trips = len(model.trips)
        if row == MONITOR_ONE:
            def reached():
                return len(model.trips) > trips
        else:
            def reached():
                return model.tripped and not model.rewrite_owed and model.sweep_row == row
        if await quiet_until(bench, host, reached, limit=threshold + 2 * standby):
            start = bench.cycle + 1
            host.start_burst(burst, ports)
            await bench.run(host, burst + SWEEP_CYCLES + 20)
            # Nothing of the controller's own uses a port that the burst holds.
            held = [event for event in own_events(bench)
                    if start <= event[0] < start + burst
                    and ports[event[1] == "write"]]
            after = [event for event in own_events(bench) if event[0] >= start]
            if held or not after:
                bench.miss(f"burst from cycle {start} on ports {ports}: own reads and writes "
                           f"{held[:2] or after[:2]}")
        await bench.run(host, rng.randint(200, 800))

    await bench.run(host, 3000)
    trips = judge_sweeps(bench, "bursts")
    bench.note(f"{trips} trips caused by checks, bursts {host.bursts}")
    bench.judge_ages(f"P {interval}, bursts of {burst} cycles, monitors after 600 low cycles "
                     f"and {threshold} cycles", within_retention=False)
    await bench.finish()


@cocotb.test()
async def tracking_resets_and_mode_changes(dut):
    """Reset in a check, a rewrite, a sweep and at rest, tracking switched off
    and on, and refresh switched off and on, under traffic; each start of
    tracking trips and sweeps."""
    bench = Bench(dut, "tracking_resets_and_mode_changes")
    rng = random.Random(231)
    interval = 64
    burst = 100
    threshold = 2000
    bench.stop_cost = tracking_stop_cost(burst)
    set_decay(bench, column=3, one_threshold=300, zero_threshold=threshold)
    bound = track_bound(interval, threshold, burst)
    await bench.begin_tracking(interval, bound=bound)
    host = TrackingHost(rng, burst, share=0.3)
    model = bench.model
    states = {
        "check read": lambda: bool(model.checks) and model.checks[-1][0] == bench.cycle,
        "rewrite": lambda: bool(model.rewrite_owed) and len(model.trips) > 1,
        "sweep": lambda: model.tripped and not model.rewrite_owed and model.sweep_row == 7,
        "rest": lambda: not model.tripped and not model.check_owed,
    }
    for state, reached in states.items():
        await bench.run(host, rng.randint(100, 400))
        if not await bench.wait_for(reached, host, limit=6000):
            continue
        trips = len(model.trips)
        await bench.assert_reset(rng.uniform(1.0, 18.0))
        await bench.idle(rng.randint(1, 3))
        await bench.release()
        await bench.run(host, 40)
        if len(model.trips) != trips + 1 or model.trips[-1][1] != "start":
            bench.miss(f"reset in {state}: trips {model.trips[trips:]}")

    for change in ("tracking", "refresh"):
        for _ in range(3):
            await bench.run(host, rng.randint(100, 1500))
            trips = len(model.trips)
            bench.stopping()
            if change == "tracking":
                bench.set_refresh(True, track=False)
            else:
                bench.set_refresh(False)
            await bench.run(host, rng.randint(1, 200))
            if change == "tracking":
                bench.set_refresh(True, track=True)
                bench.restarted()
            else:
                bench.set_refresh(True)
            await bench.run(host, 40)
            if len(model.trips) != trips + 1 or model.trips[-1][1] != "start":
                bench.miss(f"{change} switched on: trips {model.trips[trips:]}")
    await bench.run(host, 2000)
    trips = judge_sweeps(bench, "resets and mode changes")
    bench.note(f"{len(model.trips)} trips, {trips} of them caused by checks")
    bench.judge_ages("resets and mode changes", within_retention=False)
    await bench.finish()
