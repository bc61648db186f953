"""Host traffic for the controller's bench."""

from reference import Access, IDLE, ROWS, ALL_ONES, RETENTION_CYCLES, effective_interval


def random_word(rng):
    pick = rng.random()
    if pick < 0.1:
        return 0
    if pick < 0.2:
        return ALL_ONES
    return rng.getrandbits(16)


class RuleKeeper:
    """Counts the walker's requests (16 for each refresh interval) and the
    idle read cycles followed by idle write cycles that the host has left for
    them."""

    def __init__(self, interval):
        self.interval = effective_interval(interval)
        self.phase = 0
        self.owed = 0
        self.read_was_idle = False

    def stop(self):
        self.phase = 0
        self.owed = 0
        self.read_was_idle = False

    def cycles_to_next_request(self):
        return -(-(self.interval - self.phase) // ROWS)

    def record(self, access, refresh_enable):
        if self.read_was_idle and not access.write and self.owed > 0:
            self.owed -= 1
        self.read_was_idle = not access.read
        if not refresh_enable:
            self.stop()
            return
        self.phase += ROWS
        if self.phase >= self.interval:
            self.phase -= self.interval
            self.owed += 1


class LegalHost:
    """Random host traffic that keeps the rules for the host.

    Between bursts the host leaves a pair of idle cycles for each request
    before the next request falls due, and at random earlier. A burst blocks
    one port or both for up to longest_burst cycles, starts only once every
    request has had its pair, and is followed by idle cycles until the
    requests that it held back have theirs."""

    def __init__(self, rng, interval, share=0.5, burst_chance=0.01, longest_burst=None,
                 hint=None, written=range(ROWS)):
        self.rng = rng
        self.written = list(written)
        self.rules = RuleKeeper(interval)
        self.share = share
        self.burst_chance = burst_chance
        limit = RETENTION_CYCLES - self.rules.interval - 10
        self.longest_burst = limit if longest_burst is None else min(longest_burst, limit)
        self.hint = hint
        self.burst = 0
        self.burst_ports = (False, False)
        self.draining = False
        self.write_idle_next = False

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
            if self.burst == 0:
                self.draining = True
            rules.record(access, refresh_enable)
            return access

        if self.draining:
            # Two idle cycles past the last pair let the last write back end.
            if rules.owed == 0 and rules.read_was_idle:
                self.draining = False
            rules.record(IDLE, refresh_enable)
            return IDLE

        if rules.owed == 0 and not self.write_idle_next and rng.random() < self.burst_chance:
            self.burst = rng.randint(1, self.longest_burst)
            self.burst_ports = rng.choice([(True, False), (False, True), (True, True)])
            return self.next(refresh_enable)

        read = rng.random() < self.share
        write = rng.random() < self.share
        if self.write_idle_next:
            write = False
            self.write_idle_next = False
        elif rules.owed > 0 and (rules.cycles_to_next_request() <= 3 or rng.random() < 0.3):
            if rules.read_was_idle:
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
