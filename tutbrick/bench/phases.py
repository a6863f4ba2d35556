# Clock phase figures

import sys
from dataclasses import dataclass

from tutbrick.bench.waveform import WaveformError, crossings, measured

WAVEFORM = "phases.txt"
SIGNALS = ("v(clk)", "v(ph1)", "v(ph1b)", "v(ph2)", "v(ph2b)", "v(vdd)")
MIN_PERIODS = 2


@dataclass
class Figures:
    gap_ns: float
    gap_max_ns: float
    high_diff_pct: float
    high_diff_signed_pct: float
    periods: int
    gaps_ns: dict
    high_ns: dict


def first_after(edges, start, stop):
    return next((edge for edge in edges if start < edge <= stop), None)


def measure(columns):
    time = columns["time"]
    vdd = sorted(columns["v(vdd)"])[len(time) // 2]
    level = vdd / 2
    edges = {name[2:-1]: crossings(time, columns[name], level) for name in SIGNALS[:-1]}
    for name, (rising, falling) in edges.items():
        if not rising or not falling:
            raise WaveformError(f"{name} never switches through vdd/2 = {level:.3f} V")

    # count whole clock periods
    clk_rising, clk_falling = edges["clk"]
    periods = len(clk_rising) - 1
    if periods < MIN_PERIODS:
        raise WaveformError(f"{max(periods, 0)} whole clock periods recorded, at least {MIN_PERIODS} needed")
    period = (clk_rising[-1] - clk_rising[0]) / periods

    # measure each transition's gap, from the clock edge that starts it to half a period later
    gaps = {"ph1_to_ph2": [], "ph2_to_ph1": []}
    for key, clock_edges, off, on in (("ph1_to_ph2", clk_rising, "ph1", "ph2"),
                                      ("ph2_to_ph1", clk_falling, "ph2", "ph1")):
        for start in clock_edges:
            stop = start + period / 2
            if stop > time[-1]:
                continue
            found = {"ph falls": first_after(edges[off][1], start, stop),
                     "phb rises": first_after(edges[off + "b"][0], start, stop),
                     "ph rises": first_after(edges[on][0], start, stop),
                     "phb falls": first_after(edges[on + "b"][1], start, stop)}
            absent = [what for what, edge in found.items() if edge is None]
            if absent:
                raise WaveformError(f"{key} after the clock edge at {start * 1e9:.3f} ns: "
                                    f"no edge for {', '.join(absent)} within half a period")
            switched_off = max(found["ph falls"], found["phb rises"])
            switched_on = min(found["ph rises"], found["phb falls"])
            gaps[key].append(switched_on - switched_off)
    for key, values in gaps.items():
        if len(values) < MIN_PERIODS:
            raise WaveformError(f"{len(values)} whole {key} transitions recorded, at least {MIN_PERIODS} needed")

    # average each phase's high time over its whole pulses
    high = {}
    for name in ("ph1", "ph2"):
        rising, falling = edges[name]
        pulses = [first_after(falling, rise, time[-1]) - rise for rise in rising
                  if first_after(falling, rise, time[-1]) is not None]
        if len(pulses) < MIN_PERIODS:
            raise WaveformError(f"{name}: {len(pulses)} whole high pulses recorded, at least {MIN_PERIODS} needed")
        high[name] = sum(pulses) / len(pulses)

    all_gaps = [gap for values in gaps.values() for gap in values]
    signed = (high["ph1"] - high["ph2"]) / period * 100
    return Figures(gap_ns=min(all_gaps) * 1e9, gap_max_ns=max(all_gaps) * 1e9,
                   high_diff_pct=abs(signed), high_diff_signed_pct=signed, periods=periods,
                   gaps_ns={key: (min(values) * 1e9, max(values) * 1e9) for key, values in gaps.items()},
                   high_ns={name: value * 1e9 for name, value in high.items()})


def main(argv=None):
    figures = measured(argv, "phases", WAVEFORM, SIGNALS, measure)
    if figures is None:
        return 1

    # print the details, then the figures
    print(f"{figures.periods} whole periods")
    for key, (low, high) in figures.gaps_ns.items():
        print(f"{key}: gap {low:.4f} ns to {high:.4f} ns")
    for name, value in figures.high_ns.items():
        print(f"{name}: mean high time {value:.4f} ns")
    print(f"gap_ns = {figures.gap_ns:.4f}")
    print(f"gap_max_ns = {figures.gap_max_ns:.4f}")
    print(f"high_diff_pct = {figures.high_diff_pct:.5f}")
    print(f"high_diff_signed_pct = {figures.high_diff_signed_pct:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
