# Chopamp figures at one operating point

import cmath
import math

from .model import (BOLTZMANN, FREQUENCIES, Bias, SizingError, phase_margin, solve, vds_at, vgs_at, width)

REFERENCE = 10e-6  # A into ibias
CHOP = 625e3  # Hz
LOAD = 2e-12  # F between outp and outn
DUTY_ERROR = 0.005  # the clk port's 49.5 % edge
BALANCE = 0.001  # clkgen_balance limit, as a fraction of the period
FIXED_POINT_STEPS = 30

# Ladder capacitance at the summing node, as a multiple of one Rf's own capacitance, and
# res_high_po body capacitance to the substrate in F/um2 (an estimate over field oxide).
LADDER_FACTOR = 2.2
POLY_CAPACITANCE = 0.1e-15

# Stage-1 output wiring and junctions, and the output junctions and wiring (F, estimates)
STAGE1_EXTRA = 50e-15
OUTPUT_EXTRA = 100e-15

# Thermal noise factor of a channel
GAMMA = 2 / 3


def settle(function, start):
    """Iterate x = function(x) to a fixed point."""
    value = start
    step = float("nan")
    for _ in range(FIXED_POINT_STEPS):
        new = function(value)
        step = abs(new - value)
        if step < 1e-6:
            return new
        value = new
    raise SizingError(f"no operating point: after {FIXED_POINT_STEPS} steps the iteration still moves by "
                      f"{step * 1000:.3f} mV a step")


def evaluate(design, devices, mismatch):
    """Every figure of the sizing tables at one point."""
    point = devices.point
    ota, chopper, ladder = design["ota"], design["chopper"], design["ladder"]
    vdd = point.vdd
    vcm = vdd / 2
    kt = BOLTZMANN * (point.temp + 273.15)

    def table(entry):
        return devices.table(entry["flavour"], entry["l"])

    # bias currents, as width ratios of the reference
    mirror = ota["bias_mirror"]
    unit = REFERENCE / mirror["ratios"][0]
    i_vbp = unit * mirror["ratios"][1]
    i_vcp = unit * mirror["ratios"][2]
    i_tail_source = i_vbp * width(ota["tail_source"]) / width(ota["bias_diode"])
    i_shift = i_vbp * width(ota["shift_source"]) / width(ota["bias_diode"])
    per_diode = i_tail_source / width(ota["tail_diode"])
    i_tail = per_diode * width(ota["tail"])
    i_cmfb2 = per_diode * width(ota["cmfb2_tail"])
    i1 = i_tail / 2
    i_sense = i1 * width(ota["cmfb1_diode"]) / width(ota["pload"])

    # stage-1 output common mode: the sense devices carry the CMFB1 diode's current
    sense = ota["cmfb1_sense"]
    mirror1 = ota["cmfb1_mirror"]
    v_cs = settle(lambda v: vgs_at(table(mirror1), i_sense, width(mirror1), v), 0.6)
    vsg_sense = vgs_at(table(sense), i_sense / 2, width(sense), vdd - v_cs)
    o1 = vdd - vsg_sense

    # stage 2 at the stage-1 output common mode, output at vcm
    stage2 = ota["stage2"]
    m2 = Bias("stage2", table(stage2), width(stage2), vdd - o1, vdd - vcm)
    i2 = m2.current
    sink = ota["sink"]
    vgs_sink = vgs_at(table(sink), i2, width(sink), vcm)
    mk = Bias("sink", table(sink), width(sink), vgs_sink, vcm)

    # input pair and nfet cascode, input common mode at vcm
    pair, ncas = ota["input_pair"], ota["ncascode"]
    r_shift = devices.resistor(ota["shift"]["w"], ota["shift"]["l"]) * ota["shift"]["units"]
    vcn = vcm + i_shift * r_shift
    v_da = 0.5
    v_tail = 0.3
    for _ in range(FIXED_POINT_STEPS):
        v_tail_new = vcm - vgs_at(table(pair), i1, width(pair), v_da - v_tail, v_tail)
        v_da_new = vcn - vgs_at(table(ncas), i1, width(ncas), o1 - v_da, v_da)
        if abs(v_tail_new - v_tail) < 1e-6 and abs(v_da_new - v_da) < 1e-6:
            break
        v_tail, v_da = v_tail_new, v_da_new
    else:
        raise SizingError("no operating point for the input pair and its cascode")
    m_in = Bias("input_pair", table(pair), width(pair), vcm - v_tail, v_da - v_tail, v_tail)
    m_cn = Bias("ncascode", table(ncas), width(ncas), vcn - v_da, o1 - v_da, v_da)
    tail = ota["tail"]
    tail_diode = ota["tail_diode"]
    vbt = settle(lambda v: vgs_at(table(tail_diode), i_tail_source, width(tail_diode), v), 0.6)
    m_tail = Bias("tail", table(tail), width(tail), vbt, v_tail)

    # pfet cascode gate from the replica stack: a triode load copy under a diode cascode copy
    r_load, r_cas = ota["replica_load"], ota["replica_cascode"]
    def replica(vsd):
        vsg_cascode = settle(lambda v: vgs_at(table(r_cas), i_vcp, width(r_cas), v, vsd), 0.6)
        if vsd + vsg_cascode > vdd:
            return vsg_cascode, 1.0
        return vsg_cascode, table(r_load).at(vsd + vsg_cascode, vsd)["id_w"] * width(r_load) - i_vcp

    low, high = table(r_load).vds[0], min(table(r_cas).vsb[-1], vdd / 2)
    if replica(low)[1] > 0 or replica(high)[1] < 0:
        raise SizingError("no operating point for the pfet cascode's replica stack")
    for _ in range(40):
        middle = (low + high) / 2
        if replica(middle)[1] < 0:
            low = middle
        else:
            high = middle
    vsd_rl = (low + high) / 2
    vsg_rc = replica(vsd_rl)[0]
    vcp = vdd - vsd_rl - vsg_rc

    # pfet cascode and load of stage 1
    pcas, load = ota["pcascode"], ota["pload"]
    v_pa = settle(lambda v: vcp + vgs_at(table(pcas), i1, width(pcas), v - o1, vdd - v), vdd - 0.3)
    vsg_load = vgs_at(table(load), i1, width(load), vdd - v_pa)
    m_pc = Bias("pcascode", table(pcas), width(pcas), v_pa - vcp, v_pa - o1, vdd - v_pa)
    m_pl = Bias("pload", table(load), width(load), vsg_load, vdd - v_pa)
    m_rl = Bias("replica_load", table(r_load), width(r_load), vsd_rl + vsg_rc, vsd_rl)
    m_rc = Bias("replica_cascode", table(r_cas), width(r_cas), vsg_rc, vsg_rc, vsd_rl)

    # CMFB1 devices
    m_sense = Bias("cmfb1_sense", table(sense), width(sense), vsg_sense, vdd - v_cs)
    m_cs = Bias("cmfb1_mirror", table(mirror1), width(mirror1), v_cs, v_cs)
    diode1 = ota["cmfb1_diode"]
    vsg_d1 = settle(lambda v: vgs_at(table(diode1), i_sense, width(diode1), v), 0.7)
    m_d1 = Bias("cmfb1_diode", table(diode1), width(diode1), vsg_d1, vsg_d1)
    m_cso = Bias("cmfb1_mirror_out", table(mirror1), width(mirror1), v_cs, vdd - vsg_d1)

    # CMFB2: pair at vcm, pfet diodes, nfet diode of the sinks
    pair2, load2, diode2, tail2 = ota["cmfb2_pair"], ota["cmfb2_load"], ota["cmfb2_diode"], ota["cmfb2_tail"]
    vsg_e = settle(lambda v: vgs_at(table(load2), i_cmfb2 / 2, width(load2), v), 0.7)
    v_e = vdd - vsg_e
    v_tc2 = settle(lambda v: vcm - vgs_at(table(pair2), i_cmfb2 / 2, width(pair2), v_e - v, v), 0.3)
    m_p2 = Bias("cmfb2_pair", table(pair2), width(pair2), vcm - v_tc2, v_e - v_tc2, v_tc2)
    m_e = Bias("cmfb2_load", table(load2), width(load2), vsg_e, vsg_e)
    m_t2 = Bias("cmfb2_tail", table(tail2), width(tail2), vbt, v_tc2)
    i_n2 = i2 * width(diode2) / width(sink)
    m_n2 = Bias("cmfb2_diode", table(diode2), width(diode2), vgs_sink, vgs_sink)
    m_mm2 = Bias("cmfb2_mirror", table(load2), width(load2), vsg_e, vdd - vgs_sink)

    # output common-mode error: the sense side must carry the sink diode's current
    imbalance = 2 * i_n2 - i_cmfb2
    out_error = imbalance / m_p2.gm

    # bias branches
    diode_p = ota["bias_diode"]
    vsg_bp = settle(lambda v: vgs_at(table(diode_p), i_vbp, width(diode_p), v), 0.7)
    m_bp = Bias("bias_diode", table(diode_p), width(diode_p), vsg_bp, vsg_bp)
    m_ts = Bias("tail_source", table(ota["tail_source"]), width(ota["tail_source"]), vsg_bp, vdd - vbt)
    m_ss = Bias("shift_source", table(ota["shift_source"]), width(ota["shift_source"]), vsg_bp, vdd - vcn)
    m_td = Bias("tail_diode", table(tail_diode), width(tail_diode), vbt, vbt)
    m_sk = Bias("shift_sink", table(ota["shift_sink"]), width(ota["shift_sink"]), vbt, vcm)

    devices_list = [m_in, m_cn, m_pc, m_pl, m_tail, m2, mk, m_sense, m_cs, m_cso, m_d1, m_p2, m_e, m_mm2, m_n2,
                    m_t2, m_rl, m_rc, m_bp, m_ts, m_ss, m_td, m_sk]

    # stage-1 common-mode error of the replica and the CMFB1 mirror (3 sigma, F8)
    sigma_sense = (mismatch[sense["flavour"]] / math.sqrt(width(sense) * sense["l"] / 1000 * 2)) ** 2
    sigma_sense += (mismatch[stage2["flavour"]] / math.sqrt(width(stage2) * stage2["l"] / 1000)) ** 2
    mirror_ratio = math.sqrt(2) * mismatch[mirror1["flavour"]] / math.sqrt(width(mirror1) * mirror1["l"] / 1000)
    mirror_ratio *= m_cs.gm / m_cs.current
    diode_ratio = math.sqrt(2) * mismatch[diode1["flavour"]] / math.sqrt(width(diode1) * diode1["l"] / 1000)
    diode_ratio *= m_d1.gm / m_d1.current
    current_error = math.hypot(mirror_ratio, diode_ratio) / 1000
    cm1_error = 3 * math.sqrt(sigma_sense / 1e6 + (current_error / (m_sense.gm / m_sense.current)) ** 2)

    # headroom: margin of each device, and of the stacks with the common-mode error taken off
    margins = {device.name: device.margin for device in devices_list}
    margins["pcascode_cm"] = (m_pc.vds - cm1_error) / m_pc.vdsat
    margins["ncascode_cm"] = (m_cn.vds - cm1_error) / m_cn.vdsat

    # gains
    r1 = 1 / (m_cn.gds * m_in.gds / (m_cn.gm + m_cn.gmbs) + m_pc.gds * m_pl.gds / (m_pc.gm + m_pc.gmbs))
    a1 = m_in.gm * r1
    rin_unit = devices.resistor(ladder["w"], ladder["l"])
    r_in = rin_unit  # four units, two strings of two
    r_f = 10 * rin_unit
    r_sense = devices.resistor(ota["cmfb2_sense"]["w"], ota["cmfb2_sense"]["l"]) * ota["cmfb2_sense"]["units"]
    r2 = 1 / (m2.gds + mk.gds + 1 / r_f + 1 / r_sense)
    a2 = m2.gm * r2
    a0 = a1 * a2
    beta = r_in / (r_in + r_f)
    closed = (r_f / r_in) / (1 + 1 / (a0 * beta))
    gain_db = 20 * math.log10(closed)

    # capacitances of the half circuit
    cc = devices.capacitor(ota["cc"]["w"], ota["cc"]["l"]) * ota["cc"]["units"]
    rz = devices.resistor(ota["rz"]["w"], ota["rz"]["l"]) * ota["rz"]["units"]
    c1 = m2.cgg + m_sense.cgg + STAGE1_EXTRA
    c2 = 2 * LOAD + OUTPUT_EXTRA
    c_in = m_in.cgg
    rf_area = 10 * (ladder["w"] / 1000) * (ladder["l"] / 1000)
    c_ladder = LADDER_FACTOR * rf_area * POLY_CAPACITANCE

    # switch on-resistance, nfet and pfet in parallel, at mid-rail
    n_table = devices.table(chopper["n_flavour"], chopper["n_l"])
    p_table = devices.table(chopper["p_flavour"], chopper["p_l"])
    small = n_table.vds[0]
    # both sources sit at mid-rail, so each device works with vcm of source-bulk voltage
    g_n = n_table.at(vdd - vcm, small, vcm)["id_w"] / small * chopper["n_w"] * chopper["n_fingers"] / 1000
    g_p = p_table.at(vcm, small, vdd - vcm)["id_w"] / small * chopper["p_w"] * chopper["p_fingers"] / 1000
    ron = 1 / (g_n + g_p)

    # closed-loop response and loop gain of the differential half circuit
    gm_in, gm2 = m_in.gm, m2.gm
    r2_net = 1 / (m2.gds + mk.gds + 1 / r_sense)
    response, loop = [], []
    for f in FREQUENCIES:
        s = 2j * math.pi * f

        # Nodes: summing node, gate, stage-1 output, Rz-Cc node, output. Rf returns from the
        # opposite output, which is the output inverted in the half circuit.
        def network(rf_end):
            return [
                [1 / r_in + 1 / r_f + s * c_ladder + 1 / ron, -1 / ron, 0, 0, rf_end],
                [-1 / ron, 1 / ron + s * c_in, 0, 0, 0],
                [0, gm_in, 1 / r1 + s * c1 + 1 / rz, -1 / rz, 0],
                [0, 0, -1 / rz, 1 / rz + s * cc, -s * cc],
                [1 / r_f, 0, gm2, -s * cc, 1 / r2_net + s * c2 + s * cc + 1 / r_f],
            ]

        # closed loop from 1 V at the input
        response.append(solve(network(1 / r_f), [1 / r_in, 0, 0, 0, 0])[4])

        # loop gain: 1 V on the Rf end at the summing node, the output loaded by Rf to ground
        matrix = network(0)
        matrix[4][0] = 0
        loop.append(solve(matrix, [1 / r_f, 0, 0, 0, 0])[4])

    low = abs(response[0])
    bw = next((FREQUENCIES[k] for k in range(1, len(FREQUENCIES)) if abs(response[k]) < low / math.sqrt(2)), None)
    peaking = 20 * math.log10(max(abs(value) for value in response) / low)
    ugf_dm, pm_dm = phase_margin(FREQUENCIES, loop)

    # common-mode loop of stage 1: o1 to the sense devices, mirror, diode, loads
    c_cs = 2 * m_cs.cgg
    c_cm1 = m_d1.cgg + 2 * m_pl.cgg
    cm1_loop = []
    for f in FREQUENCIES:
        s = 2j * math.pi * f
        # Cc returns through Rz to the output, which the fast stage-2 CMFB holds, so Rz Cc
        # puts a zero in the stage-1 common-mode impedance
        z1 = 1 / (1 / r1 + s * c1 + 1 / (rz + 1 / (s * cc)))
        value = 2 * m_sense.gm * (m_cso.gm / (m_cs.gm + s * c_cs)) / (m_d1.gm + s * c_cm1) * m_pl.gm * z1
        cm1_loop.append(value)
    ugf_cm1, pm_cm1 = phase_margin(FREQUENCIES, cm1_loop)

    # common-mode loop of stage 2: output to the CMFB2 pair, diode, mirror, sink diode, sinks
    c_e = 2 * m_e.cgg
    c_cm2 = m_n2.cgg + 2 * mk.cgg
    r_out_cm = 1 / (m2.gds + mk.gds + 1 / (r_f + r_in))
    cm2_loop = []
    for f in FREQUENCIES:
        s = 2j * math.pi * f
        # The output sees stage 2 through Cc, with the stage-1 output held by its own loop
        # only at low frequency, so the Miller network sets the output impedance.
        y = [[1 / r1 + s * c1 + 1 / rz, -1 / rz, 0],
             [-1 / rz, 1 / rz + s * cc, -s * cc],
             [gm2, -s * cc, 1 / r_out_cm + s * (OUTPUT_EXTRA + cc)]]
        z_out = solve(y, [0, 0, 1])[2]
        value = (m_p2.gm / 2) / (m_e.gm + s * c_e) * m_mm2.gm / (m_n2.gm + s * c_cm2) * mk.gm * z_out
        cm2_loop.append(value)
    ugf_cm2, pm_cm2 = phase_margin(FREQUENCIES, cm2_loop)

    # noise at 100 kHz, referred to the differential input (thermal; flicker is below it there)
    noise_rin = 2 * 4 * kt * r_in
    noise_rf = 2 * 4 * kt * r_f / 100
    noise_switch = 2 * 4 * kt * ron * 1.1 ** 2
    noise_ota = 2 * 4 * kt * GAMMA / m_in.gm * (1 + m_pl.gm / m_in.gm) * 1.1 ** 2
    noise = math.sqrt(noise_rin + noise_rf + noise_switch + noise_ota)

    # offset terms, 3 sigma
    def pair_sigma(entry, gain=1.0):
        return gain * math.sqrt(2) * mismatch[entry["flavour"]] / math.sqrt(width(entry) * entry["l"] / 1000) / 1000

    vos1 = 3 * math.hypot(pair_sigma(pair), pair_sigma(load, m_pl.gm / m_in.gm))
    vos2 = 3 * math.hypot(pair_sigma(stage2), pair_sigma(sink, mk.gm / m2.gm))
    term_stage2 = 1.1 * vos2 / a1
    term_clock = 1.1 * (2 * DUTY_ERROR + BALANCE) * vos1
    q_n = n_table.at(vdd - vcm, small, vcm)["cgg_w"] * chopper["n_w"] * chopper["n_fingers"] / 1000
    q_p = p_table.at(vcm, small, vdd - vcm)["cgg_w"] * chopper["p_w"] * chopper["p_fingers"] / 1000
    sigma_n = pair_sigma({"flavour": chopper["n_flavour"], "w": chopper["n_w"], "fingers": chopper["n_fingers"],
                          "l": chopper["n_l"]})
    sigma_p = pair_sigma({"flavour": chopper["p_flavour"], "w": chopper["p_w"], "fingers": chopper["p_fingers"],
                          "l": chopper["p_l"]})
    charge_mismatch = 3 * math.hypot(q_n * sigma_n, q_p * sigma_p)
    term_injection = 2 * CHOP * charge_mismatch * (r_in * r_f / (r_in + r_f))
    residual = math.sqrt(term_stage2 ** 2 + term_clock ** 2 + term_injection ** 2)

    # unchopped CMRR from the ladder's unit mismatch: Rf is ten units in series and Rin four
    # (two strings of two), and the ratio of one side against the other sets the common-mode gain
    unit_sigma = mismatch["res_high_po"] / math.sqrt(ladder["w"] / 1000 * (ladder["l"] + 160) / 1000) / 1000
    ratio_sigma = math.sqrt(2) * math.hypot(unit_sigma / math.sqrt(10), unit_sigma / 2)
    cmrr_db = 20 * math.log10((1 + r_f / r_in) / (3 * ratio_sigma))

    # supply current, reference included
    # The sense devices and the CMFB1 diode are two branches that carry the same current.
    idd = (REFERENCE + i_vbp + i_vcp + i_tail_source + i_shift + i_tail + 2 * i_sense + 2 * i2 + i_cmfb2
           + m_mm2.current)

    return {
        "point": point.name,
        "margins": margins,
        "nodes": {"o1": o1, "tail": v_tail, "da": v_da, "vcn": vcn, "vcp": vcp, "pa": v_pa, "vbt": vbt,
                  "cs": v_cs, "tc2": v_tc2},
        "currents_ua": {"tail": i_tail * 1e6, "stage2": i2 * 1e6, "cmfb1": i_sense * 1e6,
                        "cmfb2": i_cmfb2 * 1e6, "sink_diode": i_n2 * 1e6},
        "cm1_error_mv": cm1_error * 1000,
        "stage2_current_shift_pct": 100 * m2.gm / m2.current * cm1_error,
        "out_cm_error_mv": out_error * 1000,
        "a1_db": 20 * math.log10(a1),
        "a0_db": 20 * math.log10(a0),
        "gain_db": gain_db,
        "gain_error_pct": 100 * (1 - closed / (r_f / r_in)),
        "bw_hz": bw,
        "peaking_db": peaking,
        "ugf_dm_hz": ugf_dm, "pm_dm_deg": pm_dm,
        "ugf_cm1_hz": ugf_cm1, "pm_cm1_deg": pm_cm1,
        "ugf_cm2_hz": ugf_cm2, "pm_cm2_deg": pm_cm2,
        "ron_kohm": ron / 1000,
        "vn_nv": noise * 1e9,
        "noise_parts_nv": {"rin": math.sqrt(noise_rin) * 1e9, "rf": math.sqrt(noise_rf) * 1e9,
                           "switch": math.sqrt(noise_switch) * 1e9, "ota": math.sqrt(noise_ota) * 1e9},
        "vos1_mv": vos1 * 1000,
        "vos2_mv": vos2 * 1000,
        "offset_uv": {"stage2": term_stage2 * 1e6, "clock": term_clock * 1e6, "injection": term_injection * 1e6,
                      "residual": residual * 1e6},
        "idd_ua": idd * 1e6,
        "cmrr_db": cmrr_db,
        "cc_pf": cc * 1e12,
        "gm_in": m_in.gm,
        "gm2": m2.gm,
        "rz_kohm": rz / 1000,
    }
