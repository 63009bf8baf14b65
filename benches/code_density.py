"""DNL and INL of HEARS from a ramp"""

import collections

import numpy

CODES = 512
MINIMUM_HITS = 8

Linearity = collections.namedtuple("Linearity", "codes dnl inl worst_dnl worst_dnl_code worst_inl worst_inl_code")


def worst(values, codes):
    """The value of largest magnitude and its code; the first one wins a tie."""
    index = int(numpy.argmax(numpy.abs(values)))
    return float(values[index]), int(codes[index])


def linearity(codes, low=0, high=CODES - 1):
    """DNL and INL in LSB of the codes between low and high, from a ramp that overdrives both.

    The codes low and high collect the overdrive and are left out. INL of a code is the error of
    its upper transition against the line through the first and last transitions.
    """
    codes = numpy.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if not 0 <= low < high - 1 <= CODES - 2:
        raise ValueError(f"code range {low} to {high} holds no inner codes within 0 to {CODES - 1}")
    if not numpy.all(numpy.isfinite(codes)) or numpy.any(codes != numpy.round(codes)):
        raise ValueError("the codes hold values that are not whole numbers")
    codes = codes.astype(int)
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError(f"codes from {codes.min()} to {codes.max()} lie outside 0 to {CODES - 1}")

    # count the hits
    hits = numpy.bincount(codes, minlength=CODES).astype(float)
    inner = numpy.arange(low + 1, high)
    average = hits[inner].mean()
    if average < MINIMUM_HITS:
        raise ValueError(f"{average:.1f} hits a code on average, at least {MINIMUM_HITS} needed")

    # Less than one code's worth of hits beyond an end means the ramp may have stopped inside the
    # next code, which would then read narrow.
    for end, beyond in ((low, hits[:low + 1].sum()), (high, hits[high:].sum())):
        if beyond < average:
            raise ValueError(f"code {end} and beyond hold {beyond:.0f} hits against {average:.1f} for an inner "
                             "code, so the ramp does not overdrive it")

    # widths against the average
    dnl = hits[inner] / average - 1
    inl = numpy.cumsum(dnl)
    return Linearity(inner, dnl, inl, *worst(dnl, inner), *worst(inl, inner))
