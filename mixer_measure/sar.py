# ============================================================================
# sar.py: reference binary search of the offset trim
# ============================================================================
"""The trim search as the keep rule defines it.

The search starts from mid-code 32 and tests bits 5 down to 0. Setting bit k pulls
if_p down by 2^k steps, and the SAR keeps a trial bit when the comparator sees the
filtered if_p above if_n, that is when the margin below is positive.
"""

BITS = 6
MID_CODE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1


def margin(untrimmed, step, code, comparator_offset, noise=0.0):
    """if_p - if_n at a code, with the comparator's noise, less its offset (V).

    untrimmed is if_p - if_n at mid-code and step the move of one code at the pins.
    """
    if step <= 0:
        raise ValueError(f"the DAC step must be positive, not {step:g} V")
    return untrimmed - step * (code - MID_CODE) + noise - comparator_offset


def allowed_codes(untrimmed, step, comparator_offset, noises, undecided=0.0):
    """Every final code that the keep rule can give, as a sorted list.

    noises holds the comparator's noise at each of the six decisions, first one
    first. A decision whose margin lies within +-undecided may go either way.
    """
    if len(noises) != BITS:
        raise ValueError(f"the search makes {BITS} decisions, and {len(noises)} noise values were given")
    codes = {0}
    for decision, bit in enumerate(range(BITS - 1, -1, -1)):
        following = set()
        for code in codes:
            trial = code | (1 << bit)
            level = margin(untrimmed, step, trial, comparator_offset, noises[decision])
            if level > -undecided:
                following.add(trial)
            if level <= undecided:
                following.add(code)
        codes = following
    return sorted(codes)


def residual_error(residual, step, comparator_offset, code, tolerance):
    """How far the trimmed if_p - if_n lies outside its window (V), 0 inside it.

    The keep rule leaves the residual less the comparator's offset between 0 and
    one step, widened by tolerance. Code 0 has no lower edge and code 63 no upper.
    """
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} is outside 0 to {TOP_CODE}")
    level = residual - comparator_offset
    if code != 0 and level < -tolerance:
        return level + tolerance
    if code != TOP_CODE and level > step + tolerance:
        return level - step - tolerance
    return 0.0
