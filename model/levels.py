"""Level ratio and de-emphasis"""

import math


class LevelError(Exception):
    pass


def rlm(levels):
    """Level mismatch ratio of four settled levels, lowest first."""
    if len(levels) != 4 or not all(math.isfinite(v) for v in levels):
        raise LevelError(f"four finite levels needed, got {levels}")
    v0, v1, v2, v3 = levels
    middle = (v0 + v3) / 2
    if v0 == middle:
        raise LevelError("levels 0 and 3 coincide")
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def deemphasis_db(transition_swing, steady_swing):
    """Post-cursor de-emphasis from the transition and steady peak-to-peak swings."""
    if not (transition_swing > 0 and steady_swing > 0):
        raise LevelError(f"swings must be positive: {transition_swing}, {steady_swing}")
    return 20 * math.log10(transition_swing / steady_swing)


def walk_steps_pct(steady_swings, full_swing):
    """Each step of the de-emphasised swing along a walk, as a share of full swing."""
    if len(steady_swings) < 2 or not full_swing > 0:
        raise LevelError("a walk needs two entries and a positive full swing")
    return [100 * abs(b - a) / full_swing for a, b in zip(steady_swings, steady_swings[1:])]
