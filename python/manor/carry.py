# ------------------------------------------------------------------------------
# carry.py    Coarse step at the bank's major carries
# ------------------------------------------------------------------------------

MAJOR_CARRIES = (16, 32, 48)


def carry_codes(carries=MAJOR_CARRIES):
    """The four codes around each carry: two steps below it and one above."""
    return sorted({code for carry in carries for code in range(carry - 2, carry + 2)})


def carry_excess_pct(frequency, carries=MAJOR_CARRIES):
    """Greatest excess of a carry step over the mean of its two neighbouring steps, in %.

    frequency maps each code to its mid-rail frequency. The step into the carry
    code is compared with the steps just below and just above it.
    """
    worst = None
    for carry in carries:
        try:
            below, at, above = (frequency[code] - frequency[code - 1] for code in (carry - 1, carry, carry + 1))
        except KeyError as missing:
            raise ValueError(f"no frequency for code {missing} around carry {carry}") from None
        if below <= 0 or at <= 0 or above <= 0:
            raise ValueError(f"frequency does not rise with the code around carry {carry}")
        excess = 100 * (2 * at / (below + above) - 1)
        worst = excess if worst is None else max(worst, excess)
    if worst is None:
        raise ValueError("no carry given")
    return worst
