"""Synthetic wrdata files for the tests of the bench scripts."""

import numpy as np

VDD = 1.8
RAMP = 1e-9


def logic(crossings, high_first=False):
    """Breakpoints of a logic line that crosses vdd/2 exactly at each given time."""
    level = 1.0 if high_first else 0.0
    times, values = [0.0], [level * VDD]
    for crossing in crossings:
        times += [crossing - RAMP / 2, crossing + RAMP / 2]
        values += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    return np.array(times), np.array(values)


def steps(values, starts, span, initial=0.0):
    """Breakpoints of an analog line that moves to values[i] over span from starts[i]."""
    times, levels = [0.0], [initial]
    for value, start in zip(values, starts):
        times += [start, start + span]
        levels += [levels[-1], value]
    return np.array(times), np.array(levels)


def write_waves(path, stop, signals):
    """A wrdata file with every breakpoint as a row, so each vector is exactly piecewise linear."""
    grid = np.union1d(np.concatenate([times for times, _ in signals.values()]), [stop])
    grid = grid[grid <= stop]
    columns = [grid] + [np.interp(grid, times, values) for times, values in signals.values()]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *signals]) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.15e")
