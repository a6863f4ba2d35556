# Chopped offset figures

import sys
from dataclasses import dataclass

import numpy

from tutbrick.bench.waveform import WaveformError, clock_rising, measured

WAVEFORM = "chop.txt"
SIGNALS = ("v(clk)", "v(outp)", "v(outn)", "i(vdd)")
MIN_PERIODS = 2
PERIOD_TOLERANCE = 0.01

# The offset is referred to the input with the nominal gain, not a measured one.
GAIN = 10


@dataclass
class Figures:
    periods: int
    period_s: float
    start_s: float
    stop_s: float
    vout_mean_v: float
    offset_v: float
    idd_a: float


def average(time, values, start, stop):
    """Mean of values over start to stop, by the trapezoidal rule on the samples and the interpolated ends."""
    inside = (time > start) & (time < stop)
    moments = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                                 [numpy.interp(stop, time, values)]))
    area = numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(moments)) / 2
    return float(area / (stop - start))


def measure(columns):
    time = numpy.array(columns["time"])

    # find the rising clock edges through half the clock's maximum
    rising, level = clock_rising(columns["time"], columns["v(clk)"])
    if not rising:
        raise WaveformError(f"clk never rises through half its maximum, {level:.4g} V")

    # count whole clock periods
    periods = len(rising) - 1
    if periods < MIN_PERIODS:
        raise WaveformError(f"{periods} whole clock periods recorded, at least {MIN_PERIODS} needed")
    start, stop = rising[0], rising[-1]
    period = (stop - start) / periods

    # check the periods are equal
    lengths = numpy.diff(rising)
    worst = int(numpy.argmax(numpy.abs(lengths - period)))
    if abs(lengths[worst] - period) > PERIOD_TOLERANCE * period:
        raise WaveformError(f"clock period {worst + 1} lasts {lengths[worst] * 1e9:.3f} ns against a mean of "
                            f"{period * 1e9:.3f} ns, more than {PERIOD_TOLERANCE:.0%} apart")

    # average the output and the supply current over the whole periods
    vout = numpy.array(columns["v(outp)"]) - numpy.array(columns["v(outn)"])
    idd = -numpy.array(columns["i(vdd)"])
    vout_mean = average(time, vout, start, stop)
    return Figures(periods=periods, period_s=period, start_s=start, stop_s=stop, vout_mean_v=vout_mean,
                   offset_v=vout_mean / GAIN, idd_a=average(time, idd, start, stop))


def main(argv=None):
    figures = measured(argv, "chop", WAVEFORM, SIGNALS, measure)
    if figures is None:
        return 1

    # print the details, then the figures
    print(f"{figures.periods} whole periods of {figures.period_s * 1e9:.3f} ns, "
          f"from {figures.start_s * 1e6:.6f} us to {figures.stop_s * 1e6:.6f} us")
    print(f"periods = {figures.periods}")
    print(f"vout_mean_mv = {figures.vout_mean_v * 1e3:.6f}")
    print(f"offset_uv = {figures.offset_v * 1e6:.4f}")
    print(f"idd_ua = {figures.idd_a * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
