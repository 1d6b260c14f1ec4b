"""Ring sensitivity from charge kicks"""

import numpy as np

from model import measure


def _merged(rising, falling):
    """Crossings in time order and a flag for the falling ones, which must alternate"""
    times = np.concatenate((rising, falling))
    is_falling = np.concatenate((np.zeros(rising.size), np.ones(falling.size)))
    order = np.argsort(times)
    times, is_falling = times[order], is_falling[order]
    if np.any(is_falling[1:] == is_falling[:-1]):
        index = int(np.argmax(is_falling[1:] == is_falling[:-1]))
        raise ValueError(f"two crossings of one direction in a row near {times[index]:.6e} s")
    return times, is_falling


def kick_shifts(rising, falling, mirror_rising, mirror_falling, kicks, settle, ahead=0.0):
    """Timing shift that each kick leaves on the output, by least squares

    rising and falling are the crossings of the differential output in a run
    with the kicks, mirror_rising and mirror_falling those of the same deck
    with every kick of the opposite sign. Half the difference of each pair of
    crossings is fitted as the sum of the shifts of the kicks that came more
    than settle before it, and crossings closer than settle after a kick or
    than ahead before it are dropped. Returns the period, the shifts, the
    phase of each kick after the rising crossing of the two runs' mean (0 to
    1), and the rms residual.

    The difference removes the slow drift of the free-running period while
    the loads' coupling capacitors and the bias nodes settle, which a fit on
    one run would take for part of every shift. It also cancels the part of
    each shift that goes with the square of the charge, so the shifts are
    the small-signal ones to third order.
    """
    kicks = measure._edges(kicks, 1)
    if not settle > 0:
        raise ValueError(f"settle must be positive, got {settle!r}")
    if not ahead >= 0:
        raise ValueError(f"ahead must not be negative, got {ahead!r}")
    times, is_falling = _merged(measure._edges(rising, 3), measure._edges(falling, 3))
    mirror, mirror_falling_flag = _merged(measure._edges(mirror_rising, 3), measure._edges(mirror_falling, 3))

    # pair each crossing with its twin in the mirror run
    count = min(times.size, mirror.size)
    if count < times.size - 1 or count < mirror.size - 1:
        raise ValueError(f"the two runs have {times.size} and {mirror.size} crossings")
    times, is_falling = times[:count], is_falling[:count]
    mirror, mirror_falling_flag = mirror[:count], mirror_falling_flag[:count]
    if np.any(is_falling != mirror_falling_flag):
        raise ValueError("the two runs do not start on the same crossing")
    middle = (times + mirror) / 2
    if middle[-1] < kicks[-1] + settle:
        raise ValueError("the runs end before the last kick has settled")
    middle_rises = middle[is_falling == 0]
    period = float(np.mean(np.diff(middle_rises)))
    shift = (times - mirror) / 2
    if np.any(np.abs(shift) > period / 4):
        index = int(np.argmax(np.abs(shift) > period / 4))
        raise ValueError(f"the kicks moved the crossing near {middle[index]:.6e} s by more than a quarter period")

    # drop the crossings a kick is still moving, in either run
    keep = np.ones(count, dtype=bool)
    for kick in kicks:
        keep &= ~((np.maximum(times, mirror) > kick - ahead) & (np.minimum(times, mirror) < kick + settle))
    for index, kick in enumerate(kicks):
        following = kicks[index + 1] if index + 1 < kicks.size else np.inf
        between = np.count_nonzero(keep & (middle > kick + settle) & (middle < following))
        if between < 2:
            raise ValueError(f"kick {index} at {kick:.6e} s has {between} settled crossings before the next, need 2")
    if np.count_nonzero(middle < kicks[0]) < 4:
        raise ValueError("fewer than four crossings before the first kick")

    # one step column for each kick
    design = (middle[:, None] > kicks[None, :] + settle).astype(float)[keep]
    shifts, _, rank, _ = np.linalg.lstsq(design, shift[keep], rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the crossings do not separate every kick")
    residual = float(np.sqrt(np.mean((design @ shifts - shift[keep]) ** 2)))

    # phase of each kick on the mean of the two runs, which the shifts leave in place
    index = np.searchsorted(middle_rises, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= middle_rises.size):
        raise ValueError("a kick lies outside the runs' rising crossings")
    phases = (kicks - middle_rises[index]) / (middle_rises[index + 1] - middle_rises[index])
    return period, shifts, np.mod(phases, 1.0), residual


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
