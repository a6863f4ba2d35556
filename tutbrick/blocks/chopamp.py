# Chopper amplifier and its stability testbench

import argparse
import os
import sys

from .. import design as designs, xschem
from ..cells import chopper_cell, clkgen_cell, gain_ladder
from .block import Block
from .ota import ota

GENERATOR = "tutbrick.blocks.chopamp"
PINS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "clk", "vdd", "vss")
PHASES = ("ph1", "ph1b", "ph2", "ph2b")
BENCH = os.path.join(os.path.dirname(os.path.dirname(designs.PATH)), "xschem", "tb", "stability.sch")


def chopamp(design=None):
    """The block: OTA, input and output choppers, clock generator and gain ladder."""
    design = design or designs.load()
    amplifier = ota(design)
    chopper = chopper_cell(design)
    common = {**{phase: phase for phase in PHASES}, "vdd": "vdd", "vss": "vss"}

    # close each common-mode loop at its break point
    ota_nets = {pin: pin for pin in amplifier.pins}
    ota_nets.update(cm1o="cm1", cm1i="cm1", cm2o="cm2", cm2i="cm2")

    # Rf returns from the opposite output, which keeps the loop negative.
    ladder_nets = {"rin_a_p": "inp", "rin_a_m": "sa", "rin_b_p": "inn", "rin_b_m": "sb",
                   "rf_a_p": "outn", "rf_a_m": "sa", "rf_b_p": "outp", "rf_b_m": "sb", "vss": "vss"}
    blocks = [
        ("xota", amplifier, ota_nets),
        ("xchop_in", chopper, {"ia": "sa", "ib": "sb", "oa": "ga", "ob": "gb", **common}),
        ("xchop_out", chopper, {"ia": "o1a", "ib": "o1b", "oa": "g2a", "ob": "g2b", **common}),
        ("xclkgen", clkgen_cell(), {"clk": "clk", **common}),
        ("xladder", gain_ladder(design), ladder_nets),
    ]
    return Block("chopamp", PINS, blocks, GENERATOR)


def loops_block(design=None):
    """The block with every loop of the stability testbench cut, both sides of each cut a port (chopamp_loops)."""
    return Block("chopamp_loops", PINS + LOOP_PINS, broken(chopamp(design), ground=False), GENERATOR)


def blocks(design=None):
    """Every schematic-only cell; each block is drawn now."""
    return []


# Loop breaks of the stability testbench. Each cut splits a net of the block
# into a driving side and a driven side: the pins listed move to the driven
# side and the rest stay on the driving side. The differential loop is cut at
# both outputs, driven in opposite signs.
BREAKS = (
    ("dm", "differential loop at the OTA outputs", (
        ("outp", "outp", "fbp", (("xladder", "rf_b_p"),), 1),
        ("outn", "outn", "fbn", (("xladder", "rf_a_p"),), -1))),
    ("cm1", "stage-1 common-mode loop", (
        ("cm1", "cm1o", "cm1i", (("xota", "cm1i"),), 1),)),
    ("cm2", "stage-2 common-mode loop", (
        ("cm2", "cm2o", "cm2i", (("xota", "cm2i"),), 1),)),
)
BENCH_PHASES = (("ph1", "low", "0"), ("ph2", "high", "$supply"))
# both sides of each cut that are not ports of the block, ports of chopamp_loops
LOOP_PINS = tuple(dict.fromkeys(net for _, _, cuts in BREAKS for _, driving, driven, _, _ in cuts
                                for net in (driving, driven) if net not in PINS))
SWEEP = "ac dec 20 1 10g"
# the block's nets as the testbench probes them, inside its one instance
PROBE = "xdut."
LOAD = "2p"


def broken(block, ground=True):
    """The block's instances with every cut of BREAKS applied, and with ground, vss on ground."""
    placed = {instance: nets for instance, _, nets in block.blocks}
    sides = {}
    moved = {}
    for _, _, cuts in BREAKS:
        for net, driving, driven, pins, _ in cuts:
            sides[net] = driving
            for instance, pin in pins:
                if placed[instance][pin] != net:
                    raise ValueError(f"{instance}.{pin} is on {placed[instance][pin]}, not on {net}, in {block.name}")
                moved[(instance, pin)] = driven

    rewired = []
    for instance, part, nets in block.blocks:
        renamed = {pin: moved.get((instance, pin), sides.get(net, net)) for pin, net in nets.items()}
        rewired.append((instance, part, {pin: "GND" if ground and net == "vss" else net
                                         for pin, net in renamed.items()}))
    return rewired


def signed_sum(terms):
    """A bracketed sum of (sign, term) pairs for ngspice."""
    text = " ".join(f"{'+' if sign > 0 else '-'} {term}" for sign, term in terms)
    return f"({text.removeprefix('+ ')})"


def loop_control(loop, about, cuts, phase):
    """ngspice lines for one loop in one phase: two AC runs and the figures.

    The cut k of a loop has the sources vbreak_LOOP_k and ibreak_LOOP_k.
    """
    name = f"{loop}_{phase}"
    cuts = [(f"vbreak_{loop}_{index + 1}", f"ibreak_{loop}_{index + 1}", driving, driven, sign)
            for index, (_, driving, driven, _, sign) in enumerate(cuts)]
    driving = signed_sum((sign, f"v({net})") for _, _, net, _, sign in cuts)
    driven = signed_sum((sign, f"v({net})") for _, _, _, net, sign in cuts)
    through = signed_sum((sign, f"i({voltage})") for voltage, _, _, _, sign in cuts)

    lines = [f"* {about}, voltage injection"]
    lines += [f"alter {voltage} acmag = 1" for voltage, _, _, _, _ in cuts]
    lines += [SWEEP, f"let tv = -{driving} / {driven}", "set voltage_plot = $curplot"]
    if loop == "dm":
        # open-loop gains at the lowest frequency, with the loop cut for AC only
        gates = f"(v({PROBE}ga) - v({PROBE}gb))"
        lines += [f"let a0_mag = mag((v(outp) - v(outn)) / {gates})",
                  f"let a1_mag = mag((v({PROBE}o1a) - v({PROBE}o1b)) / {gates})",
                  f"let a0_{phase}_db = db(a0_mag[0])",
                  f"let a1_{phase}_db = db(a1_mag[0])",
                  f"echo a0_{phase}_db = $&a0_{phase}_db",
                  f"echo a0_db = $&a0_{phase}_db",
                  f"echo a1_{phase}_db = $&a1_{phase}_db",
                  f"echo a1_db = $&a1_{phase}_db"]
    lines += [f"alter {voltage} acmag = 0" for voltage, _, _, _, _ in cuts]
    lines += [f"* {about}, current injection"]
    lines += [f"alter {current} acmag = 1" for _, current, _, _, _ in cuts]
    lines += [SWEEP,
              f"let iz = -{through} / {len(cuts)}",
              "let ti = 1 / iz - 1",
              "let tv = {$voltage_plot}.tv",
              "let loop_gain = (tv * ti - 1) / (tv + ti + 2)"]
    lines += [f"alter {current} acmag = 0" for _, current, _, _, _ in cuts]
    lines += ["let loop_mag = mag(loop_gain)",
              "let loop_phase = 180 / pi * cph(loop_gain)",
              f"meas ac ugf_{name}_hz when loop_mag = 1 fall = 1",
              f"meas ac arg_{name}_deg find loop_phase when loop_mag = 1 fall = 1",
              f"meas ac ugf_last_{name}_hz when loop_mag = 1 fall = last",
              f"meas ac arg_last_{name}_deg find loop_phase when loop_mag = 1 fall = last",
              f"let pm_{name}_deg = 180 + arg_{name}_deg",
              f"let pm_last_{name}_deg = 180 + arg_last_{name}_deg",
              f"let t0_{name}_db = db(loop_gain[0])",
              f"let t0_{name}_sign = -1",
              "if real(loop_gain[0]) > 0",
              f"let t0_{name}_sign = 1",
              "end",
              f"echo pm_{name}_deg = $&pm_{name}_deg",
              f"echo pm_{loop}_deg = $&pm_{name}_deg",
              f"if ugf_last_{name}_hz > ugf_{name}_hz",
              f"echo pm_{name}_deg = $&pm_last_{name}_deg",
              f"echo pm_{loop}_deg = $&pm_last_{name}_deg",
              "end",
              f"echo t0_{name}_db = $&t0_{name}_db",
              f"echo t0_{name}_sign = $&t0_{name}_sign",
              f"echo t0_{loop}_sign = $&t0_{name}_sign"]
    return lines


def stability_bench(design=None):
    """The stability testbench schematic, around the block with its loops cut (chopamp_loops)."""
    block = loops_block(design)

    # drive the supplies, the bias and the inputs, load the outputs and hold the clock
    sources = [
        ("Vdd", "vsource.sym", "{vdd}", "vdd", "GND"),
        ("Vcm", "vsource.sym", "{vdd/2}", "vcm", "GND"),
        ("Vinp", "vsource.sym", "{vdd/2}", "inp", "GND"),
        ("Vinn", "vsource.sym", "{vdd/2}", "inn", "GND"),
        ("Ibias", "isource.sym", "10u", "vdd", "ibias"),
        ("Vclk", "vsource.sym", "dc 0", "clk", "GND"),
        ("Cload", "capa.sym", LOAD, "outp", "outn"),
    ]

    # place an idle series voltage source and shunt current source at every cut
    for loop, _, cuts in BREAKS:
        for index, (_, driving, driven, _, sign) in enumerate(cuts):
            phase = "" if sign > 0 else " 180"
            sources.append((f"Vbreak_{loop}_{index + 1}", "vsource.sym", f"dc 0 ac 0{phase}", driven, driving))
            sources.append((f"Ibreak_{loop}_{index + 1}", "isource.sym", f"dc 0 ac 0{phase}", "GND", driving))

    control = [
        "* Tian's method at each cut: a voltage run gives tv = -v(driving)/v(driven), a current run",
        "* into the driving side gives ti = 1/iz - 1 from the current iz through the cut, and the",
        "* loop gain is (tv ti - 1)/(tv + ti + 2). A negative loop has a positive real part at DC.",
        "* The phase margin is printed where the gain first falls through one, and again where it",
        "* last falls through one when that is a later crossing.",
        ".control",
        "set num_threads=1",
        "op",
        "let vsupply = v(vdd)",
        "set supply = $&vsupply",
    ]
    for phase, level, value in BENCH_PHASES:
        control += [f"* clk held {level}: {phase}", f"alter vclk dc = {value}"]
        for loop, about, cuts in BREAKS:
            control += loop_control(loop, about, cuts, phase)
    control += [".endc"]

    instances = [(PROBE.rstrip("."), f"{block.name}.sym", block.pins,
                  {pin: "GND" if pin == "vss" else pin for pin in block.pins})]
    return xschem.testbench(
        "Loop gains of chopamp by Tian's method",
        "Each loop broken at one cut at a time, the others closed; clk held low (phase 1) and high (phase 2)",
        sources, instances, "\n" + "\n".join(control) + "\n", GENERATOR)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tutbrick.blocks.chopamp")
    parser.add_argument("action", choices=["stability-bench"])
    parser.add_argument("--out", default=BENCH)
    args = parser.parse_args(argv)
    with open(args.out, "w") as handle:
        handle.write(stability_bench())
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
