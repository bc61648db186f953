"""What the datasheet promises of the controller, judged cycle by cycle, and the
rules for the host with the age bound that they give."""

import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import tracking  # noqa: E402

ROWS = 16
MONITOR_ONE = 16
MONITOR_ZERO = 17
MONITOR_WORDS = {MONITOR_ONE: 0xFFFF, MONITOR_ZERO: 0x0000}
ALL_ROWS = (1 << 18) - 1
ALL_ONES = 0xFFFF
CYCLE_NS = 20.0
SHORTEST_INTERVAL = 32
LONGEST_INTERVAL = 65535

# The walker counts at most this many requests that wait.
MOST_OWED = 31

# Worst retention that the datasheet publishes: 139.6 us, the worst of 40
# samples at sf, 70 C and 1.4 V, at 50 MHz.
RETENTION_CYCLES = 6980

# Slack of the bounds: the write back comes the cycle after the refresh read,
# and a row's previous write back may have come in the cycle after its request.
SLACK = 3


def effective_interval(interval):
    return max(interval, SHORTEST_INTERVAL)


def ceil_div(numerator, denominator):
    return -(-numerator // denominator)


# rules for the host
def requests_in(cycles, interval):
    """Most requests of the walker that can fall due in a run of cycles."""
    return ceil_div(ROWS * cycles, effective_interval(interval))


def steady_wait(interval):
    """Most cycles from a request to its pair under the first rule."""
    return ceil_div(effective_interval(interval), ROWS)


def idle_after(requests):
    """Idle cycles that the rules ask for after a burst in which requests fell due."""
    return 2 * min(MOST_OWED, requests) + 4


def catch_up(burst, interval):
    """Idle cycles that the rules ask for after a burst, at the most requests it can hold."""
    if burst == 0:
        return 0
    return idle_after(requests_in(burst, interval))


def age_bound(interval, longest_burst):
    """Longest time from one write of a row to the next under the rules."""
    stall = max(steady_wait(interval), longest_burst + catch_up(longest_burst, interval))
    return effective_interval(interval) + stall + SLACK


def stop_cost(length, interval):
    """Cycles that a reset, or refresh switched off, of a given length adds to
    the age of every row: the walker restarts with nothing owed, so the last row
    of its round falls due a whole interval after the release."""
    return length + effective_interval(interval) + steady_wait(interval) + SLACK


def longest_burst(interval, spare=0):
    """Longest burst whose bound, with spare cycles beside it, stays within the
    worst retention."""
    burst = RETENTION_CYCLES
    while burst > 0 and age_bound(interval, burst) + spare > RETENTION_CYCLES:
        burst -= 1
    return burst


@dataclass(frozen=True)
class Access:
    write: bool = False
    write_address: int = 0
    write_data: int = 0
    read: bool = False
    read_address: int = 0

    def packed(self):
        return ((self.write << 25) | (self.write_address << 21) | (self.write_data << 5)
                | (self.read << 4) | self.read_address)


IDLE = Access()


class Outputs(NamedTuple):
    busy: int
    read_go: int
    write_row: int
    read_row: int
    wbl_data: int
    read_data: int

    @classmethod
    def unpack(cls, value):
        return cls(busy=(value >> 69) & 1,
                   read_go=(value >> 68) & 1,
                   write_row=(value >> 50) & ALL_ROWS,
                   read_row=(value >> 32) & ALL_ROWS,
                   wbl_data=(value >> 16) & 0xFFFF,
                   read_data=value & 0xFFFF)


RESET_OUTPUTS = Outputs(busy=0, read_go=0, write_row=0, read_row=0, wbl_data=ALL_ONES, read_data=0)


def single_row(select):
    if select and select & (select - 1) == 0:
        return select.bit_length() - 1
    return None


@dataclass
class Counts:
    host_reads: int = 0
    host_writes: int = 0
    refresh_reads: int = 0
    write_backs: int = 0
    waits: int = 0
    dropped_in_read: int = 0
    dropped_while_waiting: int = 0
    host_bypasses: int = 0
    restore_bypasses: int = 0


class Judge:
    """The controller's outputs against the datasheet, one cycle at a time.

    A host access drives exactly its own row select, read_go and word. Any
    other select is the walker's: a refresh read is a read_row with no host
    read, and a refresh write is a write_row with no host write, which must
    belong to a row read before, not written back since and not written by the
    host since, and must carry that row's word. WBL stays at all ones between
    writes. busy is high in exactly the cycles from a refresh read to the write
    back or to the host write that drops it. A host read returns its row's word
    (the written word for a write of that row in the same cycle) from the next
    rising edge until the next host read."""

    def __init__(self, words):
        self.words = list(words)
        self.counts = Counts()
        self.in_flight = {}
        self.read_data = 0
        self.read_in_flight = None

    def reset(self):
        self.in_flight = {}
        self.read_data = 0
        self.read_in_flight = None

    def step(self, access, outputs, cycle):
        """Returns the faults seen in one cycle with reset released."""
        faults = []
        counts = self.counts
        words = self.words

        if self.read_in_flight is not None:
            self.read_data = self.read_in_flight
            self.read_in_flight = None
        if outputs.read_data != self.read_data:
            faults.append(f"read_data {outputs.read_data:04x}, expected {self.read_data:04x}")

        # read port
        refresh_read = None
        if access.read:
            if outputs.read_row != 1 << access.read_address or not outputs.read_go:
                faults.append(f"host read of row {access.read_address}: read_row "
                              f"{outputs.read_row:04x}, read_go {outputs.read_go}")
        elif outputs.read_row:
            refresh_read = single_row(outputs.read_row)
            if refresh_read is None:
                faults.append(f"read_row {outputs.read_row:04x} selects several rows")
            elif refresh_read >= ROWS:
                faults.append(f"monitor row {refresh_read} read with tracking off")
                refresh_read = None
            if not outputs.read_go:
                faults.append(f"read_row {outputs.read_row:04x} without read_go")
        elif outputs.read_go:
            faults.append("read_go with no row")

        # write port
        refresh_write = None
        if access.write:
            if outputs.write_row != 1 << access.write_address:
                faults.append(f"host write of row {access.write_address}: write_row "
                              f"{outputs.write_row:04x}")
            if outputs.wbl_data != access.write_data:
                faults.append(f"host write: WBL {outputs.wbl_data:04x}, expected "
                              f"{access.write_data:04x}")
        elif outputs.write_row:
            refresh_write = single_row(outputs.write_row)
            if refresh_write is None:
                faults.append(f"write_row {outputs.write_row:04x} selects several rows")
            elif refresh_write not in self.in_flight:
                faults.append(f"write back of row {refresh_write}, which has no refresh read "
                              "waiting")
            elif outputs.wbl_data != words[refresh_write]:
                faults.append(f"write back of row {refresh_write}: WBL {outputs.wbl_data:04x}, "
                              f"row holds {words[refresh_write]:04x}")
        elif outputs.wbl_data != ALL_ONES:
            faults.append(f"WBL {outputs.wbl_data:04x} with no write")

        # busy
        in_flight = bool(self.in_flight) or refresh_read is not None
        if outputs.busy != int(in_flight):
            faults.append(f"busy {outputs.busy} with {len(self.in_flight)} rows in flight"
                          + (" and a refresh read" if refresh_read is not None else ""))

        # host read, returned at the next rising edge
        if access.read:
            counts.host_reads += 1
            if access.write and access.write_address == access.read_address:
                counts.host_bypasses += 1
                self.read_in_flight = access.write_data
            else:
                if refresh_write == access.read_address:
                    counts.restore_bypasses += 1
                self.read_in_flight = words[access.read_address]

        # rows in flight
        if refresh_write in self.in_flight:
            counts.write_backs += 1
            del self.in_flight[refresh_write]
        if access.write and access.write_address in self.in_flight:
            counts.dropped_while_waiting += 1
            del self.in_flight[access.write_address]
        elif access.write and self.in_flight:
            counts.waits += 1
        if refresh_read is not None:
            counts.refresh_reads += 1
            if access.write and access.write_address == refresh_read:
                counts.dropped_in_read += 1
            else:
                self.in_flight[refresh_read] = cycle

        if access.write:
            counts.host_writes += 1
            words[access.write_address] = access.write_data
        return faults


class Ages:
    """Age of each row since its last write, each against the bound that the
    rules for the host give for its window: the bound of the traffic in force,
    the largest since the row's last write, plus the cost of every reset and
    every pause of refresh since then."""

    def __init__(self, cycle, bound, cost=stop_cost):
        self.cost = cost
        self.base = bound
        self.last_write = [cycle] * ROWS
        self.bound = [bound] * ROWS
        self.oldest = [0] * ROWS
        self.oldest_bound = [bound] * ROWS
        self.over = {}
        self.stops = 0
        self.stop = None

    def traffic(self, bound):
        self.base = bound
        self.bound = [max(limit, bound) for limit in self.bound]

    def stopping(self, cycle, interval):
        self.stop = (cycle, interval)

    def stopped(self, cycle, interval):
        """The walker restarts, with the interval that it runs from here on."""
        start, _ = self.stop
        self.stop = None
        self.stops += 1
        cost = self.cost(cycle - start + 1, interval)
        self.bound = [limit + cost for limit in self.bound]

    def judge(self, row, cycle):
        # A row written while the walker is stopped has the stop so far in its window.
        bound = self.bound[row]
        if self.stop is not None:
            start, interval = self.stop
            bound += self.cost(cycle - start + 1, interval)
        age = cycle - self.last_write[row]
        if age > self.oldest[row]:
            self.oldest[row] = age
            self.oldest_bound[row] = bound
        if age > bound and age > self.over.get(row, (0, 0))[0]:
            self.over[row] = (age, bound)

    def restart_oldest(self):
        self.oldest = [0] * ROWS
        self.oldest_bound = list(self.bound)

    def write(self, row, cycle):
        self.judge(row, cycle)
        self.last_write[row] = cycle
        self.bound[row] = self.base

    def settle(self, cycle):
        for row in range(ROWS):
            self.judge(row, cycle)

    def unrefreshed_past(self, limit):
        return [(row, self.oldest[row]) for row in range(ROWS) if self.oldest[row] > limit]


# retention tracking mode
STANDBY_MULTIPLE = tracking.STANDBY_MULTIPLE

# Cycles from the cycle in which a tripping check can first be read to the
# sweep's last write back, with an idle host: the check read, the compare, the
# two rewrites, and 16 reads with their write backs one cycle behind.
SWEEP_CYCLES = 21


def check_period(interval, traffic=True):
    """Cycles between checks: P under traffic, the standby multiple of P otherwise."""
    period = effective_interval(interval)
    return period if traffic else STANDBY_MULTIPLE * period


def track_bound(interval, threshold, burst, sweep=SWEEP_CYCLES, traffic=False):
    """Longest time from one write of a row to the next in tracking mode, for a
    monitor that trips threshold cycles after its rewrite, a host that uses a
    port in at most burst cycles of any burst + sweep, and the sweep. The slack
    covers the cycle after a sweep's last read, from which the check period
    counts again, and the monitor's decay taken at a falling edge."""
    return threshold + check_period(interval, traffic) + burst + sweep + SLACK


class Controller:
    """The controller cycle by cycle in both modes, as the datasheet gives its
    timing: the walker, and in tracking mode the checks, trips, rewrites and
    sweeps. Each step takes the host's access, the static pins and the word that
    the array returned for the previous cycle's read, and gives the outputs of
    the cycle and the events in it."""

    def __init__(self, words, multiple=STANDBY_MULTIPLE):
        self.words = list(words)
        self.multiple = multiple
        self.trips = []
        self.checks = []
        self.dues = []
        self.yields = {"check read": 0, "sweep read": 0, "rewrite": 0, "write back": 0,
                       "dropped write back": 0}
        self.clear()

    def clear(self):
        """Reset."""
        self.phase = 0
        self.owed = 0
        self.pointer = 0
        self.sweep_row = 0
        self.refresh_row = 0
        self.sensing = False
        self.waiting = False
        self.tracking_before = False
        self.checking = False
        self.tripped = False
        self.rewrite_owed = set()
        self.check_owed = set()
        self.periods = 0
        self.low_seen = False
        self.read_data = 0
        self.read_in_flight = None

    def requests(self, enable, tracking):
        """What the falling edge before a cycle asks of it."""
        if tracking:
            fetch = not self.rewrite_owed if self.tripped else bool(self.check_owed)
            if self.tripped:
                fetch_row = self.sweep_row
            else:
                fetch_row = MONITOR_ONE if MONITOR_ONE in self.check_owed else MONITOR_ZERO
        else:
            fetch = enable and self.owed > 0
            fetch_row = self.pointer
        if not self.sensing and not self.waiting and tracking and self.rewrite_owed:
            restore, restore_row = True, min(self.rewrite_owed)
        else:
            restore, restore_row = self.sensing or self.waiting, self.refresh_row
        return fetch, fetch_row, restore, restore_row

    def step(self, access, enable, track, interval, sensed, last_wbl, cycle):
        """Expected outputs of one cycle (read_data as judged at its start)."""
        tracking = enable and track
        fetch, fetch_row, restore, restore_row = self.requests(enable, tracking)

        # ports
        restore_go = restore and not access.write
        fetch_go = fetch and not access.read and not (restore and access.write)
        fetch_overwritten = access.write and access.write_address == fetch_row
        if fetch and not fetch_go:
            self.yields["sweep read" if fetch_row < ROWS else "check read"] += 1
        if restore and not restore_go:
            self.yields["rewrite" if restore_row >= ROWS else "write back"] += 1
            if restore_row == access.write_address:
                self.yields["dropped write back"] += 1
        read_row = 0
        if access.read:
            read_row = 1 << access.read_address
        elif fetch_go:
            read_row = 1 << fetch_row
        write_row = 0
        if access.write:
            write_row = 1 << access.write_address
            wbl = access.write_data
        elif restore_go:
            write_row = 1 << restore_row
            wbl = MONITOR_WORDS.get(restore_row, self.words[restore_row] if restore_row < ROWS
                                    else ALL_ONES)
        else:
            wbl = ALL_ONES

        # host read word
        if self.read_in_flight is not None:
            self.read_data = self.read_in_flight
            self.read_in_flight = None
        read_data = self.read_data

        # rising edge
        interval = effective_interval(interval)
        next_phase = self.phase + (1 if tracking else ROWS)
        due = next_phase >= interval
        wrong = sensed != MONITOR_WORDS[MONITOR_ZERO if self.refresh_row & 1 else MONITOR_ONE]
        low_now = self.low_seen or last_wbl != ALL_ONES
        check_due = tracking and due and (low_now or self.periods == self.multiple - 1)
        mode_on = tracking and not self.tracking_before
        check_trip = tracking and self.checking and wrong and not self.tripped
        trip = mode_on or check_trip
        tripped_next = tracking and (trip or (self.tripped and not (fetch_go and fetch_row == 15)))

        if not enable or tracking != self.tracking_before:
            self.phase, self.owed = 0, 0
        elif tracking:
            self.phase = 0 if self.tripped else next_phase - interval if due else next_phase
        else:
            self.phase = next_phase - interval if due else next_phase
            if due and not fetch_go and self.owed != 31:
                self.owed += 1
            elif fetch_go and not due:
                self.owed -= 1
        if fetch_go:
            self.pointer = (self.pointer + 1) % ROWS
        if trip:
            self.sweep_row = 0
        elif fetch_go and self.tripped and fetch_row < ROWS:
            self.sweep_row = (self.sweep_row + 1) % ROWS

        if trip:
            self.trips.append((cycle, "check" if check_trip and not mode_on else "start"))
        if fetch_go and fetch_row >= ROWS:
            self.checks.append((cycle, fetch_row))
        if check_due:
            self.dues.append((cycle, low_now))

        self.tracking_before = tracking
        self.checking = fetch_go and fetch_row >= ROWS
        self.tripped = tripped_next
        if not tracking:
            self.rewrite_owed = set()
        elif trip:
            self.rewrite_owed = {MONITOR_ONE, MONITOR_ZERO}
        elif restore_go:
            self.rewrite_owed.discard(restore_row)
        if not tracking or trip:
            self.check_owed = set()
        else:
            if fetch_go:
                self.check_owed.discard(fetch_row)
            if check_due:
                self.check_owed |= {MONITOR_ONE, MONITOR_ZERO} if low_now else {MONITOR_ZERO}
        if not tracking or self.tripped:
            self.periods = 0
        elif due:
            self.periods = 0 if check_due else self.periods + 1
        self.low_seen = tracking and not check_due and low_now

        if fetch_go:
            self.refresh_row = fetch_row
        self.sensing = fetch_go and fetch_row < ROWS and not fetch_overwritten
        self.waiting = (restore and restore_row < ROWS and access.write
                        and access.write_address != restore_row)
        busy = int(fetch_go or restore or tripped_next)

        # host read, returned at the next rising edge
        if access.read:
            if access.write and access.write_address == access.read_address:
                self.read_in_flight = access.write_data
            else:
                self.read_in_flight = self.words[access.read_address]
        if access.write:
            self.words[access.write_address] = access.write_data

        return Outputs(busy=busy, read_go=int(bool(read_row)), write_row=write_row,
                       read_row=read_row, wbl_data=wbl, read_data=read_data)

    def due_in(self, interval):
        """Cycles until the next check falls due if no WBL goes low, or None
        while a trip runs."""
        if self.tripped or self.rewrite_owed:
            return None
        to_boundary = effective_interval(interval) - self.phase
        if self.low_seen:
            return to_boundary
        return to_boundary + (self.multiple - 1 - self.periods) * effective_interval(interval)
