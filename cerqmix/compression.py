"""Input 1 dB compression from a gain sweep"""


def compression_point(powers, gains):
    """Input power where gain first falls 1 dB below the small-signal point.

    `powers` rise; the first point is the small-signal reference. Returns
    None when the sweep never compresses by 1 dB.
    """
    if len(powers) != len(gains) or len(powers) < 2:
        raise ValueError("a sweep needs two or more matching power and gain points")
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise ValueError("powers must rise")
    target = gains[0] - 1.0
    for index in range(1, len(powers)):
        if gains[index] <= target:
            low, high = powers[index - 1], powers[index]
            fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return low + fraction * (high - low)
    return None
