"""CPU time of a command bench and the simulators it ran, as a line of its log."""

import resource


def seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def line():
    return f"cpu seconds: {seconds():.2f}"
