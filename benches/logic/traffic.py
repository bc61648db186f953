"""Host traffic for the controller's bench."""

from collections import deque

from reference import (Access, IDLE, ROWS, ALL_ONES, SWEEP_CYCLES, ceil_div, effective_interval,
                       idle_after, longest_burst as rules_longest_burst)


def random_word(rng):
    pick = rng.random()
    if pick < 0.1:
        return 0
    if pick < 0.2:
        return ALL_ONES
    return rng.getrandbits(16)


class RuleKeeper:
    """Counts the walker's requests (16 for each refresh interval, from the
    release of reset or the rise of refresh_enable) and the pairs that the host
    has left for them. A request falls due at the end of a cycle, so its pair is
    an idle read cycle after that one, followed at once by an idle write cycle."""

    def __init__(self, interval):
        self.interval = effective_interval(interval)
        self.restart()

    def restart(self):
        self.phase = 0
        self.owed = 0
        self.since_start = 0
        self.read_ready = False
        self.just_due = False
        self.running = False

    def cycles_to_next_request(self):
        return ceil_div(self.interval - self.phase, ROWS)

    def round_done(self):
        """Every request has had its pair but one that fell due in the last
        cycle, and the walker's first 16 requests since it started are among
        those served."""
        return self.since_start > ROWS and self.owed <= int(self.just_due)

    def record(self, access, refresh_enable):
        if self.read_ready and not access.write:
            self.owed -= 1
        self.read_ready = not access.read and self.owed > 0
        if not refresh_enable:
            self.restart()
            return
        self.running = True
        self.phase += ROWS
        self.just_due = self.phase >= self.interval
        if self.just_due:
            self.phase -= self.interval
            self.owed += 1
            self.since_start += 1


class LegalHost:
    """Random host traffic that keeps the rules for the host.

    Outside bursts the host leaves a pair of idle cycles for each request
    before the next request falls due, and at random earlier. A burst blocks
    one port or both for up to longest_burst cycles, and a third of them are
    exactly that long. It starts only when every request has had its pair and
    the walker has had its whole round since the last reset or pause, and is
    followed by the idle cycles that the rules ask for."""

    def __init__(self, rng, interval, share=0.5, burst_chance=0.01, longest_burst=None,
                 hint=None, written=range(ROWS)):
        self.rng = rng
        self.written = list(written)
        self.interval = interval
        self.rules = RuleKeeper(interval)
        self.share = share
        self.burst_chance = burst_chance
        self.longest_burst = (rules_longest_burst(interval) if longest_burst is None
                              else longest_burst)
        if burst_chance == 0.0:
            self.longest_burst = 0
        self.hint = hint
        self.burst = 0
        self.burst_ports = (False, False)
        self.drain = 0
        self.write_idle_next = False
        self.wants_burst = False
        self.bursts = []

    def restart(self):
        """The walker has been reset."""
        self.rules.restart()
        self.burst = 0
        self.drain = 0
        self.write_idle_next = False
        self.wants_burst = False

    def address(self):
        if self.hint is not None and self.rng.random() < 0.25:
            row = self.hint()
            if row is not None:
                return row
        return self.rng.randrange(ROWS)

    def random_access(self, read, write):
        write_address = self.address()
        if write_address not in self.written:
            write_address = self.rng.choice(self.written)
        read_address = write_address if self.rng.random() < 0.15 else self.address()
        return Access(write=write, write_address=write_address, write_data=random_word(self.rng),
                      read=read, read_address=read_address)

    def start_burst(self, length, ports=None):
        self.burst = length
        self.bursts.append(length)
        self.requests_before_burst = self.rules.since_start
        self.burst_ports = ports or self.rng.choice([(True, False), (False, True), (True, True)])

    def next(self, refresh_enable):
        rng = self.rng
        rules = self.rules
        if not refresh_enable:
            access = self.random_access(rng.random() < self.share, rng.random() < self.share)
            rules.record(access, refresh_enable)
            return access

        if self.burst > 0:
            self.burst -= 1
            read, write = self.burst_ports
            access = self.random_access(read or rng.random() < self.share,
                                        write or rng.random() < self.share)
            rules.record(access, refresh_enable)
            if self.burst == 0:
                due = rules.since_start - self.requests_before_burst
                self.drain = idle_after(due)
            return access

        if self.drain > 0:
            self.drain -= 1
            rules.record(IDLE, refresh_enable)
            return IDLE

        if (self.longest_burst > 0 and not self.wants_burst and not self.write_idle_next
                and rng.random() < self.burst_chance):
            self.wants_burst = True
        if self.wants_burst and not self.write_idle_next:
            # idle until the backlog is clear
            if not rules.round_done():
                rules.record(IDLE, refresh_enable)
                return IDLE
            self.wants_burst = False
            longest = not self.bursts or rng.random() < 1 / 3
            length = self.longest_burst if longest else rng.randint(1, self.longest_burst)
            self.start_burst(length)
            return self.next(refresh_enable)

        read = rng.random() < self.share
        write = rng.random() < self.share
        if self.write_idle_next:
            write = False
            self.write_idle_next = False
        elif rules.owed > 0 and (rules.cycles_to_next_request() <= 3 or rng.random() < 0.3):
            if rules.read_ready:
                write = False
            else:
                read = False
                self.write_idle_next = True
        access = self.random_access(read, write)
        rules.record(access, refresh_enable)
        return access


class AlternatingBursts:
    """Write bursts and read bursts of equal length, back to back. The writes
    go to a few rows, so the others hold their words on refresh alone."""

    def __init__(self, rng, length, written):
        self.rng = rng
        self.length = length
        self.written = list(written)
        self.count = 0

    def next(self, refresh_enable):
        writing = (self.count // self.length) % 2 == 0
        self.count += 1
        if writing:
            return Access(write=True, write_address=self.rng.choice(self.written),
                          write_data=random_word(self.rng))
        return Access(read=True, read_address=self.rng.randrange(ROWS))


class DenseHost:
    """Random traffic on both ports with no regard for the rules."""

    def __init__(self, rng, share, written):
        self.rng = rng
        self.share = share
        self.written = list(written)

    def next(self, refresh_enable):
        rng = self.rng
        return Access(write=rng.random() < self.share, write_address=rng.choice(self.written),
                      write_data=random_word(rng), read=rng.random() < self.share,
                      read_address=rng.randrange(ROWS))


class TrackingHost:
    """Random traffic that keeps the tracking mode's rule for the host: in any
    burst + sweep consecutive cycles, at most burst cycles use a port. A burst
    uses its ports in every cycle and starts only when the window is empty, so
    it can reach the longest that the rule allows. A quiet host is idle."""

    def __init__(self, rng, burst, share=0.3, written=range(ROWS), sweep=SWEEP_CYCLES):
        self.rng = rng
        self.burst = burst
        self.share = share
        self.written = list(written)
        self.window = deque([False] * (burst + sweep - 1))
        self.used = 0
        self.quiet = False
        self.burst_left = 0
        self.burst_ports = (False, False)
        self.bursts = []

    def start_burst(self, length, ports):
        if self.used != 0:
            raise ValueError("a burst starts with an empty window")
        self.burst_left = min(length, self.burst)
        self.burst_ports = ports
        self.bursts.append(self.burst_left)

    def next(self, refresh_enable):
        rng = self.rng
        if self.burst_left > 0:
            self.burst_left -= 1
            read, write = self.burst_ports
        elif self.quiet:
            read = write = False
        else:
            read = rng.random() < self.share
            write = rng.random() < self.share
        if (read or write) and self.used >= self.burst:
            read = write = False
        active = read or write
        self.used += active - self.window.popleft()
        self.window.append(active)
        if not active:
            return IDLE
        return Access(write=write, write_address=rng.choice(self.written),
                      write_data=random_word(rng), read=read,
                      read_address=rng.randrange(ROWS))
