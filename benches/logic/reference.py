"""Reference of the array, the refresh walker and the age of each row."""

from dataclasses import dataclass, field
from typing import NamedTuple

ROWS = 16
ALL_ONES = 0xFFFF
CYCLE_NS = 20.0
SHORTEST_INTERVAL = 32
LONGEST_INTERVAL = 65535
MOST_OWED = 31

# Age bound
# A request for a row falls due exactly one refresh interval after the
# previous request for it. With the ports free the walker reads the row in the
# cycle after the request and writes it back in the cycle after that. Each
# cycle of a stall (a run of cycles with no idle read cycle followed by an
# idle write cycle) delays the write back by at most one cycle, and between
# stalls the backlog drains faster than it grows. A row therefore waits at
# most the interval plus the longest stall plus those two cycles. The rules
# for the host keep every burst shorter than the worst retention less the
# interval, so the bound stays within the worst retention of 10 us, 500
# cycles at 50 MHz.
AGE_SLACK = 2
RETENTION_CYCLES = 500


def effective_interval(interval):
    return max(interval, SHORTEST_INTERVAL)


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
        return cls(busy=(value >> 65) & 1,
                   read_go=(value >> 64) & 1,
                   write_row=(value >> 48) & 0xFFFF,
                   read_row=(value >> 32) & 0xFFFF,
                   wbl_data=(value >> 16) & 0xFFFF,
                   read_data=value & 0xFFFF)


RESET_OUTPUTS = Outputs(busy=0, read_go=0, write_row=0, read_row=0, wbl_data=ALL_ONES, read_data=0)


@dataclass
class Counts:
    fetches: int = 0
    restores: int = 0
    dropped_in_read: int = 0
    dropped_while_waiting: int = 0
    waits: int = 0
    host_bypasses: int = 0
    restore_bypasses: int = 0
    host_reads: int = 0
    host_writes: int = 0
    most_owed: int = 0
    saturated: int = 0


@dataclass
class Pending:
    row: int
    word: int


class Walker:
    """State of the refresh walker between cycles."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.phase = 0
        self.owed = 0
        self.pointer = 0
        self.pending = None

    def stop(self):
        self.phase = 0
        self.owed = 0

    def request_visible(self, refresh_enable):
        return refresh_enable and self.owed > 0


class Reference:
    """Expected outputs of the controller for each cycle of host access."""

    def __init__(self, words):
        self.words = list(words)
        self.walker = Walker()
        self.read_data = 0
        self.read_in_flight = None
        self.counts = Counts()

    def reset(self):
        self.walker.clear()
        self.read_data = 0
        self.read_in_flight = None

    def step(self, access, refresh_enable, interval):
        """One cycle with reset released. Returns the expected outputs and the
        rows that the controller's write port writes in it."""
        walker = self.walker
        counts = self.counts
        interval = effective_interval(interval)

        if self.read_in_flight is not None:
            self.read_data = self.read_in_flight
            self.read_in_flight = None

        pending = walker.pending
        fetch = (walker.request_visible(refresh_enable) and not access.read
                 and not (pending is not None and access.write))
        restore = pending is not None and not access.write
        fetch_row = walker.pointer

        write_row = 0
        wbl_data = ALL_ONES
        if access.write:
            write_row = 1 << access.write_address
            wbl_data = access.write_data
        elif restore:
            write_row = 1 << pending.row
            wbl_data = pending.word

        read_row = 0
        if access.read:
            read_row = 1 << access.read_address
        elif fetch:
            read_row = 1 << fetch_row

        expected = Outputs(busy=int(fetch or pending is not None),
                           read_go=int(access.read or fetch),
                           write_row=write_row,
                           read_row=read_row,
                           wbl_data=wbl_data,
                           read_data=self.read_data)

        # host read, returned at the next rising edge
        if access.read:
            counts.host_reads += 1
            if access.write and access.write_address == access.read_address:
                self.read_in_flight = access.write_data
                counts.host_bypasses += 1
            else:
                if restore and pending.row == access.read_address:
                    counts.restore_bypasses += 1
                self.read_in_flight = self.words[access.read_address]

        # word in flight
        if pending is not None:
            if restore:
                counts.restores += 1
                walker.pending = None
            elif access.write_address == pending.row:
                counts.dropped_while_waiting += 1
                walker.pending = None
            else:
                counts.waits += 1
        if fetch:
            counts.fetches += 1
            if access.write and access.write_address == fetch_row:
                counts.dropped_in_read += 1
            else:
                walker.pending = Pending(fetch_row, self.words[fetch_row])
            walker.pointer = (walker.pointer + 1) % ROWS

        # requests
        if not refresh_enable:
            walker.stop()
        else:
            walker.phase += ROWS
            due = walker.phase >= interval
            if due:
                walker.phase -= interval
            if due and not fetch:
                if walker.owed == MOST_OWED:
                    counts.saturated += 1
                else:
                    walker.owed += 1
            elif fetch and not due:
                walker.owed -= 1
            counts.most_owed = max(counts.most_owed, walker.owed)

        if access.write:
            counts.host_writes += 1
            self.words[access.write_address] = access.write_data

        return expected


@dataclass
class Ages:
    """Ages of the rows, from the writes that the controller makes.

    A row's age runs from its last write, or from the moment refresh last
    started, whichever is later. Time with refresh off or reset asserted is
    not judged."""

    last_write: list = field(default_factory=lambda: [0] * ROWS)
    oldest: list = field(default_factory=lambda: [0] * ROWS)
    since: int = 0
    running: bool = False
    stall: int = 0
    longest_stall: int = 0
    read_was_idle: bool = False

    def start(self, cycle):
        self.running = True
        self.since = cycle
        self.stall = 0
        self.read_was_idle = False

    def stop(self, cycle):
        if self.running:
            self.settle(cycle)
        self.running = False

    def age(self, row, cycle):
        return cycle - max(self.last_write[row], self.since)

    def settle(self, cycle):
        for row in range(ROWS):
            self.oldest[row] = max(self.oldest[row], self.age(row, cycle))

    def cycle(self, cycle, access, write_row):
        while write_row:
            row = (write_row & -write_row).bit_length() - 1
            write_row &= write_row - 1
            if self.running:
                self.oldest[row] = max(self.oldest[row], self.age(row, cycle))
            self.last_write[row] = cycle
        if not self.running:
            return
        self.stall += 1
        if self.read_was_idle and not access.write:
            self.longest_stall = max(self.longest_stall, self.stall)
            self.stall = 0
        self.read_was_idle = not access.read

    def bound(self, interval):
        return effective_interval(interval) + max(self.longest_stall, self.stall) + AGE_SLACK

    def over(self, limit):
        return [(row, self.oldest[row]) for row in range(ROWS) if self.oldest[row] > limit]
