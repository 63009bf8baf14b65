"""In-band input-referred noise of HEARS from capacitances, loop gains and a .noise density.

Every figure is an estimate: ngspice has no periodic noise analysis, so the sampled kT/C terms
come from node capacitances measured by charge steps and the comparator term from a .noise
density held at the comparator's integration-phase bias.
"""

import math

import numpy

BOLTZMANN = 1.380649e-23


def step_capacitance(charge, before, after):
    """Capacitance of a node from the voltage step that a known charge gave it."""
    step = after - before
    if not (math.isfinite(step) and math.isfinite(charge)) or charge == 0 or step == 0:
        raise ValueError(f"charge {charge} C, step {step} V")
    capacitance = charge / step
    if not capacitance > 0:
        raise ValueError(f"{charge} C moved the node by {step} V, which is no capacitance")
    return capacitance


def sampling_noise(top, temperature_c, oversampling):
    """Differential kT/C of both top plates, in band."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(2 * kt / top / oversampling)


def integrator_noise(top, integrator, gain_ratio, temperature_c, oversampling):
    """kT/C of each share on the integrator, referred to the input through the aux pair's gain."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    per_side = kt * top / (integrator * (integrator + top))
    return gain_ratio * math.sqrt(2 * per_side / oversampling)


def leak(top, integrator):
    """The integrator's alpha."""
    return integrator / (integrator + top)


def ntf_inband_gain(alpha, gain_ratio, oversampling, points=20001):
    """rms gain of the noise transfer function over the band, relative to a flat spectrum."""
    pole = alpha - gain_ratio * (1 - alpha)
    omega = numpy.linspace(0.0, math.pi / oversampling, points)
    z_inverse = numpy.exp(-1j * omega)
    ntf = (1 - alpha * z_inverse) / (1 - pole * z_inverse)
    mean_square = numpy.trapezoid(numpy.abs(ntf) ** 2, omega) / math.pi
    return math.sqrt(mean_square)


def integrated_density(frequency, density, upper, lower):
    """rms of a one-sided density (V^2/Hz) between lower and upper, interpolated on log axes."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("the density needs matching frequency and value columns")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise ValueError("the density holds zero, negative or nan values")
    if not (frequency[0] <= lower < upper <= frequency[-1]):
        raise ValueError(f"band {lower:g} to {upper:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = numpy.geomspace(lower, upper, 4001)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density)))
    return math.sqrt(numpy.trapezoid(values, grid))


def comparator_noise(frequency, density, integration_time, alpha, gain_ratio, oversampling, lower=1e3):
    """Comparator noise over one decision's bandwidth 1/(2 T_int), shaped by the loop, in band."""
    if not integration_time > 0:
        raise ValueError(f"integration time {integration_time}")
    rms = integrated_density(frequency, density, 1 / (2 * integration_time), lower)
    return rms * ntf_inband_gain(alpha, gain_ratio, oversampling), rms


def total(*terms):
    for term in terms:
        if not (math.isfinite(term) and term > 0):
            raise ValueError(f"noise term {term} is zero, negative or nan")
    return math.sqrt(sum(term * term for term in terms))
