# Open-loop testbench of the OTA

import argparse
import os
import sys

from .. import design as designs, xschem
from .chopamp import chopamp

GENERATOR = "tutbrick.blocks.ota_loop"
BENCH = os.path.join(os.path.dirname(os.path.dirname(designs.PATH)), "xschem", "tb", "ota_loop.sch")
LOAD = "2p"

# The DC loop closes through FEEDBACK_L, a short at DC and 6.3e8 Ohm at FREQUENCY, and the
# gates take the AC drive through DRIVE_C, 1.6 Ohm there.
FEEDBACK_L = "1G"
DRIVE_C = "1"
FREQUENCY = "0.1"

# Phase 1 held: ph1 and ph2b high, ph1b and ph2 low
STATIC_PHASES = (("ph1", "{vdd}"), ("ph1b", "0"), ("ph2", "0"), ("ph2b", "{vdd}"))

CONTROL = f"""
* The loop of the block holds the operating point, closed at DC through Lfb_a and Lfb_b.
* At {FREQUENCY} Hz the inductors open the loop, the gates follow the drive through Cdrive_a
* and Cdrive_b, and the outputs carry Rf in series with Rin as in the block.
* A stage's offset is the differential input that zeroes its output differential, found
* from the operating point and the stage's own gain at {FREQUENCY} Hz:
*   vos1 = (ga - gb) - (o1a - o1b) / a1    vos2 = (g2a - g2b) - (outp - outn) / a2
* where a1 and a2 are the signed gains of stage 1 and stage 2. The stage-2 term at the
* block's input, 1.1 vos2 / |a1|, keeps the sign of vos2, so that 3 sigma over samples
* is taken about a mean near zero.
.control
set num_threads=1
op
let vg = v(ga) - v(gb)
let vo1 = v(o1a) - v(o1b)
let vg2 = v(g2a) - v(g2b)
let vout = v(outp) - v(outn)
set op_plot = $curplot
ac lin 1 {FREQUENCY} {FREQUENCY}
let gain0 = (v(outp) - v(outn)) / (v(ga) - v(gb))
let gain1 = (v(o1a) - v(o1b)) / (v(ga) - v(gb))
let gain2 = (v(outp) - v(outn)) / (v(g2a) - v(g2b))
let a0_db = db(gain0)
let a1_db = db(gain1)
let a2_db = db(gain2)
let a1 = real(gain1)
let a2 = real(gain2)
let vos1_mv = 1000 * ({{$op_plot}}.vg - {{$op_plot}}.vo1 / a1)
let vos2_mv = 1000 * ({{$op_plot}}.vg2 - {{$op_plot}}.vout / a2)
let vos2_term_uv = 1100 * vos2_mv / abs(a1)
let vout_mv = 1000 * {{$op_plot}}.vout
echo a0_db = $&a0_db
echo a1_db = $&a1_db
echo a2_db = $&a2_db
echo vos1_mv = $&vos1_mv
echo vos2_mv = $&vos2_mv
echo vos2_term_uv = $&vos2_term_uv
echo vout_mv = $&vout_mv
.endc
"""


def ota_loop_bench(design=None):
    """The open-loop testbench: the OTA in the block's feedback network, the choppers held in phase 1."""
    block = chopamp(design)
    amplifier, chopper, ladder = block.part("xota"), block.part("xchop_in"), block.part("xladder")
    phases = {phase: phase for phase, _ in STATIC_PHASES}

    # supply, bias, static phases and load
    sources = [
        ("Vdd", "vsource.sym", "{vdd}", "vdd", "GND"),
        ("Vcm", "vsource.sym", "{vdd/2}", "vcm", "GND"),
        ("Ibias", "isource.sym", "10u", "vdd", "ibias"),
    ]
    sources += [(f"V{phase}", "vsource.sym", value, phase, "GND") for phase, value in STATIC_PHASES]
    sources.append(("Cload", "capa.sym", LOAD, "outp", "outn"))

    # DC loop from the input chopper to the gates, and the AC drive of the gates
    sources += [
        ("Lfb_a", "ind.sym", FEEDBACK_L, "fa", "ga"),
        ("Lfb_b", "ind.sym", FEEDBACK_L, "fb", "gb"),
        ("Cdrive_a", "capa.sym", DRIVE_C, "ga", "drive_a"),
        ("Cdrive_b", "capa.sym", DRIVE_C, "gb", "drive_b"),
        ("Vdrive_a", "vsource.sym", "dc 0 ac 0.5", "drive_a", "GND"),
        ("Vdrive_b", "vsource.sym", "dc 0 ac 0.5 180", "drive_b", "GND"),
    ]

    # Both inputs of the block sit at vcm. Rf returns from the opposite output, as in the block.
    ota_nets = {pin: pin for pin in amplifier.pins}
    ota_nets.update(cm1o="cm1", cm1i="cm1", cm2o="cm2", cm2i="cm2", vss="GND")
    common = {**phases, "vdd": "vdd", "vss": "GND"}
    blocks = [
        ("xota", amplifier, ota_nets),
        ("xchop_in", chopper, {"ia": "sa", "ib": "sb", "oa": "fa", "ob": "fb", **common}),
        ("xchop_out", chopper, {"ia": "o1a", "ib": "o1b", "oa": "g2a", "ob": "g2b", **common}),
        ("xladder", ladder, {"rin_a_p": "vcm", "rin_a_m": "sa", "rin_b_p": "vcm", "rin_b_m": "sb",
                             "rf_a_p": "outn", "rf_a_m": "sa", "rf_b_p": "outp", "rf_b_m": "sb", "vss": "GND"}),
    ]
    instances = [(instance, f"{part.name}.sym", part.pins, nets) for instance, part, nets in blocks]
    return xschem.testbench(
        "Open-loop gains and offsets of the OTA",
        "The block's feedback network and choppers held in phase 1; loop closed at DC only",
        sources, instances, CONTROL, GENERATOR)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tutbrick.blocks.ota_loop")
    parser.add_argument("--out", default=BENCH)
    args = parser.parse_args(argv)
    with open(args.out, "w") as handle:
        handle.write(ota_loop_bench())
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
