"""Cocotb bench of the refresh controller, coop_ctrl, against the reference."""

import json
import os
import random

import cocotb
from cocotb.triggers import RisingEdge, Timer

from reference import (Access, Ages, Counts, IDLE, Outputs, RESET_OUTPUTS, Reference, ROWS,
                       ALL_ONES, CYCLE_NS, LONGEST_INTERVAL, RETENTION_CYCLES,
                       effective_interval)
from traffic import AlternatingBursts, DenseHost, LegalHost, random_word

SUMMARY = os.environ.get("LOGIC_SUMMARY", "logic_summary.jsonl")
SHOWN_MISMATCHES = 12


def microseconds(cycles):
    return cycles * CYCLE_NS / 1000.0


class Bench:
    """Drives the harness one cycle at a time and checks every cycle.

    Every step starts at the sample point, 0.5 ns after a rising edge. There
    the outputs of the cycle that has just begun are read and compared, and the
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
        self.interval = 64
        self.in_reset = True
        self.counts = Counts()
        self.reference = None
        self.ages = Ages()
        self.fetch_cycles = [[] for _ in range(ROWS)]
        self.hazards_before = self.hazards()

    # pins and probes
    def hazards(self):
        dut = self.dut
        return {"gate enable moved at a rising edge": int(dut.enable_at_edge.value),
                "WBL moved under an open write gate": int(dut.wbl_under_gate.value),
                "select high in the low half": int(dut.select_in_low_half.value)}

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

    def set_refresh(self, enable, interval=None):
        self.refresh_enable = enable
        if interval is not None:
            self.interval = interval
        self.dut.refresh_enable.value = int(enable)
        self.dut.refresh_interval.value = self.interval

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
        if self.in_reset:
            self.reference.reset()
            expected = RESET_OUTPUTS
            self.ages.stop(self.cycle)
        else:
            if self.refresh_enable and not self.ages.running:
                self.ages.start(self.cycle)
            elif not self.refresh_enable and self.ages.running:
                self.ages.stop(self.cycle)
            expected = self.reference.step(access, self.refresh_enable, self.interval)

        value = self.dut.observed.value
        if not value.is_resolvable:
            unknown = sum(1 for bit in str(value) if bit not in "01")
            self.miss(f"{unknown} unknown output bits: {value}")
            return
        outputs = Outputs.unpack(value.to_unsigned())
        if outputs != expected:
            for name, seen, wanted in zip(Outputs._fields, outputs, expected):
                if seen != wanted:
                    self.miss(f"{name} {seen:04x}, expected {wanted:04x}")

        self.ages.cycle(self.cycle, IDLE if self.in_reset else access, outputs.write_row)
        if outputs.read_go and not access.read and not self.in_reset:
            for row in range(ROWS):
                if outputs.read_row >> row & 1:
                    self.fetch_cycles[row].append(self.cycle)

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
        self.in_reset = True
        self.reference.reset()
        self.ages.stop(self.cycle)

    async def release(self):
        await self.wait_until(0.0)
        if self.lag != 0.0:
            await self.step()
        self.dut.reset_n.value = 1
        self.in_reset = False

    async def begin(self, refresh_enable, interval, reset_cycles=2):
        """Resets the controller and takes the array as it stands."""
        if self.reference is None:
            await RisingEdge(self.dut.clk)
            await Timer(0.5, "ns")
            self.lag = 0.0
            self.reference = Reference([0] * ROWS)
            self.reference.counts = self.counts
        self.apply(IDLE)
        await self.assert_reset(self.lag)
        self.set_refresh(refresh_enable, interval)
        await self.idle(reset_cycles)
        words = self.array_words()
        self.reference.words = words if words is not None else [0] * ROWS
        self.ages = Ages()
        self.fetch_cycles = [[] for _ in range(ROWS)]
        await self.release()

    # judgement
    def judge_ages(self, label):
        self.ages.settle(self.cycle)
        bound = self.ages.bound(self.interval)
        oldest = max(self.ages.oldest)
        self.note(f"{label}: oldest row {oldest} cycles ({microseconds(oldest):.2f} us), "
                  f"bound {bound} cycles (interval {effective_interval(self.interval)}, "
                  f"longest stall {self.ages.longest_stall})")
        for row, age in self.ages.over(bound):
            self.miss(f"{label}: row {row} unrefreshed for {age} cycles, bound {bound}")
        interval = effective_interval(self.interval)
        if interval < RETENTION_CYCLES and bound > RETENTION_CYCLES:
            self.miss(f"{label}: traffic stalled the walker past the worst retention")

    def report_starved(self, label):
        self.ages.settle(self.cycle)
        starved = self.ages.over(RETENTION_CYCLES)
        if not starved:
            self.note(f"{label}: no row went unrefreshed for longer than the worst retention")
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
                if words[row] != self.reference.words[row]:
                    self.miss(f"row {row} holds {words[row]:04x}, expected "
                              f"{self.reference.words[row]:04x}")
        for what, count in self.hazards().items():
            if count != self.hazards_before[what]:
                self.miss(f"{what}: {count - self.hazards_before[what]} times")
        counts = self.counts
        self.note(f"{self.cycle} cycles, {counts.host_reads} host reads checked, "
                  f"{counts.fetches} refresh reads, {counts.restores} write backs")
        with open(SUMMARY, "a") as summary:
            summary.write(json.dumps({"test": self.name, "mismatches": self.mismatches,
                                      "cycles": self.cycle, "notes": self.notes}) + "\n")
        assert self.mismatches == 0, f"{self.mismatches} mismatches"


def pending_row(bench):
    def row():
        walker = bench.reference.walker
        if walker.pending is not None:
            return walker.pending.row
        return walker.pointer
    return row


@cocotb.test()
async def legal_traffic(dut):
    """Random traffic that keeps the rules for the host, at several intervals."""
    bench = Bench(dut, "legal_traffic")
    for seed, interval, cycles, share in [(11, 64, 6000, 0.5), (12, 250, 8000, 0.6),
                                          (13, 32, 3000, 0.4), (14, 100, 5000, 0.5)]:
        rng = random.Random(seed)
        await bench.begin(True, interval)
        host = LegalHost(rng, interval, share=share, hint=pending_row(bench),
                         written=rng.sample(range(ROWS), ROWS // 2))
        await bench.run(host, cycles)
        bench.judge_ages(f"interval {interval}")
    counts = bench.counts
    bench.require("a write back that waits", counts.waits)
    bench.require("a write back dropped for a write in its read cycle", counts.dropped_in_read)
    bench.require("a write back dropped for a write while it waits", counts.dropped_while_waiting)
    bench.require("a same-row read and write", counts.host_bypasses)
    bench.require("a read beside the row's write back", counts.restore_bypasses)
    await bench.finish()


@cocotb.test()
async def rule_breaking_traffic(dut):
    """Traffic that breaks the rules: the starved rows are reported, and only
    the outputs and the read words are judged."""
    bench = Bench(dut, "rule_breaking_traffic")

    await bench.begin(True, 250)
    await bench.run(AlternatingBursts(random.Random(21), 125, written=[0, 1]), 12000)
    bench.report_starved("alternating 125-cycle write and read bursts at interval 250")
    bench.note(f"requests lost to a full count: {bench.counts.saturated}")

    await bench.begin(True, 64)
    await bench.run(DenseHost(random.Random(22), 0.8, written=range(4)), 6000)
    bench.report_starved("80% traffic on both ports at interval 64")
    await bench.finish()


@cocotb.test()
async def same_row_read_and_write(dut):
    """A read and a write of one row in one cycle return the written word."""
    bench = Bench(dut, "same_row_read_and_write")
    rng = random.Random(31)

    await bench.begin(False, 64)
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
    await bench.begin(True, 32)
    reference = bench.reference
    for _ in range(40):
        await bench.wait_for(lambda: reference.walker.pending is not None)
        row = reference.walker.pending.row
        await bench.step(Access(read=True, read_address=row))
        await bench.wait_for(lambda: reference.walker.request_visible(True)
                             and reference.walker.pending is None)
        row = reference.walker.pointer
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
    await bench.run(LegalHost(random.Random(41), 20, share=0.5, hint=pending_row(bench)), 2000)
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
    bench.judge_ages("interval 65535")
    bench.note("an interval of 65535 cycles is longer than the worst retention, so its ages "
               "are judged against the interval alone")
    await bench.finish()


@cocotb.test()
async def refresh_off_and_on(dut):
    """Refresh switched off and on under legal traffic."""
    bench = Bench(dut, "refresh_off_and_on")
    rng = random.Random(61)
    await bench.begin(True, 64)
    host = LegalHost(rng, 64, share=0.5, hint=pending_row(bench), written=range(ROWS // 2))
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
    reference = bench.reference
    walker = reference.walker
    counts = bench.counts
    if state == "idle":
        await bench.step()
        return 7.0, lambda: not any(bench.internal(name) for name in
                                    ("owed", "fetch_request", "sensing", "waiting",
                                     "restore_request"))
    if state == "fetch requested":
        await bench.wait_for(lambda: walker.owed > 0 and walker.pending is None)
        return 14.0, lambda: bench.internal("fetch_request") == 1
    if state in ("sensing", "sensing, word captured"):
        before = counts.fetches
        await bench.wait_for(lambda: counts.fetches > before)
        lag = 3.0 if state == "sensing" else 14.0
        return lag, lambda: bench.internal("sensing") == 1
    if state in ("waiting for a write back", "restore requested"):
        before = counts.fetches
        await bench.wait_for(lambda: counts.fetches > before)
        row = walker.pending.row
        await bench.step(Access(write=True, write_address=(row + 1) % ROWS, write_data=0x1234))
        if state == "waiting for a write back":
            return 5.0, lambda: bench.internal("waiting") == 1
        return 14.0, lambda: bench.internal("restore_request") == 1
    if state == "write back":
        before = counts.restores
        await bench.wait_for(lambda: counts.restores > before)
        return 3.0, lambda: bench.dut.write_row.value.to_unsigned() != 0
    if state == "owed requests":
        for step in range(24):
            await bench.step(Access(read=True, read_address=step % ROWS))
        return 11.0, lambda: bench.internal("owed") >= 2
    raise ValueError(state)


@cocotb.test()
async def reset_in_every_state(dut):
    """Reset asserted in each state of the walker, then legal traffic."""
    bench = Bench(dut, "reset_in_every_state")
    rng = random.Random(71)
    states = ["idle", "fetch requested", "sensing", "sensing, word captured",
              "waiting for a write back", "restore requested", "write back", "owed requests"]
    for state in states:
        interval = 32 if state == "owed requests" else 64
        await bench.begin(True, interval)
        if state != "idle":
            host = LegalHost(rng, interval, share=0.5, hint=pending_row(bench))
            await bench.run(host, rng.randint(50, 150))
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
        before = bench.counts.fetches
        await bench.idle(2 * effective_interval(interval) // ROWS + 4)
        if bench.counts.fetches == before:
            bench.miss(f"{state}: no refresh after the reset")
        await bench.run(LegalHost(rng, interval, share=0.5, hint=pending_row(bench)), 200)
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
            await bench.run(LegalHost(rng, 32, share=0.4), 100)
            if kind == "refresh":
                before = bench.counts.restores
                await bench.wait_for(lambda: bench.counts.restores > before)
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
    await bench.finish()


@cocotb.test()
async def host_pins_anywhere_in_the_cycle(dut):
    """Host pins that move at any time from the end of their hold time to
    just before the next rising edge."""
    bench = Bench(dut, "host_pins_anywhere_in_the_cycle")
    rng = random.Random(91)
    await bench.begin(True, 64)
    await bench.run(LegalHost(rng, 64, share=0.5, hint=pending_row(bench)), 3000,
                    apply_after=CYCLE_NS - 1.0, rng=rng)
    bench.judge_ages("interval 64, pins moving anywhere")
    await bench.finish()
