"""The logic bench's own measurements, kept apart from the simulator so that pytest can check them."""


def worst_latency(latencies, waited):
    """Largest latency of a dict of runs. A run that saw no event counts as waited, the cycles that it waited,
    which is a lower bound and fails any limit below it."""
    if not latencies:
        raise ValueError("no latency to take the worst of")
    values = [waited if value is None else value for value in latencies.values()]
    if any(not isinstance(value, int) or value < 0 for value in values):
        raise ValueError(f"latencies must be counts of cycles: {latencies}")
    return max(values)


def rising_edges(levels, before=0):
    """Rises of a 0/1 sequence, counting one at the first sample if the level before it was 0."""
    count, last = 0, before
    for level in levels:
        if level not in (0, 1):
            raise ValueError(f"level {level!r} is not 0 or 1")
        count += level == 1 and last == 0
        last = level
    return count


def mean_error(phases, n):
    """Error of the ring's mean frequency over the periods between the first and last of phases, its cycle count
    at successive ref edges, as a share of N times the reference."""
    if len(phases) < 2 or any(not isinstance(phase, (int, float)) or isinstance(phase, bool) for phase in phases):
        raise ValueError(f"the ring's phase is not known over the whole span: {list(phases)[:4]}")
    return (phases[-1] - phases[0]) / ((len(phases) - 1) * n) - 1
