# Chopamp sizing

import argparse
import copy
import math
import os
import sys
import tomllib

from . import evaluate as figures
from .model import Devices, SizingError, mismatch_coefficients, width
from .points import POINTS

GENERATOR = "python3 -m tutbrick.sizing.design"
GRID = 5  # nm

# design targets at tt, tighter than the specification's limits
TARGET_OFFSET = 50e-6  # V, residual offset
TARGET_BANDWIDTH = 8e6  # Hz, below the plan's 9 MHz for phase margin at ff_cold
MARGIN_FLOOR = 1.2  # drain-source over saturation voltage, every stack device at every point
PM_FLOOR = 45  # degrees, every loop at every point
A0_FLOOR = 67  # dB, loop-gain error below 0.5 % at beta = 1/11
# The stage-2 term may take 80 uV of the offset limit, so that with the clock term at its
# ceiling (50 uV) the root sum leaves 33 uV of the 100 uV limit to charge injection, about
# five times its predicted worst, since no simulation has checked that term yet.
STAGE2_SHARE = 80e-6  # V, 3 sigma
RON_LIMIT = 3000  # Ohm, the chopper_ron row
RON_SHARE = 0.85  # of the limit, left to the wiring

# The pair primitive takes fingers in fours, so pairs are sized in steps of four.
PAIR_STEP = 4

# the stack devices held to the margin floor, and the points that bound them
STACK = ("pload", "pcascode_cm", "ncascode_cm", "input_pair", "tail")
BOUNDING = ("ss_hot", "ff_cold", "ss_cold_low", "ff_hot_low")

# The replica load of the pfet cascode's bias works in triode by design.
TRIODE = ("replica_load",)

# currents in A, chosen from the 400 uA design target
TAIL_CURRENT = 80e-6
STAGE2_CURRENT = 60e-6
SENSE_FINGERS = 1  # stage-2 replicas in the stage-1 CMFB, one finger each
SHIFT_DRAIN = 0.18  # V across the input pair at tt, set by the cascode gate's shift above vcm

# Rz over 1/gm2. Above one the zero moves into the left half-plane, and at two it sits near
# gm2/Cc, where it lifts the differential margin by about ten degrees at ff_cold.
RZ_FACTOR = 2.0

# gain ladder: 1.41 um units trade CMRR against area and capacitance
LADDER_WIDTH = 1410
LADDER_OHMS = 10e3


def snap(value):
    return int(round(value / GRID)) * GRID


def fixed_design():
    """Entries that the sizing does not vary: flavours, lengths, finger widths and the bias."""
    mos = lambda flavour, w, l, fingers: {"flavour": flavour, "w": w, "l": l, "fingers": fingers}
    return {
        "ota": {
            "input_pair": mos("nfet_01v8_lvt", 5000, 1000, 4),
            "ncascode": mos("nfet_01v8_lvt", 5000, 500, 4),
            "pcascode": mos("pfet_01v8_lvt", 5000, 500, 8),
            "pload": mos("pfet_01v8_lvt", 7000, 1500, 2),
            "tail": mos("nfet_01v8", 6000, 1000, 8),
            "stage2": mos("pfet_01v8_lvt", 3500, 1000, 4),
            "sink": mos("nfet_01v8", 3000, 1000, 4),
            "cmfb1_sense": mos("pfet_01v8_lvt", 3500, 1000, SENSE_FINGERS),
            "cmfb1_mirror": mos("nfet_01v8", 2000, 1000, 2),
            "cmfb1_diode": mos("pfet_01v8_lvt", 7000, 1500, 2),
            "cmfb2_pair": mos("nfet_01v8_lvt", 1500, 1000, 4),
            "cmfb2_load": mos("pfet_01v8_lvt", 1000, 1000, 2),
            "cmfb2_diode": mos("nfet_01v8", 1000, 1000, 2),
            "cmfb2_tail": mos("nfet_01v8", 6000, 1000, 2),
            "bias_mirror": {"flavour": "nfet_01v8", "w_mirror": 1000, "l_mirror": 2000, "w_cascode": 2000,
                            "l_cascode": 500, "ratios": [2, 2, 1]},
            "bias_diode": mos("pfet_01v8_lvt", 2000, 1000, 2),
            "tail_source": mos("pfet_01v8_lvt", 2000, 1000, 2),
            "tail_diode": mos("nfet_01v8", 3000, 1000, 2),
            "shift_source": mos("pfet_01v8_lvt", 2000, 1000, 1),
            "shift_sink": mos("nfet_01v8", 3000, 1000, 1),
            "replica_load": mos("pfet_01v8_lvt", 1000, 2000, 2),
            "replica_cascode": mos("pfet_01v8_lvt", 1000, 500, 2),
            "cc": {"w": 14000, "l": 14000, "units": 4},
            "rz": {"w": 1410, "l": 7000, "units": 2},
            "cmfb2_sense": {"w": 350, "l": 50000, "units": 2},
            "shift": {"w": 350, "l": 30000, "units": 2},
        },
        "chopper": {"n_flavour": "nfet_01v8_lvt", "n_w": 3750, "n_l": 150, "n_fingers": 2,
                    "p_flavour": "pfet_01v8_lvt", "p_w": 2500, "p_l": 350, "p_fingers": 2},
        "ladder": {"w": LADDER_WIDTH, "l": 42190},
    }


def round_up(value, step):
    return max(step, int(math.ceil(value / step - 1e-9)) * step)


def vos1_ceiling():
    """Stage-1 offset at 3 sigma, in V, whose clock term takes the whole offset target."""
    return TARGET_OFFSET / (1.1 * (2 * figures.DUTY_ERROR + figures.BALANCE))


def floors(results):
    """The OTA's open-loop floors and ceilings that the offset and gain-accuracy budgets set.

    A1 must keep 1.1 x Vos2 / A1 within the stage-2 share at the worst predicted Vos2, and is
    rounded up to 0.1 dB. The Vos1 ceiling is rounded down to 10 uV.
    """
    point, vos2_mv = worst(results, "vos2_mv", highest=True)
    a1_db = 20 * math.log10(1.1 * vos2_mv / 1000 / STAGE2_SHARE)
    return {"a1_db": math.ceil(a1_db * 10 - 1e-9) / 10, "a0_db": float(A0_FLOOR),
            "vos1_mv": math.floor(vos1_ceiling() * 1e5 + 1e-9) / 100, "stage2_uv": round(STAGE2_SHARE * 1e6, 3),
            "vos2_mv": vos2_mv, "vos2_point": point}


class Sizer:
    def __init__(self, directory):
        self.directory = directory
        self.devices = {point.name: Devices(directory, point) for point in POINTS}
        self.mismatch = mismatch_coefficients()
        self.steps = []

    def note(self, text):
        self.steps.append(text)
        print(f"sizing: {text}", flush=True)

    def evaluate(self, design, point="tt"):
        return figures.evaluate(design, self.devices[point], self.mismatch)

    def everywhere(self, design):
        return {point.name: self.evaluate(design, point.name) for point in POINTS}

    def size(self):
        design = fixed_design()
        ota = design["ota"]
        tt = self.devices["tt"]

        # ladder unit for 10 kOhm at tt
        unit = tt.passives["res_high_po"][LADDER_WIDTH / 1000]
        body = (LADDER_OHMS - unit["end"]) / unit["sheet"] * LADDER_WIDTH - 160
        design["ladder"]["l"] = snap(body)
        self.note(f"ladder unit {LADDER_WIDTH / 1000:.2f} um x {design['ladder']['l'] / 1000:.2f} um for 10 kOhm at tt")

        # stage-1 offset ceiling from the clock term, half its variance to the input pair
        clock = 1.1 * (2 * figures.DUTY_ERROR + figures.BALANCE)
        ceiling = vos1_ceiling()
        sigma_share = ceiling / 3 / math.sqrt(2)
        pair = ota["input_pair"]
        area = 2 * (self.mismatch[pair["flavour"]] / (sigma_share * 1000)) ** 2
        pair["fingers"] = round_up(area / (pair["w"] * pair["l"] / 1e6), 4)
        self.note(f"stage-1 offset ceiling {ceiling * 1000:.2f} mV (3 sigma) from the clock term "
                  f"{clock:.4f} x Vos1; input pair at least {area:.1f} um2, {pair['fingers']} fingers a side")

        # tail: its saturation voltage below 0.1 V at the slow, cold crossing
        tail = ota["tail"]
        cold = self.devices["ss_cold_low"].table(tail["flavour"], tail["l"])
        for fingers in range(4, 65, 4):
            density = TAIL_CURRENT / (tail["w"] * fingers / 1000)
            vgs = cold.vgs_for_current(density, 0.2)
            if cold.at(vgs, 0.2)["vdsat"] < 0.1:
                break
        tail["fingers"] = fingers
        ota["tail_diode"]["fingers"] = 1
        ota["tail_diode"]["w"] = snap(tail["w"] * fingers * 10e-6 / TAIL_CURRENT)
        ota["cmfb2_tail"]["w"] = snap(ota["tail_diode"]["w"] * 2 / ota["cmfb2_tail"]["fingers"])
        ota["shift_sink"]["w"] = snap(ota["tail_diode"]["w"] / 2)
        self.note(f"tail {fingers} fingers of {tail['w'] / 1000:.1f} um: saturation voltage below 0.1 V at "
                  "ss, 1.6 V, -40 C")

        # load: the rest of the stage-1 offset variance through gm_load / gm_in, and its own
        # headroom under the replica's drop at the points that bound it
        load = ota["pload"]
        for fingers in range(PAIR_STEP, 41, PAIR_STEP):
            load["fingers"] = fingers
            ota["cmfb1_diode"]["fingers"] = max(1, round(fingers * 3 / 4))
            result = self.evaluate(design)
            margin = min(self.evaluate(design, name)["margins"]["pload"] for name in BOUNDING)
            if result["vos1_mv"] / 1000 <= ceiling * 0.85 and margin >= 1.25 * MARGIN_FLOOR:
                break
        self.note(f"pfet load {load['fingers']} fingers of {load['w'] / 1000:.1f} um x {load['l'] / 1000:.1f} um: "
                  f"Vos1 {result['vos1_mv']:.2f} mV at 3 sigma, worst load margin {margin:.2f}")

        # stage 2 and its sinks at the chosen current; CMFB1 diode from the sense ratio
        stage2 = ota["stage2"]

        def diode_fingers(stage2_fingers):
            sense = 2 * STAGE2_CURRENT * SENSE_FINGERS / stage2_fingers
            return max(1, round(load["fingers"] * sense / (TAIL_CURRENT / 2)))

        # Stage-2 width: the best of the worst stack margin and phase margin, each over its floor,
        # at the points that bound the stage-1 output (F6) and the loop. Four fingers make a legal
        # pair, so the finger width is searched, and the sense devices are one finger of it.
        best = None
        for finger in range(2000, 6001, 500):
            trial = copy.deepcopy(design)
            trial["ota"]["stage2"]["w"] = finger
            trial["ota"]["cmfb1_sense"]["w"] = finger
            trial["ota"]["cmfb1_diode"]["fingers"] = diode_fingers(stage2["fingers"])
            ratio = stage2["fingers"] * finger / stage2["l"]
            try:
                results = [self.evaluate(trial, name) for name in BOUNDING]
            except (SizingError, ValueError) as error:
                self.note(f"stage 2 at W/L {ratio:.0f}: {error}")
                continue
            margin = min(min(result["margins"][name] for name in STACK) for result in results)
            phase = min(result["pm_dm_deg"] or 0.0 for result in results)
            score = min(margin / MARGIN_FLOOR, phase / PM_FLOOR)
            self.note(f"stage 2 at {stage2['fingers']} fingers of {finger / 1000:.1f} um (W/L {ratio:.0f}): "
                      f"worst stack margin {margin:.2f}, worst phase margin {phase:.1f} deg")
            if best is None or score > best[0]:
                best = (score, finger)
        if best is None:
            raise SizingError("no stage-2 width gives an operating point at every point")
        stage2["w"] = ota["cmfb1_sense"]["w"] = best[1]
        ota["cmfb1_diode"]["fingers"] = diode_fingers(stage2["fingers"])
        self.note(f"stage 2 {stage2['fingers']} fingers of {best[1] / 1000:.1f} um; CMFB1 diode "
                  f"{ota['cmfb1_diode']['fingers']} fingers for "
                  f"{2 * STAGE2_CURRENT * SENSE_FINGERS / stage2['fingers'] * 1e6:.0f} uA of sense current")
        ota["sink"]["fingers"] = 4
        ota["cmfb2_diode"]["w"] = snap(ota["sink"]["w"] * ota["sink"]["fingers"] * 10e-6 / STAGE2_CURRENT
                                       / ota["cmfb2_diode"]["fingers"])

        # cascode gate shift: the input pair's drain SHIFT_DRAIN above its source at tt
        result = self.evaluate(design)
        shift = ota["shift"]
        current = 10e-6 * width(ota["shift_source"]) / width(ota["bias_diode"])
        needed = result["nodes"]["vcn"] - 0.9 + SHIFT_DRAIN - (result["nodes"]["da"] - result["nodes"]["tail"])
        unit_ohm = (needed / current) / shift["units"]
        sheet = tt.passives["res_high_po"][shift["w"] / 1000]
        shift["l"] = snap((unit_ohm - sheet["end"]) / sheet["sheet"] * shift["w"] - 160)
        self.note(f"cascode gate {needed * 1000:.0f} mV above vcm: two 0.35 um units of "
                  f"{shift['l'] / 1000:.2f} um at {current * 1e6:.1f} uA")

        # Miller capacitor for the target bandwidth, Rz to push the zero into the left half-plane
        result = self.evaluate(design)
        gm_in = result["gm_in"]
        cc_target = gm_in / 11 / (2 * math.pi * TARGET_BANDWIDTH)
        cc = ota["cc"]
        area, perimeter = tt.passives["mim_area"], tt.passives["mim_perimeter"]
        per_unit = cc_target / cc["units"]
        side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * per_unit)) / (2 * area)
        cc["w"] = cc["l"] = snap(side * 1000)
        rz_target = RZ_FACTOR / result["gm2"]
        rz = ota["rz"]
        sheet = tt.passives["res_high_po"][rz["w"] / 1000]
        rz["l"] = snap((rz_target / rz["units"] - sheet["end"]) / sheet["sheet"] * rz["w"] - 160)
        self.note(f"Cc {cc_target * 1e12:.2f} pF ({cc['units']} units of {cc['w'] / 1000:.1f} um) for "
                  f"{TARGET_BANDWIDTH / 1e6:.0f} MHz; Rz {rz_target / 1000:.2f} kOhm ({rz['units']} units of "
                  f"{rz['l'] / 1000:.2f} um)")

        # chopper switch: fewest nfet fingers for the on-resistance row at every point
        chopper = design["chopper"]
        for fingers in range(1, 9):
            chopper["n_fingers"] = fingers
            worst = max(self.evaluate(design, point.name)["ron_kohm"] for point in POINTS)
            if worst * 1000 <= RON_LIMIT * RON_SHARE:
                break
        self.note(f"chopper nfet {chopper['n_fingers']} fingers of {chopper['n_w'] / 1000:.2f} um: worst Ron "
                  f"{worst:.2f} kOhm, within {RON_SHARE:.0%} of the row")
        return design


def limits(path):
    """The specification's rows that the sizing budgets, by name."""
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}")
    rows = {row.get("name"): row for row in spec.get("spec", [])}
    needed = {"gain": ("min", "max"), "bandwidth": ("min",), "noise": ("max",), "offset": ("max",),
              "supply_current": ("max",)}
    for name, keys in needed.items():
        for key in keys:
            if key not in rows.get(name, {}):
                raise SizingError(f"{path}: row '{name}' has no '{key}'")
    return rows


# Rows of signoff/chopamp.toml that hold the OTA to its floors: each limit with the [floors]
# entry it must equal, and the sign of that entry. Each row has a twin at the crossings.
FLOOR_ROWS = {
    "ota_a0": {"min": ("a0_db", 1)},
    "ota_a1": {"min": ("a1_db", 1)},
    "ota_vos1": {"min": ("vos1_mv", -1), "max": ("vos1_mv", 1)},
    "ota_vos2_term": {"min": ("stage2_uv", -1), "max": ("stage2_uv", 1)},
}


def floor_mismatches(floor, rows):
    """Every limit of the floor rows that differs from the design file's [floors], as text.

    floor: the [floors] table; rows: the [[spec]] rows of a signoff config.
    """
    found = {row.get("name"): row for row in rows}
    out = []
    for name, limits in FLOOR_ROWS.items():
        for row_name in (name, f"{name}_crossings"):
            if row_name not in found:
                out.append(f"row {row_name} is missing")
                continue
            row = found[row_name]
            for key in set(row) & {"min", "max"} - set(limits):
                out.append(f"row {row_name} has a {key} that no floor sets")
            for key, (entry, sign) in limits.items():
                if entry not in floor:
                    raise SizingError(f"[floors] has no {entry}")
                wanted = sign * floor[entry]
                if row.get(key) != wanted:
                    out.append(f"row {row_name}: {key} = {row.get(key)}, but [floors] {entry} gives {wanted:g}")
    return out


def checks(results, rows):
    """(what, point, figure, bound, met) for every budget at every point."""
    out = []
    floor = floors(results)
    clock = floor["vos1_mv"] / 1000 * 1.1 * (2 * figures.DUTY_ERROR + figures.BALANCE)

    def add(what, point, figure, bound, met):
        out.append((what, point, figure, bound, met))

    for name, result in results.items():
        for device, margin in result["margins"].items():
            if device not in TRIODE:
                add(f"margin {device}", name, margin, f">= {MARGIN_FLOOR}", margin >= MARGIN_FLOOR)
        add("A0 dB", name, result["a0_db"], f">= {A0_FLOOR}", result["a0_db"] >= A0_FLOOR)
        add("A1 dB", name, result["a1_db"], f">= {floor['a1_db']}", result["a1_db"] >= floor["a1_db"])
        shares = math.sqrt((clock * 1e6) ** 2 + floor["stage2_uv"] ** 2 + result["offset_uv"]["injection"] ** 2)
        add("offset shares uV", name, shares, f"<= {rows['offset']['max']}", shares <= rows["offset"]["max"])
        gain = rows["gain"]
        add("gain dB", name, result["gain_db"], f"{gain['min']} to {gain['max']}",
            gain["min"] <= result["gain_db"] <= gain["max"])
        bandwidth = result["bw_hz"] or 0.0
        add("bandwidth Hz", name, bandwidth, f">= {rows['bandwidth']['min']:g}", bandwidth >= rows["bandwidth"]["min"])
        for loop in ("dm", "cm1", "cm2"):
            margin = result[f"pm_{loop}_deg"]
            add(f"phase margin {loop} deg", name, margin if margin is not None else float("nan"), f">= {PM_FLOOR}",
                margin is not None and margin >= PM_FLOOR)
        add("noise nV/rtHz", name, result["vn_nv"], f"<= {rows['noise']['max']}", result["vn_nv"] <= rows["noise"]["max"])
        residual = result["offset_uv"]["residual"]
        add("residual offset uV", name, residual, f"<= {rows['offset']['max']}", residual <= rows["offset"]["max"])
        add("supply current uA", name, result["idd_ua"], f"<= {rows['supply_current']['max']}",
            result["idd_ua"] <= rows["supply_current"]["max"])
        add("chopper Ron kOhm", name, result["ron_kohm"], f"<= {RON_LIMIT / 1000:g}", result["ron_kohm"] * 1000 <= RON_LIMIT)
    return out


def worst(results, key, highest):
    """The point and value of a figure's worst case: the highest where highest is true, else the lowest."""
    known = [(name, result[key]) for name, result in results.items() if result.get(key) is not None]
    if not known:
        raise SizingError(f"no point gives a value of {key}")
    pick = max if highest else min
    return pick(known, key=lambda item: item[1])


def table(title, rows, columns):
    """A plain text table."""
    lines = [title]
    widths = [max(len(str(cell)) for cell in column) for column in zip(columns, *rows)]
    lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(columns, widths)))
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    return "\n".join(lines) + "\n"


def report(design, results, verdicts):
    names = [point.name for point in POINTS]
    text = ""
    first = results[names[0]]
    margin_rows = [[device + (" (triode)" if device in TRIODE else "")]
                   + [f"{results[name]['margins'][device]:.2f}" for name in names] for device in first["margins"]]
    text += table("Headroom: drain-source over saturation voltage", margin_rows, ["device"] + names)
    node_rows = [[node] + [f"{results[name]['nodes'][node]:.3f}" for name in names] for node in first["nodes"]]
    node_rows.append(["cm1 error mV"] + [f"{results[name]['cm1_error_mv']:.1f}" for name in names])
    node_rows.append(["stage-2 shift %"] + [f"{results[name]['stage2_current_shift_pct']:.1f}" for name in names])
    node_rows.append(["out cm error mV"] + [f"{results[name]['out_cm_error_mv']:.1f}" for name in names])
    text += "\n" + table("Nodes in V, and the common-mode errors (stage 1 at 3 sigma)", node_rows, ["node"] + names)

    def row(label, key, scale=1.0, form="{:.2f}"):
        values = []
        for name in names:
            value = results[name][key]
            values.append("none" if value is None else form.format(value * scale))
        return [label] + values

    figure_rows = [
        row("A1 dB", "a1_db", form="{:.1f}"), row("A0 dB", "a0_db", form="{:.1f}"),
        row("gain dB", "gain_db", form="{:.3f}"), row("gain error %", "gain_error_pct", form="{:.3f}"),
        row("bandwidth MHz", "bw_hz", 1e-6), row("peaking dB", "peaking_db"),
        row("dm crossover MHz", "ugf_dm_hz", 1e-6), row("dm margin deg", "pm_dm_deg", form="{:.1f}"),
        row("cm1 crossover MHz", "ugf_cm1_hz", 1e-6), row("cm1 margin deg", "pm_cm1_deg", form="{:.1f}"),
        row("cm2 crossover MHz", "ugf_cm2_hz", 1e-6), row("cm2 margin deg", "pm_cm2_deg", form="{:.1f}"),
        row("switch Ron kOhm", "ron_kohm", form="{:.3f}"),
        row("supply current uA", "idd_ua", form="{:.0f}"),
        row("CMRR at 3 sigma dB", "cmrr_db", form="{:.1f}"),
    ]
    text += "\n" + table("Gain, loops and current", figure_rows, ["figure"] + names)
    noise_rows = [[part] + [f"{results[name]['noise_parts_nv'][part]:.1f}" for name in names]
                  for part in first["noise_parts_nv"]]
    noise_rows.append(["total"] + [f"{results[name]['vn_nv']:.1f}" for name in names])
    text += "\n" + table("Noise at 100 kHz in nV/rtHz, referred to the input", noise_rows, ["part"] + names)
    offset_rows = [["Vos1 mV"] + [f"{results[name]['vos1_mv']:.2f}" for name in names],
                   ["Vos2 mV"] + [f"{results[name]['vos2_mv']:.2f}" for name in names]]
    offset_rows += [[f"{term} uV"] + [f"{results[name]['offset_uv'][term]:.1f}" for name in names]
                    for term in first["offset_uv"]]
    text += "\n" + table("Offset budget at 3 sigma", offset_rows, ["term"] + names)
    floor = floors(results)
    floor_rows = [["A0 dB", f">= {floor['a0_db']:g}", "loop-gain error below 0.5 % at beta = 1/11"],
                  ["A1 dB", f">= {floor['a1_db']:g}",
                   f"1.1 x Vos2 / A1 within the stage-2 share at Vos2 = {floor['vos2_mv']:.2f} mV ({floor['vos2_point']})"],
                  ["Vos1 mV", f"<= {floor['vos1_mv']:g}", "clock term within the offset target"],
                  ["stage-2 share uV", f"<= {floor['stage2_uv']:g}", "1.1 x Vos2 / A1 at 3 sigma"]]
    text += "\n" + table("Open-loop floors and ceilings of the OTA", floor_rows, ["figure", "bound", "from"])
    worst_rows = []
    for label, key, highest in (("A1 dB", "a1_db", False), ("A0 dB", "a0_db", False), ("gain dB", "gain_db", False),
                                ("bandwidth Hz", "bw_hz", False), ("dm margin deg", "pm_dm_deg", False),
                                ("cm1 margin deg", "pm_cm1_deg", False), ("cm2 margin deg", "pm_cm2_deg", False),
                                ("noise nV/rtHz", "vn_nv", True), ("supply current uA", "idd_ua", True)):
        name, figure = worst(results, key, highest)
        worst_rows.append([label, f"{figure:.4g}", name])
    text += "\n" + table("Worst case of each figure", worst_rows, ["figure", "worst", "point"])
    unmet = [item for item in verdicts if not item[4]]
    text += f"\n{len(verdicts) - len(unmet)} of {len(verdicts)} budget checks met\n"
    for what, point, figure, bound, _ in unmet:
        text += f"UNMET {what} at {point}: {figure:.4g} against {bound}\n"
    return text


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, int):
        return str(item)
    if isinstance(item, float):
        return f"{item:.4g}" if math.isfinite(item) else '"nan"'
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    raise SizingError(f"cannot write {item!r}")


def write(path, design, results, verdicts):
    """design/chopamp.toml: the sizes, then the predicted figures at every point."""
    lines = [f"# Generated by {GENERATOR} from the device tables of python3 -m tutbrick.sizing.tables; do not edit.",
             "# Sizes in nm, w per finger; a pair entry gives one side.",
             "# floors holds the OTA's open-loop floors and ceilings (3 sigma for vos1_mv and stage2_uv).",
             "# predicted.POINT holds the predicted figures; worst_margin leaves out the triode replica load.", ""]
    for group in ("ota", "chopper", "ladder"):
        entries = design[group]
        if group == "ota":
            for name, entry in entries.items():
                lines.append(f"[ota.{name}]")
                lines += [f"{key} = {value(item)}" for key, item in entry.items()]
                lines.append("")
        else:
            lines.append(f"[{group}]")
            lines += [f"{key} = {value(item)}" for key, item in entries.items()]
            lines.append("")
    floor = floors(results)
    lines.append("[floors]")
    lines += [f"{key} = {value(float(floor[key]))}" for key in ("a1_db", "a0_db", "vos1_mv", "stage2_uv")]
    lines.append("")
    for name, result in results.items():
        lines.append(f"[predicted.{name}]")
        for key in ("a1_db", "a0_db", "gain_db", "gain_error_pct", "bw_hz", "peaking_db", "ugf_dm_hz", "pm_dm_deg",
                    "ugf_cm1_hz", "pm_cm1_deg", "ugf_cm2_hz", "pm_cm2_deg", "vn_nv", "vos1_mv", "vos2_mv", "idd_ua",
                    "ron_kohm", "cm1_error_mv", "cmrr_db"):
            item = result[key]
            lines.append(f"{key} = {value(float('nan') if item is None else float(item))}")
        lines.append(f"offset_uv = {value(float(result['offset_uv']['residual']))}")
        stack = [margin for device, margin in result["margins"].items() if device not in TRIODE]
        lines.append(f"worst_margin = {value(float(min(stack)))}")
        lines.append("")
    unmet = [f"{what} at {point}: {figure:.4g} against {bound}" for what, point, figure, bound, met in verdicts
             if not met]
    lines.append("[budgets]")
    lines.append(f"met = {sum(1 for item in verdicts if item[4])}")
    lines.append(f"unmet = {value(unmet)}")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--limits", default="signoff/chopamp.limits.toml")
    parser.add_argument("--out", default="build/sizing/chopamp.toml")
    parser.add_argument("--report", default="build/sizing/report.txt")
    args = parser.parse_args(argv)
    try:
        rows = limits(args.limits)
        sizer = Sizer(args.tables)
        design = sizer.size()
        results = sizer.everywhere(design)
    except (SizingError, ValueError, OSError) as error:
        print(f"sizing: cannot size the block: {error}", file=sys.stderr)
        return 2
    verdicts = checks(results, rows)
    text = report(design, results, verdicts)
    print(text)
    os.makedirs(os.path.dirname(args.report) or ".", exist_ok=True)
    with open(args.report, "w") as handle:
        handle.write("\n".join(sizer.steps) + "\n\n" + text)
    write(args.out, design, results, verdicts)
    print(f"sizing: wrote {args.out} and {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
