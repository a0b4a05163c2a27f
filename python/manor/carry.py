# ------------------------------------------------------------------------------
# carry.py    Coarse step at the bank's major carries
# ------------------------------------------------------------------------------

MAJOR_CARRIES = (16, 32, 48)


def carry_codes(carries=MAJOR_CARRIES):
    """The two codes either side of each carry, whose reach crosses it."""
    return sorted({code for carry in carries for code in (carry - 1, carry)})


def carry_excess_pct(frequency, carries=MAJOR_CARRIES):
    """Greatest excess of a carry step over its neighbouring steps, in %.

    frequency maps each code to its mid-rail frequency. The step into the carry
    code is compared with the mean of the steps just below and just above it,
    or with the one of them that the codes given allow.
    """
    worst = None
    for carry in carries:
        steps = {}
        for code in (carry - 1, carry, carry + 1):
            if code in frequency and code - 1 in frequency:
                steps[code] = frequency[code] - frequency[code - 1]
        if carry not in steps:
            raise ValueError(f"no step into carry {carry}")
        neighbours = [steps[code] for code in (carry - 1, carry + 1) if code in steps]
        if not neighbours:
            raise ValueError(f"no step beside carry {carry}")
        if min(steps.values()) <= 0:
            raise ValueError(f"frequency does not rise with the code around carry {carry}")
        excess = 100 * (steps[carry] * len(neighbours) / sum(neighbours) - 1)
        worst = excess if worst is None else max(worst, excess)
    if worst is None:
        raise ValueError("no carry given")
    return worst
