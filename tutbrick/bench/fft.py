# Coherent FFT figures

import sys
from dataclasses import dataclass

import numpy

from tutbrick.bench.waveform import WaveformError, clock_rising, crossings, measured

WAVEFORM = "fft.txt"
SIGNALS = ("v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)")
MIN_SIGNAL_PERIODS = 2
HARMONICS = range(2, 10)
COHERENCE = 0.1

# wrdata writes 9 significant digits unless the deck sets numdgt. That keeps a 50 ns step exact,
# but a step that is not a short decimal needs numdgt=15 to pass this check.
STEP_TOLERANCE = 1e-6

# An exactly zero harmonic reads this level rather than minus infinity.
FLOOR_DBC = -400.0


@dataclass
class Figures:
    samples: int
    step_s: float
    signal_period_s: float
    clock_period_s: float
    signal_periods: int
    clock_periods: int
    vin_amplitude_v: float
    vout_amplitude_v: float
    harmonics_dbc: dict
    thd_dbc: float
    chopped_gain_db: float


def signal_period(time, vin):
    """Period of vin from its zero crossings of one direction, rising if there are two of them."""
    if min(vin) >= 0 or max(vin) <= 0:
        raise WaveformError(f"vin never crosses zero; it stays between {min(vin):.4g} V and {max(vin):.4g} V")
    rising, falling = crossings(time, vin, 0.0)

    # A record that starts on a rising zero crossing may find only one rising crossing inside it,
    # since its last sample can read a hair below zero. Its falling crossings then give the period.
    for edges in (rising, falling):
        if len(edges) >= 2:
            return (edges[-1] - edges[0]) / (len(edges) - 1)
    raise WaveformError(f"vin crosses zero {len(rising)} times rising and {len(falling)} times falling; "
                        f"the record is too short to find its period, at least {MIN_SIGNAL_PERIODS} "
                        "signal periods needed")


def clock_period(time, clock):
    """Period of clk from its rising crossings through half its maximum."""
    rising, level = clock_rising(time, clock)
    if len(rising) < 2:
        raise WaveformError(f"clk rises {len(rising)} times through {level:.4g} V, at least 2 needed")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def whole_periods(span, period, step, name):
    """Number of periods in span, which must be whole within a tenth of a step."""
    count = round(span / period)
    miss = span - count * period
    if count < 1 or abs(miss) >= COHERENCE * step:
        raise WaveformError(f"the record is not coherent with the {name}: it spans {span / period:.6f} periods "
                            f"of {period * 1e9:.4f} ns, {miss * 1e9:+.4f} ns from a whole number, "
                            f"more than {COHERENCE} of a step of {step * 1e9:.4f} ns")
    return count


def level_dbc(power, reference):
    if power <= 0:
        return FLOOR_DBC
    return max(FLOOR_DBC, 10 * numpy.log10(power / reference))


def measure(columns):
    time = numpy.array(columns["time"])
    samples = len(time) - 1
    span = time[-1] - time[0]
    step = span / samples

    # check the steps are uniform
    steps = numpy.diff(time)
    worst = int(numpy.argmax(numpy.abs(steps - step)))
    if abs(steps[worst] - step) > STEP_TOLERANCE * step:
        raise WaveformError(f"the steps are not uniform: step {worst + 1} is {steps[worst] * 1e9:.6f} ns against "
                            f"a mean of {step * 1e9:.6f} ns; the deck must linearize the record")

    # count whole signal periods
    vin = numpy.array(columns["v(inp)"]) - numpy.array(columns["v(inn)"])
    signal = signal_period(columns["time"], vin.tolist())
    if round(span / signal) < MIN_SIGNAL_PERIODS:
        raise WaveformError(f"the record is too short: it spans {span / signal:.4f} signal periods "
                            f"of {signal * 1e6:.4f} us, at least {MIN_SIGNAL_PERIODS} needed")
    signal_periods = whole_periods(span, signal, step, "input signal")

    # count whole clock periods
    clock = clock_period(columns["time"], columns["v(clk)"])
    clock_periods = whole_periods(span, clock, step, "clock")

    # check the harmonics stay below half the sampling rate
    if max(HARMONICS) * signal_periods >= samples / 2:
        raise WaveformError(f"harmonic {max(HARMONICS)} falls on bin {max(HARMONICS) * signal_periods}, "
                            f"at or above half of the {samples} samples")

    # Sample N repeats sample 0 a whole number of periods later, so the transform takes samples 0 to N - 1.
    # In the chopamp bench the clock makes 125 periods in 2 signal periods: the harmonics fall on the
    # even bins 4 to 18, and the chopping products on odd bins (odd multiples of 125, plus or minus
    # even bins of the signal), which stay odd when they alias, since N is even. The two do not mix.
    vout = numpy.array(columns["v(outp)"]) - numpy.array(columns["v(outn)"])
    spectrum_out = numpy.abs(numpy.fft.rfft(vout[:samples]))
    spectrum_in = numpy.abs(numpy.fft.rfft(vin[:samples]))
    fundamental_out = spectrum_out[signal_periods]
    fundamental_in = spectrum_in[signal_periods]
    if fundamental_out <= 0 or fundamental_in <= 0:
        raise WaveformError(f"no component at the signal frequency, bin {signal_periods}, "
                            f"in {'vout' if fundamental_out <= 0 else 'vin'}")

    # weigh each harmonic against the fundamental
    reference = fundamental_out ** 2
    powers = {order: spectrum_out[order * signal_periods] ** 2 for order in HARMONICS}
    harmonics = {order: level_dbc(power, reference) for order, power in powers.items()}
    return Figures(samples=samples, step_s=step, signal_period_s=signal, clock_period_s=clock,
                   signal_periods=signal_periods, clock_periods=clock_periods,
                   vin_amplitude_v=2 * fundamental_in / samples, vout_amplitude_v=2 * fundamental_out / samples,
                   harmonics_dbc=harmonics, thd_dbc=level_dbc(sum(powers.values()), reference),
                   chopped_gain_db=20 * numpy.log10(fundamental_out / fundamental_in))


def main(argv=None):
    figures = measured(argv, "fft", WAVEFORM, SIGNALS, measure)
    if figures is None:
        return 1

    # print the details, then the figures
    print(f"{figures.samples} samples at a step of {figures.step_s * 1e9:.4f} ns")
    print(f"signal period {figures.signal_period_s * 1e6:.6f} us, clock period {figures.clock_period_s * 1e9:.4f} ns")
    print(f"fundamental on bin {figures.signal_periods}: vin {figures.vin_amplitude_v * 1e3:.4f} mV, "
          f"vout {figures.vout_amplitude_v * 1e3:.4f} mV in amplitude")
    print(f"signal_periods = {figures.signal_periods}")
    print(f"clock_periods = {figures.clock_periods}")
    for order, level in figures.harmonics_dbc.items():
        print(f"h{order}_dbc = {level:.3f}")
    print(f"thd_dbc = {figures.thd_dbc:.3f}")
    print(f"chopped_gain_db = {figures.chopped_gain_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
