"""SNDR of HEARS codes"""

import math
import re

import numpy

SAMPLE_RATE = 2e6
OVERSAMPLING = 8
CODES = 512
FULL_SCALE = CODES / 2
MINIMUM_COUNT = 1024

# An off-bin tone leaks into the bins beside it. A neighbour 20 dB above the median in-band bin
# is taken as leakage rather than noise, because the loop's shaped noise stays within 3 dB of
# its median across the band. Below -120 dBc it is rounding, which a noiseless test signal leaves.
LEAKAGE_LIMIT = 100.0
ROUNDING_LIMIT = 1e-12

CODE_LINE = re.compile(r"^\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+(\d+)\s*$")
COUNT_LINE = re.compile(r"^\s*conversions\s*=\s*(\d+)\s*$")


def band_bins(count):
    """The last bin of the band, 125 kHz at 2 MS/s."""
    return count // (2 * OVERSAMPLING)


def coherent_tone(count, wanted, sample_rate=SAMPLE_RATE):
    """The bin coprime with the record length that lies nearest the wanted frequency, and its frequency."""
    if count < 4 or not wanted > 0:
        raise ValueError(f"no tone near {wanted} Hz in {count} conversions")
    target = wanted * count / sample_rate
    candidates = [k for k in range(1, count // 2) if math.gcd(k, count) == 1]
    if not candidates:
        raise ValueError(f"no bin of {count} is coprime with it")
    best = min(candidates, key=lambda k: (abs(k - target), k))
    return best, best * sample_rate / count


def coherent_tones(count, wanted, sample_rate=SAMPLE_RATE):
    """Coherent tones for a list of frequencies, each on its own bin."""
    tones = [coherent_tone(count, frequency, sample_rate) for frequency in wanted]
    bins = [tone[0] for tone in tones]
    if len(set(bins)) != len(bins):
        raise ValueError(f"two of the frequencies {list(wanted)} fall on one bin of {count}")
    return tones


def tone_bin(frequency, count, sample_rate=SAMPLE_RATE):
    """The bin on which a tone lies, which must be a whole one."""
    position = frequency * count / sample_rate
    nearest = round(position)
    if not math.isfinite(position) or abs(position - nearest) > 1e-6 or nearest < 1:
        raise ValueError(f"{frequency} Hz lies at bin {position:.6f} of {count}, which is not coherent")
    return nearest


def check_codes(codes):
    """The codes as floats, after the checks that every measurement needs."""
    codes = numpy.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise ValueError(f"codes must form one record, not an array of shape {codes.shape}")
    count = codes.size
    if count < MINIMUM_COUNT:
        raise ValueError(f"{count} codes, at least {MINIMUM_COUNT} needed")
    if count & (count - 1):
        raise ValueError(f"{count} codes is not a power of two")
    if not numpy.all(numpy.isfinite(codes)):
        raise ValueError("the codes hold nan or infinite values")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError(f"codes from {codes.min():g} to {codes.max():g} lie outside 0 to {CODES - 1}")
    if codes.min() == codes.max():
        raise ValueError(f"every code is {codes[0]:g}, so there is no tone")
    return codes


def power_spectrum(codes):
    """Power of each bin from DC to half the sample rate, in LSB^2 units of the unscaled FFT."""
    return numpy.abs(numpy.fft.rfft(check_codes(codes))) ** 2


def spectrum_dbfs(codes):
    """Each bin in dB against the bin of a full-scale sine, 256 LSB peak."""
    power = power_spectrum(codes)
    count = 2 * (power.size - 1)
    full_scale = (FULL_SCALE * count / 2) ** 2
    with numpy.errstate(divide="ignore"):
        return 10 * numpy.log10(power / full_scale)


def sndr(codes, signal_bin):
    """SNDR over the band in dB: the signal bin against every other bin from 1 to N/16."""
    power = power_spectrum(codes)
    count = 2 * (power.size - 1)
    last = band_bins(count)
    if signal_bin != int(signal_bin):
        raise ValueError(f"signal bin {signal_bin} is not a whole bin, so the tone is not coherent")
    signal_bin = int(signal_bin)
    if not 1 <= signal_bin <= last:
        raise ValueError(f"signal bin {signal_bin} lies outside the band, bins 1 to {last}")

    # find the tone
    band = power[1:last + 1]
    largest = int(numpy.argmax(band)) + 1
    if largest != signal_bin:
        raise ValueError(f"the largest in-band bin is {largest}, not the signal bin {signal_bin}")

    # check for leakage beside it
    noise_bins = numpy.ones(last + 1, dtype=bool)
    noise_bins[0] = False
    noise_bins[signal_bin - 1:signal_bin + 2] = False
    floor = numpy.median(power[:last + 1][noise_bins])
    neighbours = [power[k] for k in (signal_bin - 1, signal_bin + 1) if k >= 1]
    leakage = max(neighbours)
    if leakage > LEAKAGE_LIMIT * floor and leakage > ROUNDING_LIMIT * power[signal_bin]:
        raise ValueError(f"bin {signal_bin} leaks {10 * math.log10(leakage / floor):.1f} dB above the "
                         "median noise bin into its neighbours, so the tone is off its coherent bin")

    # compare signal and the rest of the band
    signal = power[signal_bin]
    noise = band.sum() - signal
    if not noise > 0:
        raise ValueError("the band holds no noise or distortion at all")
    return 10 * math.log10(signal / noise)


def read_codes(path, output=None):
    """Codes from a model testbench file of 'time_ns code' lines, checked against its count.

    The count is a last line 'conversions = N' in the file or, when the testbench's printed
    output is given, in that output, where the testbench prints it. Both must match if both exist.
    """
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")

    # read the counts
    counts = []
    trailer = COUNT_LINE.match(lines[-1])
    if trailer:
        counts.append(int(trailer.group(1)))
        lines = lines[:-1]
    if output is not None:
        printed = output.strip().splitlines()
        summary = COUNT_LINE.match(printed[-1]) if printed else None
        if not summary:
            raise ValueError("the testbench output does not end with 'conversions = N', so the run did not finish")
        counts.append(int(summary.group(1)))
    if not counts:
        raise ValueError(f"{path} does not end with a 'conversions = N' line, so the run did not finish")

    # read the codes
    times = []
    codes = []
    for number, line in enumerate(lines, start=1):
        match = CODE_LINE.match(line)
        if not match:
            raise ValueError(f"{path} line {number} is not 'time_ns code': {line!r}")
        times.append(float(match.group(1)))
        codes.append(int(match.group(2)))
    if any(count != len(codes) for count in counts):
        raise ValueError(f"{path} holds {len(codes)} codes but the count says {' and '.join(map(str, counts))}")
    if not codes:
        raise ValueError(f"{path} holds no conversions")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path} has times that do not rise")
    codes = numpy.array(codes)
    if codes.max() > CODES - 1:
        raise ValueError(f"{path} holds code {codes.max()}, above {CODES - 1}")
    return codes
