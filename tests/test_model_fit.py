import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

from fit import (VGA2_UNITS, StageFit, at_centre, branch_fit, coil_admittance, fit_buffer, fit_input, fit_stage,
                 least_squares, leg_fit, quadrature_fit, shunt_fit, stage_response)  # noqa: E402
from model_bench import agreement, reflection_max_db, stage_agreement, wide_agreement  # noqa: E402

FREQUENCY = np.linspace(2.40e9, 2.48e9, 9)
OMEGA = 2 * math.pi * FREQUENCY
LM = 0.75e-9
WIRE = 2.5e-15
TANK_COIL_H = 3e-9
GATE_BIAS = 5e-5  # outside the core, so the fit returns it added to the core's own

CODES = (0, 1, 3, 7)
KNOWN = StageFit(gm=complex(0.025, 0.002), gamma=0.04, cgd=45e-15, ca=60e-15, g_top=0.023, n_top=52, beta=0.6,
                 g_cascode=1.1e-3, beta_cascode=-0.3, g_dump=11e-3, beta_dump=-0.25, rho=0.07, rho_cascode=0.09,
                 c_ao=1.5e-15, c_so=4.5e-15, cs0=28e-15, cs_unit=0.25e-15, cc=1.25e-12, cg=180e-15, gg=1e-4,
                 eta_cascode=complex(0.98, 0.02), eta_switch=complex(0.98, -0.03),
                 g_out=1e-4, c_out=25e-15, g_out_unit=2e-6, c_out_unit=0.1e-15, eta_dump=complex(0.9, 0.01))
DUMP_BRANCH_S, DUMP_BRANCH_F = 0.1, 30e-12
# Current into the node that each run drives; the runs at A and S must inject exactly 1 A
DRIVES = {"": ("t", 1e-2), "_output": ("o", 1e-2), "_at_a": ("a", 1.0), "_at_s": ("s", 1.0)}


def synthetic_stage(fit, units, code, drive_at, drive):
    """Node voltages and core currents of a stage between a tank and a load, by nodal analysis."""
    names = ("t", "g", "a", "s", "o", "dump")
    index = {name: n for n, name in enumerate(names)}
    values = {key: np.empty(len(OMEGA), dtype=complex) for key in names + ("gate", "i", "i_dump")}
    cascode, dump, switched = fit.conductances(units, code)
    on = units.switched(code)
    end = LM * 1e-5
    for k, omega in enumerate(OMEGA):
        y = np.zeros((6, 6), dtype=complex)

        def shunt(node, value):
            y[index[node], index[node]] += value

        def series(one, two, value):
            i, j = index[one], index[two]
            y[i, i] += value
            y[j, j] += value
            y[i, j] -= value
            y[j, i] -= value

        shunt("t", 2e-3 + 1j * omega * 1.3e-12 + coil_admittance(omega, TANK_COIL_H))
        series("t", "g", 1j * omega * fit.cc)
        shunt("g", fit.gg + GATE_BIAS + 1j * omega * fit.cg)
        series("g", "a", 1j * omega * fit.cgd)
        y[index["a"], index["g"]] += at_centre(omega, fit.transconductance(units, code))
        shunt("a", cascode + dump + 1j * omega * (fit.ca + end + WIRE))
        y[index["a"], index["o"]] -= fit.rho_cascode * cascode
        series("a", "o", 1j * omega * fit.c_ao)
        series("a", "s", coil_admittance(omega, LM))
        shunt("s", switched + 1j * omega * (fit.cs0 + on * fit.cs_unit + end + WIRE))
        y[index["s"], index["o"]] -= fit.rho * switched
        series("s", "o", 1j * omega * fit.c_so)
        y[index["o"], index["a"]] -= at_centre(omega, fit.eta_cascode) * cascode
        y[index["o"], index["s"]] -= at_centre(omega, fit.eta_switch) * switched
        own = fit.g_out + on * fit.g_out_unit + 1j * omega * (fit.c_out + on * fit.c_out_unit)
        shunt("o", own + 0.02 + 1j * omega * 0.7e-12)
        shunt("dump", DUMP_BRANCH_S + 1j * omega * DUMP_BRANCH_F)
        y[index["dump"], index["a"]] -= at_centre(omega, fit.eta_dump) * dump

        current = np.zeros(6, dtype=complex)
        current[index[drive_at]] = drive
        v = np.linalg.solve(y, current)
        for name in names:
            values[name][k] = v[index[name]]
        values["gate"][k] = (fit.gg + 1j * omega * fit.cg) * v[index["g"]] + 1j * omega * fit.cgd * (v[index["g"]] - v[index["a"]])
        values["i"][k] = (own * v[index["o"]] - at_centre(omega, fit.eta_cascode) * cascode * v[index["a"]]
                          - at_centre(omega, fit.eta_switch) * switched * v[index["s"]]
                          + 1j * omega * (fit.c_ao * (v[index["o"]] - v[index["a"]]) + fit.c_so * (v[index["o"]] - v[index["s"]])))
        values["i_dump"][k] = at_centre(omega, fit.eta_dump) * dump * v[index["a"]]
    return values


def synthetic_nodes(fit=KNOWN, units=VGA2_UNITS, codes=CODES):
    nodes = {}
    for code in codes:
        nodes[code] = {}
        for run, (drive_at, drive) in DRIVES.items():
            values = synthetic_stage(fit, units, code, drive_at, drive)
            for key in ("g", "a", "s", "o", "i") + (("t", "gate", "i_dump") if run == "" else ()):
                nodes[code][key + run] = values[key]
    return nodes


def fitted(nodes, codes=CODES):
    return fit_stage(FREQUENCY, nodes, codes, VGA2_UNITS, LM, WIRE, WIRE)


# BOUNDED LEAST SQUARES

BASIS = np.linspace(0.0, 1.0, 12)
COLUMNS = [1.0 + 0 * BASIS, BASIS]


def test_plain_solve_without_bounds():
    target = 2.0 - 0.5 * BASIS
    assert least_squares(COLUMNS, target) == pytest.approx([2.0, -0.5])


def test_bound_that_holds_leaves_the_plain_solve():
    target = 2.0 + 0.5 * BASIS
    assert least_squares(COLUMNS, target, lower=(0, 0)) == pytest.approx([2.0, 0.5])


def test_value_below_its_bound_is_held_there_and_the_rest_fitted_again():
    target = 2.0 - 0.5 * BASIS
    intercept, slope = least_squares(COLUMNS, target, lower=(None, 0))
    assert slope == 0
    # not the plain intercept of 2.0: the intercept alone fits the mean of the target
    assert intercept == pytest.approx(np.mean(target))


def test_bound_in_either_place():
    target = -1.0 + 3.0 * BASIS
    intercept, slope = least_squares(COLUMNS, target, lower=(0, None))
    assert intercept == 0
    assert slope == pytest.approx(np.dot(BASIS, target) / np.dot(BASIS, BASIS))


def test_bound_above_zero():
    target = 2.0 + 0.5 * BASIS
    intercept, slope = least_squares(COLUMNS, target, lower=(None, 1.0))
    assert slope == pytest.approx(1.0)
    assert intercept == pytest.approx(np.mean(target - BASIS))


def test_wrong_number_of_bounds_fails():
    with pytest.raises(ValueError, match="bounds"):
        least_squares(COLUMNS, BASIS, lower=(0,))


# STAGE FIT

REAL_VALUES = ("gamma", "cgd", "ca", "g_top", "beta", "g_cascode", "beta_cascode", "g_dump", "beta_dump", "rho",
               "rho_cascode", "c_ao", "c_so", "cs0", "cs_unit", "cc", "cg", "g_out", "c_out", "g_out_unit", "c_out_unit")


def test_synthetic_stage_is_recovered():
    found = fitted(synthetic_nodes())
    for name in REAL_VALUES:
        assert getattr(found, name) == pytest.approx(getattr(KNOWN, name), rel=0.01), name
    assert found.gg == pytest.approx(KNOWN.gg + GATE_BIAS, rel=0.01)
    for name in ("gm", "eta_cascode", "eta_switch", "eta_dump"):
        assert abs(getattr(found, name) - getattr(KNOWN, name)) < 0.01 * abs(getattr(KNOWN, name)), name


def test_a_factor_of_two_is_seen():
    doubled = StageFit(**{**KNOWN.__dict__, "gm": 2 * KNOWN.gm, "cgd": 2 * KNOWN.cgd, "cs_unit": 2 * KNOWN.cs_unit,
                          "c_ao": 2 * KNOWN.c_ao, "g_cascode": 2 * KNOWN.g_cascode, "gamma": 2 * KNOWN.gamma})
    found = fitted(synthetic_nodes(doubled))
    for name in ("cgd", "cs_unit", "c_ao", "g_cascode", "gamma"):
        assert getattr(found, name) == pytest.approx(2 * getattr(KNOWN, name), rel=0.01), name
    assert abs(found.gm) == pytest.approx(2 * abs(KNOWN.gm), rel=0.01)


def test_coupling_to_the_output_is_told_from_the_pull():
    moved = StageFit(**{**KNOWN.__dict__, "c_ao": 0.0, "c_so": 0.0, "rho": 0.14, "rho_cascode": 0.02})
    found = fitted(synthetic_nodes(moved))
    assert found.c_ao == pytest.approx(0.0, abs=1e-18) and found.c_so == pytest.approx(0.0, abs=1e-18)
    assert found.rho == pytest.approx(0.14, rel=0.01)
    assert found.rho_cascode == pytest.approx(0.02, rel=0.01)


def test_mc_takes_the_switch_share():
    # Only Mc's current at the output is seen, so a share of its own moves into its conductance.
    moved = StageFit(**{**KNOWN.__dict__, "eta_cascode": complex(0.7, 0.02)})
    found = fitted(synthetic_nodes(moved))
    assert found.eta_cascode.real == pytest.approx(KNOWN.eta_switch.real, rel=1e-6)
    assert found.g_cascode * found.eta_cascode.real == pytest.approx(KNOWN.g_cascode * 0.7, rel=0.01)


def test_fitted_stage_gives_the_node_voltages_and_output_current():
    nodes = synthetic_nodes()
    found = fitted(nodes)
    for code in CODES:
        v = nodes[code]
        for value, key in zip(stage_response(found, VGA2_UNITS, code, LM, WIRE, WIRE, OMEGA, v["g"], v["o"]), "asi"):
            assert np.abs(value / v[key] - 1).max() < 0.01, (code, key)


def test_every_order_of_the_codes_agrees():
    nodes = synthetic_nodes()
    one, other = fitted(nodes, CODES), fitted(nodes, tuple(reversed(CODES)))
    for name, value in one.__dict__.items():
        assert getattr(other, name) == pytest.approx(value, rel=1e-6, abs=1e-18), name


def test_middle_codes_alone_fit_alike():
    codes = (2, 3, 5)
    found = fitted(synthetic_nodes(codes=codes), codes)
    for name in ("cgd", "beta", "beta_cascode", "beta_dump", "gamma", "c_ao"):
        assert getattr(found, name) == pytest.approx(getattr(KNOWN, name), rel=0.01), name


def test_two_codes_are_too_few():
    with pytest.raises(ValueError, match="3 or more different codes"):
        fitted(synthetic_nodes(codes=(0, 7)), (0, 7))


def test_one_code_twice_fails():
    with pytest.raises(ValueError, match="3 or more different codes"):
        fitted(synthetic_nodes(), (0, 7, 7))


def test_share_above_one_is_held_at_one_and_keeps_the_output():
    strong = StageFit(**{**KNOWN.__dict__, "eta_switch": complex(1.2, 0.0), "eta_cascode": complex(1.2, 0.02)})
    nodes = synthetic_nodes(strong)
    found = fitted(nodes)
    assert max(abs(found.eta_switch), abs(found.eta_cascode)) == pytest.approx(1.0)
    assert abs(found.gm) == pytest.approx(abs(KNOWN.gm) * abs(complex(1.2, 0.02)), rel=0.01)
    # A and S then read 1.2 times high, and the output's pull on them is not scaled with them, so the
    # current is kept to within a few percent
    for code in CODES:
        v = nodes[code]
        current = stage_response(found, VGA2_UNITS, code, LM, WIRE, WIRE, OMEGA, v["g"], v["o"])[2]
        assert np.abs(current / v["i"] - 1).max() < 0.03, code


def test_missing_value_fails():
    nodes = synthetic_nodes()
    del nodes[7]["gate"]
    with pytest.raises(ValueError, match="no gate"):
        fitted(nodes)


def test_missing_run_fails():
    nodes = synthetic_nodes()
    del nodes[3]["s_at_s"]
    with pytest.raises(ValueError, match="no s_at_s"):
        fitted(nodes)


def test_runs_that_repeat_each_other_fail():
    nodes = synthetic_nodes()
    for key in ("g", "a", "s", "o", "i"):
        nodes[1][key + "_at_s"] = 2 * nodes[1][key + "_at_a"]
    with pytest.raises(ValueError, match="do not separate"):
        fitted(nodes)


def test_mc_with_no_current_at_the_output_fails():
    nodes = synthetic_nodes(StageFit(**{**KNOWN.__dict__, "eta_cascode": complex(-0.5, 0.0)}))
    with pytest.raises(ValueError, match="Mc's conductance is not positive"):
        fitted(nodes)


def test_missing_code_fails():
    nodes = synthetic_nodes()
    del nodes[0]
    with pytest.raises(ValueError, match="no values at code 0"):
        fitted(nodes)


def test_garbled_value_fails():
    nodes = synthetic_nodes()
    nodes[0]["a"] = nodes[0]["a"].copy()
    nodes[0]["a"][3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fitted(nodes)


def test_short_record_fails():
    nodes = synthetic_nodes()
    nodes[7]["o"] = nodes[7]["o"][:5]
    with pytest.raises(ValueError, match="finite"):
        fitted(nodes)


def stage_errors(fit, nodes):
    return stage_agreement(FREQUENCY, nodes, CODES, fit, VGA2_UNITS, LM, WIRE, WIRE)


def test_stage_agreement_of_the_fit_itself():
    nodes = synthetic_nodes()
    gain, phase = stage_errors(fitted(nodes), nodes)
    assert gain < 0.01 and phase < 0.05


@pytest.mark.parametrize("code", [0, 3])
def test_stage_agreement_sees_one_code_off(code):
    # 0.2 dB and 1 degree more output current at one code; the highest code is the reference
    nodes = synthetic_nodes()
    found = fitted(nodes)
    nodes[code]["i"] = nodes[code]["i"] / (10 ** (0.2 / 20) * np.exp(1j * math.radians(1.0)))
    gain, phase = stage_errors(found, nodes)
    assert gain == pytest.approx(0.2, abs=0.01)
    assert phase == pytest.approx(1.0, abs=0.05)


def test_stage_agreement_is_against_the_highest_code():
    nodes = synthetic_nodes()
    found = fitted(nodes)
    nodes[7]["i"] = nodes[7]["i"] * np.exp(1j * math.radians(-2.0))
    gain, phase = stage_errors(found, nodes)
    assert phase == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("garbled", [0.0, np.nan])
def test_stage_agreement_needs_a_current(garbled):
    nodes = synthetic_nodes()
    found = fitted(nodes)
    nodes[1]["i"] = nodes[1]["i"].copy()
    nodes[1]["i"][4] = garbled
    with pytest.raises(ValueError, match="code 1: the deck's output current"):
        stage_errors(found, nodes)


# NODES AROUND THE STAGES

def test_branch_is_recovered_from_its_current():
    conductance, capacitance = 0.1, 20e-12
    vdd = [0.05 * np.exp(1j * OMEGA * 1e-11), 0.02 + 0.01j + 0 * OMEGA]
    voltages = [0.3 + 0.1j + 0 * OMEGA, 0.01 - 0.2j + 0 * OMEGA]
    currents = [conductance * (v - d) + 1j * OMEGA * capacitance * v for v, d in zip(voltages, vdd)]
    assert branch_fit(FREQUENCY, currents, voltages, vdd) == pytest.approx((conductance, capacitance), rel=1e-6)


def test_unloaded_branch_alone_fails():
    vdd = [0.05 + 0 * OMEGA]
    voltages = [0.05 * 0.1 / (0.1 + 1j * OMEGA * 20e-12)]
    with pytest.raises(ValueError, match="supply branch"):
        branch_fit(FREQUENCY, [0 * OMEGA], voltages, vdd)


def test_damping_leg_is_recovered():
    admittance = 1 / (2.4 + 1 / (1j * OMEGA * 39e-12))
    assert leg_fit(FREQUENCY, admittance) == pytest.approx((2.4, 39e-12), rel=1e-6)


def test_tank_is_recovered_with_its_return():
    voltage = [3 + 1j + 0 * OMEGA, 2.5 + 1.2j + 0 * OMEGA]
    supply = [0.3 - 0.1j + 0 * OMEGA, 0.2j + 0 * OMEGA]
    currents = [(2e-3 + coil_admittance(OMEGA, TANK_COIL_H)) * (v - s) + 1j * OMEGA * (1.3e-12 + 30e-15) * v
                for v, s in zip(voltage, supply)]
    found = shunt_fit(FREQUENCY, currents, voltage, supply, TANK_COIL_H)
    assert found == pytest.approx((2e-3, 1.3e-12), rel=1e-6)


def test_quadrature_fit_is_exact_for_its_own_form():
    value = complex(0.9, -0.05)
    assert quadrature_fit(FREQUENCY, at_centre(OMEGA, value)) == pytest.approx(value)


# AGREEMENT

def networks(phases_deg, gains_db=None):
    gains_db = np.zeros(len(phases_deg)) if gains_db is None else gains_db
    result = []
    for phase, gain in zip(phases_deg, gains_db):
        s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
        s[:, 1, 0] = 10 ** (gain / 20) * np.exp(1j * np.radians(phase + 0 * FREQUENCY))
        s[:, 0, 0] = s[:, 1, 1] = 0.05
        result.append(skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=50))
    return result


def test_agreement_figures():
    transistors = np.linspace(-1.0, 0.0, 32)
    model = transistors.copy()
    model[5] += 1.2
    found = agreement(networks(model), networks(transistors))
    assert found["phase_error_deg"] == pytest.approx(1.2)
    assert found["transistor_spread_deg"] == pytest.approx(1.0)
    assert found["phase_spread_deg"] == pytest.approx(model.max() - model.min())
    assert found["spread_error_deg"] == pytest.approx(model.max() - model.min() - 1.0)


def test_agreement_is_a_magnitude_in_both_orders():
    low, high = np.linspace(-1.0, 0.0, 32), np.linspace(-3.0, 0.0, 32)
    one = agreement(networks(low), networks(high))
    other = agreement(networks(high), networks(low))
    assert one["spread_error_deg"] == pytest.approx(2.0)
    assert other["spread_error_deg"] == pytest.approx(2.0)
    assert one["phase_error_deg"] == pytest.approx(other["phase_error_deg"])


def test_agreement_wraps_at_180():
    transistors = np.full(32, 179.5)
    transistors[31] = -179.5
    model = np.full(32, -179.5)
    found = agreement(networks(model), networks(transistors))
    assert found["transistor_spread_deg"] == pytest.approx(1.0)
    assert found["phase_spread_deg"] == pytest.approx(0.0)
    assert found["phase_error_deg"] == pytest.approx(1.0)


def test_agreement_needs_every_code():
    with pytest.raises(ValueError, match="two-ports"):
        agreement(networks(np.zeros(31)), networks(np.zeros(32)))


# LNA AND BUFFER

LG, LS = 7.6e-9, 1e-9
WIDE = np.linspace(2.0e9, 2.9e9, 19)
WIDE_OMEGA = 2 * math.pi * WIDE


def nodal(size, elements, drive):
    """Node voltages of a small network: elements are (one, two, admittance) with None for VSS, or
    (row, column, value) transfers marked by a fourth item."""
    y = np.zeros((size, size), dtype=complex)
    for element in elements:
        if len(element) == 4:
            row, column, value, _ = element
            y[row, column] += value
            continue
        one, two, value = element
        for node in (one, two):
            if node is not None:
                y[node, node] += value
        if one is not None and two is not None:
            y[one, two] -= value
            y[two, one] -= value
    return np.linalg.solve(y, drive)


def input_match_voltages(known):
    """Node voltages of a synthetic input match driven from a 50 ohm port, over the wide band."""
    rfin, lna_in, gate, source = range(4)
    voltages = {key: np.empty(len(WIDE), dtype=complex) for key in ("rfin", "lna_in", "gate", "source")}
    for k, omega in enumerate(WIDE_OMEGA):
        gm = at_centre(omega, known["gm"])
        elements = [(rfin, None, 1 / 50 + 1j * omega * (known["c_rfin"] + LG * 1e-5)),
                    (rfin, lna_in, coil_admittance(omega, LG)), (lna_in, None, 1j * omega * LG * 1e-5),
                    (lna_in, gate, 1j * omega * known["cin"]), (gate, None, known["gg"] + 1j * omega * known["cg"]),
                    (gate, source, 1j * omega * known["cgs"]),
                    (source, None, coil_admittance(omega, LS) + 1j * omega * (LS * 1e-5 + known["cs"])),
                    (source, gate, -gm, "transfer"), (source, source, gm, "transfer")]
        solved = nodal(4, elements, np.array([1 / 50, 0, 0, 0]))
        for key, node in zip(voltages, (rfin, lna_in, gate, source)):
            voltages[key][k] = solved[node]
    return voltages


def test_input_elements_are_recovered():
    known = dict(c_rfin=30e-15, cin=2.9e-12, gg=1e-4, cg=25e-15, cgs=600e-15, gm=complex(0.038, -0.004), cs=200e-15,
                 trans=complex(-0.036, 0.008), g_out=2e-4, c_out=90e-15)
    voltages = input_match_voltages(known)
    voltages["t1"] = 3 * np.exp(1j * (WIDE - 2.44e9) / 2e8)
    vgs = voltages["gate"] - voltages["source"]
    drive = at_centre(WIDE_OMEGA, known["trans"]) * vgs - (known["g_out"] + 1j * WIDE_OMEGA * known["c_out"]) * voltages["t1"]
    found = fit_input(WIDE, voltages, LG, LS, drive)
    for name, value in known.items():
        assert abs(getattr(found, name) - value) < 1e-6 * abs(value), name


def test_negative_gate_conductance_is_held_at_zero():
    known = dict(c_rfin=30e-15, cin=2.9e-12, gg=-2e-4, cg=25e-15, cgs=600e-15, gm=complex(0.038, -0.004), cs=200e-15)
    voltages = input_match_voltages(known)
    voltages["t1"] = 3 + 0 * WIDE
    found = fit_input(WIDE, voltages, LG, LS, 0.04 * (voltages["gate"] - voltages["source"]))
    assert found.gg == 0
    for name in ("c_rfin", "cin", "cg", "cgs", "cs", "g_out", "c_out"):
        assert getattr(found, name) >= 0, name
    # the other values are fitted again with gg at zero, so the gate's capacitance moves off its own value
    assert found.cg != pytest.approx(known["cg"], rel=1e-3, abs=0)


def test_buffer_elements_are_recovered():
    known = dict(cin=3.3e-12, gs=1.5e-3, cs=120e-15, gm=complex(0.024, -0.0005), gl=0.0175, cd=45e-15,
                 cout=9.8e-12, c_rfout=30e-15)
    t3, source, drain, rfout = range(4)
    runs = []
    for port in (0, 1):
        run = {key: np.empty(len(WIDE), dtype=complex) for key in ("t3", "source", "drain", "rfout")}
        for k, omega in enumerate(WIDE_OMEGA):
            gm = at_centre(omega, known["gm"])
            elements = [(t3, None, 1e6 if port == 0 else 1 / 200), (t3, source, 1j * omega * known["cin"]),
                        (source, None, known["gs"] + 1j * omega * known["cs"]),
                        (source, source, gm, "transfer"), (drain, source, -gm, "transfer"),
                        (drain, None, known["gl"] + 1j * omega * known["cd"]), (drain, rfout, 1j * omega * known["cout"]),
                        (rfout, None, 1 / 50 + 1j * omega * known["c_rfout"])]
            solved = nodal(4, elements, np.array([1e6 if port == 0 else 0, 0, 0, port / 50]))
            for key, node in zip(run, (t3, source, drain, rfout)):
                run[key][k] = solved[node]
        runs.append({**run, "load": 0 * WIDE + 0j, "port": port})
    found = fit_buffer(WIDE, runs, known["cin"])
    for name, value in known.items():
        assert abs(getattr(found, name) - value) < 1e-6 * abs(value), name


# ROWS ON THE MODEL

def model_limits():
    rows = tomllib.loads((ROOT / "signoff" / "aquastep.toml").read_text())["spec"]
    return {row["figure"]: row.get("max", row.get("min")) for row in rows if row["figure"].startswith("model.")}


def test_gain_error_at_the_centre_and_over_the_band():
    transistors = networks(np.zeros(32), np.linspace(3.0, 21.0, 32))
    gains = np.linspace(3.0, 21.0, 32)
    gains[9] += 0.3
    found = agreement(networks(np.zeros(32), gains), transistors)
    assert found["gain_error_db"] == pytest.approx(0.3)
    assert found["gain_error_band_db"] == pytest.approx(0.3)


def test_gain_error_band_sees_the_band_edge():
    transistors = networks(np.zeros(32))
    model = networks(np.zeros(32))
    model[4].s[-1, 1, 0] *= 10 ** (1.0 / 20)
    found = agreement(model, transistors)
    assert found["gain_error_db"] == pytest.approx(0.0)
    assert found["gain_error_band_db"] == pytest.approx(1.0)


def test_model_that_ignores_the_code_is_caught():
    limits = model_limits()
    phases, gains = np.linspace(-1.4, 0.0, 32), np.linspace(3.0, 21.0, 32)
    blind = networks(np.full(32, phases[31]), np.full(32, gains[31]))
    found = agreement(blind, networks(phases, gains))
    assert found["gain_error_db"] > limits["model.gain_error_db"]
    assert found["gain_error_band_db"] > limits["model.gain_error_band_db"]


def test_wide_errors():
    transistors = networks(np.zeros(3), np.array([3.0, 12.0, 21.0]))
    model = networks(np.array([0.0, 2.0, 0.0]), np.array([3.5, 12.0, 21.0]))
    model[2].s[:, 0, 0] += 0.01
    found = wide_agreement(model, transistors)
    assert found["s21_error_wide_db"] == pytest.approx(0.5)
    assert found["s21_phase_error_wide_deg"] == pytest.approx(2.0)
    assert found["s11_error_wide_db"] == pytest.approx(-40.0)


def test_step_error_and_smallest_step():
    gains = np.linspace(3.0, 21.0, 32)
    model = gains.copy()
    model[10:] += 0.04  # the step from code 9 to 10 is 0.04 dB too large
    found = agreement(networks(np.zeros(32), model), networks(np.zeros(32), gains))
    assert found["step_error_db"] == pytest.approx(0.04)
    assert found["step_min_db"] == pytest.approx(18.0 / 31)


def test_step_error_is_a_magnitude_in_both_orders():
    gains = np.linspace(3.0, 21.0, 32)
    model = gains.copy()
    model[10:] -= 0.04
    one = agreement(networks(np.zeros(32), model), networks(np.zeros(32), gains))
    other = agreement(networks(np.zeros(32), gains), networks(np.zeros(32), model))
    assert one["step_error_db"] == pytest.approx(0.04)
    assert other["step_error_db"] == pytest.approx(0.04)


def test_step_error_is_taken_at_the_centre():
    gains = np.linspace(3.0, 21.0, 32)
    model = networks(np.zeros(32), gains)
    model[20].s[-1, 1, 0] *= 10 ** (0.3 / 20)  # 2.48 GHz only
    found = agreement(model, networks(np.zeros(32), gains))
    assert found["step_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["gain_error_band_db"] == pytest.approx(0.3)


def test_exchanged_low_bits_are_caught():
    limits = model_limits()
    gains = np.linspace(3.0, 21.0, 32)
    exchanged = gains.copy()
    for code in range(32):
        swapped = code & ~3 | (code & 1) << 1 | (code & 2) >> 1
        exchanged[code] = gains[swapped]
    found = agreement(networks(np.zeros(32), exchanged), networks(np.zeros(32), gains))
    assert found["step_error_db"] > limits["model.step_error_db"]
    assert found["step_min_db"] < 0


def reflecting(values, port):
    result = networks(np.zeros(len(values)))
    frequency = np.geomspace(0.1e9, 10e9, 101)
    for network, value in zip(result, values):
        s = np.zeros((len(frequency), 2, 2), dtype=complex)
        s[:, 0, 0] = s[:, 1, 1] = 0.1
        s[:, port, port] = 0.1
        s[37, port, port] = value
        network.frequency = skrf.Frequency.from_f(frequency, unit="Hz")
        network.s = s
    return result


@pytest.mark.parametrize("port", [0, 1])
def test_reflection_maximum_in_db(port):
    values = np.full(32, 0.5)
    values[7] = 0.9
    assert reflection_max_db(reflecting(values, port)) == pytest.approx(20 * np.log10(0.9))


def test_reflection_maximum_in_both_orders():
    values = np.linspace(0.2, 1.02, 32)
    forward = reflection_max_db(reflecting(values, 0))
    backward = reflection_max_db(reflecting(values[::-1], 1))
    assert forward == pytest.approx(20 * np.log10(1.02))
    assert backward == pytest.approx(forward)


def test_reflection_needs_the_whole_span():
    with pytest.raises(ValueError, match="does not cover"):
        reflection_max_db(networks(np.zeros(32)))


def test_reflection_needs_a_run():
    with pytest.raises(ValueError, match="no two-port"):
        reflection_max_db([])
