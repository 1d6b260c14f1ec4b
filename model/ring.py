"""Ring sensitivity from charge kicks"""

import numpy as np

from model import measure


def kick_shifts(rising, falling, kicks, settle):
    """Timing shift that each kick leaves on the output, by least squares

    rising and falling are the crossings of the differential output. Every
    crossing is taken as a + j T/2 + d (falling) plus the shifts of the kicks
    that came more than settle before it. Crossings closer than settle after
    a kick are dropped. Returns the period, the shifts, the phase of each kick
    after the rising crossing (0 to 1), and the rms residual of the fit.

    The duty term d may drift through the record, because slow bias nodes
    are still settling after the ring starts, so it is fitted as a quadratic
    in time. A constant d would leave an alternating residual of tens of fs.
    """
    rising = measure._edges(rising, 3)
    falling = measure._edges(falling, 3)
    kicks = measure._edges(kicks, 1)
    if not settle > 0:
        raise ValueError(f"settle must be positive, got {settle!r}")

    # merge the crossings and check that they alternate
    times = np.concatenate((rising, falling))
    is_falling = np.concatenate((np.zeros(rising.size), np.ones(falling.size)))
    order = np.argsort(times)
    times, is_falling = times[order], is_falling[order]
    if np.any(is_falling[1:] == is_falling[:-1]):
        index = int(np.argmax(is_falling[1:] == is_falling[:-1]))
        raise ValueError(f"two crossings of one direction in a row near {times[index]:.6e} s")

    # drop the crossings a kick is still moving
    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick) & (times < kick + settle))
    count = np.arange(times.size)

    # one step column for each kick
    steps = (times[:, None] > kicks[None, :] + settle).astype(float)
    drift = (times - times[0]) / (times[-1] - times[0])
    base = (np.ones(times.size), count / 2, is_falling, is_falling * drift, is_falling * drift ** 2)
    design = np.column_stack(base + (steps,))[keep]
    for index, kick in enumerate(kicks):
        following = kicks[index + 1] + settle if index + 1 < kicks.size else np.inf
        between = np.count_nonzero(keep & (times > kick + settle) & (times < following))
        if between < 2:
            raise ValueError(f"kick {index} at {kick:.6e} s has {between} settled crossings before the next, need 2")
    if np.count_nonzero(keep & (times < kicks[0])) < 4:
        raise ValueError("fewer than four crossings before the first kick")

    solution, _, rank, _ = np.linalg.lstsq(design, times[keep], rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the crossings do not separate every kick")
    offset, period, shifts = solution[0], solution[1], solution[len(base):]
    residual = float(np.sqrt(np.mean((design @ solution - times[keep]) ** 2)))

    # phase of each kick after the last rising crossing, the earlier shifts included
    first_rising = offset + count[is_falling == 0][0] * period / 2
    moved = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    phases = np.mod((kicks - first_rising - moved) / period, 1.0)
    return float(period), shifts, phases, residual


def node_delay(time, node, reference):
    """Lag of a node's waveform behind the reference's, as a fraction of the period"""
    def rising(voltage):
        level = float(np.mean(voltage))
        return measure.edge_times(time, voltage, level, "rising")

    reference_edges = rising(np.asarray(reference, dtype=float))
    node_edges = rising(np.asarray(node, dtype=float))
    if reference_edges.size < 3 or node_edges.size < 3:
        raise ValueError("node delay needs three rising crossings of each waveform")
    period = float(np.mean(np.diff(reference_edges)))
    lags = [np.mod(edge - reference_edges[np.searchsorted(reference_edges, edge) - 1], period)
            for edge in node_edges if edge > reference_edges[0]]
    lag = float(np.angle(np.mean(np.exp(2j * np.pi * np.array(lags) / period))) / (2 * np.pi))
    return lag % 1.0
