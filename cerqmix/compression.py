"""Input 1 dB compression from a gain sweep"""

import math


class SweepError(ValueError):
    pass


def check_sweep(powers, values):
    if len(powers) != len(values) or len(powers) < 2:
        raise SweepError("a sweep needs two or more matching power and gain points")
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise SweepError("powers must rise")
    if not all(math.isfinite(value) for value in [*powers, *values]):
        raise SweepError("a sweep point is not finite")


def crossing(powers, gains):
    """Index of the first point whose gain is 1 dB or more below the first point's, or None."""
    check_sweep(powers, gains)
    target = gains[0] - 1.0
    for index in range(1, len(powers)):
        if gains[index] <= target:
            return index
    return None


def compression_point(powers, gains):
    """Input power where gain first falls 1 dB below the small-signal point.

    `powers` rise; the first point is the small-signal reference. Returns
    None when the sweep never compresses by 1 dB.
    """
    index = crossing(powers, gains)
    if index is None:
        return None
    target = gains[0] - 1.0
    low, high = powers[index - 1], powers[index]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return low + fraction * (high - low)


def level_at(powers, levels_db, power):
    """A level in dB at `power`, linear in dB between the two sweep points around it."""
    check_sweep(powers, levels_db)
    if not powers[0] <= power <= powers[-1]:
        raise SweepError(f"{power:g} dBm lies outside the sweep, {powers[0]:g} to {powers[-1]:g} dBm")
    index = next(index for index in range(1, len(powers)) if power <= powers[index])
    low, high = powers[index - 1], powers[index]
    fraction = (power - low) / (high - low)
    return levels_db[index - 1] + fraction * (levels_db[index] - levels_db[index - 1])


def refinement(powers, gains, count, below_db, above_db):
    """Next `count` powers of a sweep whose first point is the small-signal reference.

    They split the first 1 dB bracket evenly. When the second point has
    compressed already they lie below_db (offsets in dB) below it, and when
    no point has they lie above_db above the last.
    """
    if len(below_db) != count or len(above_db) != count:
        raise SweepError(f"{count} points need {count} offsets below and above")
    index = crossing(powers, gains)
    if index is None:
        return [powers[-1] + offset for offset in above_db]
    if index == 1:
        steps = sorted(powers[1] - offset for offset in below_db)
        if steps[0] <= powers[0]:
            raise SweepError(f"a step down to {steps[0]:g} dBm reaches the {powers[0]:g} dBm reference")
        return steps
    low, high = powers[index - 1], powers[index]
    return [low + (high - low) * (number + 1) / (count + 1) for number in range(count)]
