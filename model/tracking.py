"""Timing of the retention tracking mode, shared by the controller's bench, the retention measurement and the model."""

CLOCK_PERIOD = 20e-9

# check period P and the standby multiple, in cycles
CHECK_PERIOD = 250
STANDBY_MULTIPLE = 16

# longest host burst B and the trip's sweep S, in cycles
BURST = 500
SWEEP = 24

SAFETY = 1.5

# The static refresh interval that holds every cell at the worst crossing (sf,
# 70 C, 1.4 V, worst of 40 samples), against which the mode's power is set.
STATIC_SAFE_INTERVAL = 139.6e-6


def longest_wait(monitor_trip, state):
    """T_m + P_eff + B + S, s: how long a bit of this state may go unrefreshed after its monitor trips.

    A 0 decays with every WBL high, which is standby, so its check period is the standby multiple of P.
    """
    if state not in (0, 1):
        raise ValueError(f"a bit holds 0 or 1, not {state!r}")
    period = CHECK_PERIOD * (STANDBY_MULTIPLE if state == 0 else 1)
    return monitor_trip + (period + BURST + SWEEP) * CLOCK_PERIOD
