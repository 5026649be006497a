"""Input-referred supply shift from two outputs and gains."""


def shift(low, high):
    """Absolute change of the input-referred output between two supplies.

    low and high are (output, gain) pairs, each gain measured at its own supply.
    """
    for output, gain in (low, high):
        if not gain > 0:
            raise ValueError(f"gain {gain!r} is not positive")
    return abs(high[0] / high[1] - low[0] / low[1])
