import math
from dataclasses import dataclass

import numpy as np

F0_HZ = 2.44e9
Z0_OHM = 50.0

# COILS
# The lumped coil of spice/coil.spice: series L with the loss of a Q of 10 at 2.44 GHz, and
# 10 fF per nH from each end to VSS. The model bench checks these against that file.
COIL_Q = 10.0
COIL_END_F_PER_H = 1e-5

# Supply branches of the level above, each a resistor from VDD and a capacitor to VSS
BRANCHES = ("lna", "v1", "d1", "v2", "d2", "buf")


def coil_admittance(omega, inductance):
    return 1 / (1j * omega * inductance + 2 * math.pi * F0_HZ * inductance / COIL_Q)


def at_centre(omega, value):
    """A complex value realised at 2.44 GHz as a real part and a quadrature part that scales with frequency."""
    return value.real + 1j * value.imag * omega / (2 * math.pi * F0_HZ)


# STAGES

@dataclass(frozen=True)
class Units:
    cascode: int  # Mc, into the output
    dump: int  # Md, into the dump supply
    weights: tuple  # switch units that each gain bit of the stage turns on, lowest bit first

    def switched(self, code):
        if not 0 <= code < 2 ** len(self.weights):
            raise ValueError(f"code {code} is outside the stage's {2 ** len(self.weights)} codes")
        return sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)

    def conducting(self, code):
        return self.cascode + self.dump + self.switched(code)


VGA1_UNITS = Units(cascode=10, dump=1, weights=(1, 2))
VGA2_UNITS = Units(cascode=2, dump=22, weights=(4, 8, 16))


@dataclass
class StageFit:
    gm: complex  # transconductor, at 2.44 GHz
    cgd: float  # transconductor gate to node A
    ca: float  # node A, without the coil's end and the wire
    g_top: float  # conductance of every conducting unit together at the highest code
    n_top: int  # units conducting at the highest code
    beta: float  # that conductance goes as (units conducting) ** beta
    cs0: float  # node S with no switch on, without the coil's end and the wire
    cs_unit: float  # added at S by each switch unit that is on
    cc: float  # coupling capacitor from the tank ahead
    cg: float  # gate node to VSS
    gg: float  # gate node to VSS (bias resistor)
    eta_cascode: complex  # share of Mc's current that leaves at the output
    eta_switch: complex  # share of the on switches' current that leaves at the output
    g_out: float  # the core's own output admittance with no switch on
    c_out: float
    g_out_unit: float  # added by each switch unit that is on
    c_out_unit: float

    def conductances(self, units, code):
        """Mc, Md and the on switches, each group together."""
        conducting = units.conducting(code)
        unit = self.g_top * (conducting / self.n_top) ** self.beta / conducting
        return units.cascode * unit, units.dump * unit, units.switched(code) * unit


def _solve(columns, target):
    """Least squares over real and imaginary parts of complex equations columns @ x = target."""
    matrix = np.column_stack([np.concatenate([c.real, c.imag]) for c in columns])
    vector = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    return solution


def _exact(rows, values, what):
    matrix = np.array(rows, dtype=complex)
    if abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** len(rows):
        raise ValueError(f"the two codes do not separate the {what}")
    return np.linalg.solve(matrix, np.array(values, dtype=complex))


def _finite(frequency, values, what):
    values = np.asarray(values)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} has no finite value at every frequency")
    return values


STAGE_KEYS = ("t", "g", "a", "s", "o", "i", "gate", "a_output", "s_output", "o_output", "i_output")


def fit_stage(frequency, nodes, codes, units, lm, cw_a, cw_s):
    """Stage parameters from node voltages and core currents at two codes.

    nodes[code] holds complex values over frequency for one drive that does not depend on the
    stage's code: voltages at t (the tank ahead), g (the gate), a, s and o (the output), and the
    currents into the core's input (gate) and output (i); and a, s, o and i again (KEY_output)
    for a current driven into the output net alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    codes = list(codes)
    if len(codes) != 2 or codes[0] == codes[1]:
        raise ValueError(f"the fit needs two different codes, got {codes}")
    for code in codes:
        if code not in nodes:
            raise ValueError(f"no values at code {code}")
        for key in STAGE_KEYS:
            if key not in nodes[code]:
                raise ValueError(f"code {code}: no {key}")
            _finite(frequency, nodes[code][key], f"code {code}: {key}")
        for key in ("t", "g", "a", "s", "o"):
            if np.any(np.asarray(nodes[code][key]) == 0):
                raise ValueError(f"code {code}: {key} is zero")
    omega = 2 * math.pi * frequency
    low, high = sorted(codes, key=units.switched)
    if units.switched(low) == units.switched(high):
        raise ValueError("both codes turn on the same switch units")
    end = lm * COIL_END_F_PER_H
    lm_y = coil_admittance(omega, lm)

    # Node S: the on units' conductance and every unit's capacitance
    switch = {}
    for code in (low, high):
        v = nodes[code]
        branch = (v["a"] - v["s"]) * lm_y
        switch[code] = (branch - 1j * omega * (end + cw_s) * v["s"]) / v["s"]
    cs = {code: np.mean(switch[code].imag / omega) for code in switch}
    cs_unit = (cs[high] - cs[low]) / (units.switched(high) - units.switched(low))
    cs0 = cs[low] - units.switched(low) * cs_unit

    # Gate node: the core's input current at the two codes gives the gate-drain capacitance through
    # the change of node A's voltage, and the gate's own load
    columns = ([], [], [])
    target = []
    for code in (low, high):
        v = nodes[code]
        columns[0].append(v["g"])
        columns[1].append(1j * omega * v["g"])
        columns[2].append(1j * omega * (v["g"] - v["a"]))
        target.append(v["gate"])
    gg, cg, cgd = _solve([np.concatenate(column) for column in columns], np.concatenate(target))

    # Node A: the transconductor, with a phase of its own, and the units at the lower code. The
    # transconductor's current and the units' conductance act alike at A, so the units at the higher
    # code are taken from the on switches' conductance at S.
    fixed = units.cascode + units.dump
    unit_high = np.mean(switch[high].real) / units.switched(high)
    g_high = fixed * unit_high
    columns = {name: [] for name in ("gm_re", "gm_im", "ca", "g_low")}
    target = []
    for code in (low, high):
        v = nodes[code]
        columns["gm_re"].append(v["g"])
        columns["gm_im"].append(1j * omega / (2 * math.pi * F0_HZ) * v["g"])
        columns["ca"].append(1j * omega * v["a"])
        columns["g_low"].append(v["a"] if code == low else np.zeros_like(v["a"]))
        branch = (v["a"] - v["s"]) * lm_y
        known = g_high * v["a"] if code == high else 0
        target.append(-branch - 1j * omega * (end + cw_a) * v["a"] - 1j * omega * cgd * (v["a"] - v["g"]) - known)
    gm_re, gm_im, ca, g_low = _solve([np.concatenate(columns[name]) for name in columns], np.concatenate(target))

    # The units share the transconductor's current, so their total conductance grows slower than their count.
    n_low, n_high = units.conducting(low), units.conducting(high)
    total_low, total_high = g_low / fixed * n_low, unit_high * n_high
    if not (total_low > 0 and total_high > 0):
        raise ValueError(f"unit conductance is not positive: {g_low / fixed:.4g} S and {unit_high:.4g} S")
    beta = math.log(total_high / total_low) / math.log(n_high / n_low)

    # Coupling capacitor and bias resistor outside the core, which carry the core's input current
    columns = ([], [])
    for code in (low, high):
        v = nodes[code]
        columns[0].append(1j * omega * (v["t"] - v["g"]))
        columns[1].append(-v["g"])
    cc, gb = _solve([np.concatenate(column) for column in columns], np.concatenate([nodes[code]["gate"] for code in (low, high)]))

    fit = StageFit(gm=complex(gm_re, gm_im), cgd=cgd, ca=ca, g_top=total_high, n_top=n_high, beta=beta,
                   cs0=cs0, cs_unit=cs_unit, cc=cc, cg=cg, gg=gg + gb,
                   eta_cascode=0j, eta_switch=0j, g_out=0.0, c_out=0.0, g_out_unit=0.0, c_out_unit=0.0)

    # Output: the share of each path's current that leaves the core, and the core's own output
    # admittance at each code, from the run at port 1 and the run from the output net
    eta = {"c": [], "s": []}
    own = {low: [], high: []}
    for k in range(len(omega)):
        rows, currents = [], []
        for code in (low, high):
            v = nodes[code]
            cascode, _, switched = fit.conductances(units, code)
            for run in ("", "_output"):
                rows.append([v["o" + run][k] if code == low else 0, v["o" + run][k] if code == high else 0,
                             -cascode * v["a" + run][k], -switched * v["s" + run][k]])
                currents.append(v["i" + run][k])
        y_low, y_high, eta_c, eta_s = _exact(rows, currents, "output shares and admittance")
        own[low].append(y_low)
        own[high].append(y_high)
        eta["c"].append(eta_c)
        eta["s"].append(eta_s)
    per_unit = (np.array(own[high]) - np.array(own[low])) / (units.switched(high) - units.switched(low))
    base = np.array(own[low]) - units.switched(low) * per_unit

    fit.eta_cascode = quadrature_fit(frequency, eta["c"])
    fit.eta_switch = quadrature_fit(frequency, eta["s"])
    fit.g_out, fit.c_out = float(np.mean(base.real)), float(np.mean(base.imag / omega))
    fit.g_out_unit, fit.c_out_unit = float(np.mean(per_unit.real)), float(np.mean(per_unit.imag / omega))
    return fit


def quadrature_fit(frequency, values):
    """a + j b f/F0 closest to values over the band."""
    scale = np.asarray(frequency, dtype=float) / F0_HZ
    a, b = _solve([np.ones_like(scale, dtype=complex), 1j * scale], np.asarray(values))
    return complex(a, b)


# NODES AROUND THE STAGES

def shunt_fit(frequency, currents, voltages, returns, coil_l, conductance_returns=True):
    """Conductance and capacitance at a node whose coil returns to a supply branch.

    currents: into the node's own elements; voltages: at the node; returns: at the coil's far end.
    The capacitance goes to VSS, and the conductance goes with the coil or else to VSS.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    columns = ([], [])
    target = []
    for current, voltage, supply in zip(currents, voltages, returns):
        columns[0].append(voltage - supply if conductance_returns else voltage)
        columns[1].append(1j * omega * voltage)
        target.append(current - coil_admittance(omega, coil_l) * (voltage - supply)
                      - 1j * omega * coil_l * COIL_END_F_PER_H * voltage)
    conductance, capacitance = _solve([np.concatenate(column) for column in columns], np.concatenate(target))
    return float(conductance), float(capacitance)


def branch_fit(frequency, currents, voltages, vdd):
    """Resistor from VDD and capacitor to VSS of one supply branch, from the current into the branch."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    columns = ([np.concatenate([v - supply for v, supply in zip(voltages, vdd)]),
                np.concatenate([1j * omega * v for v in voltages])])
    conductance, capacitance = _solve(columns, np.concatenate(currents))
    if not (conductance > 0 and capacitance > 0):
        raise ValueError(f"supply branch fits {conductance:.4g} S and {capacitance:.4g} F")
    return float(conductance), float(capacitance)


def leg_fit(frequency, admittances):
    """Series resistor and capacitor closest to the admittances over the band."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    impedance = 1 / np.asarray(admittances)
    resistance = float(np.mean(impedance.real))
    capacitance = float(np.mean(-1 / (omega * impedance.imag)))
    if not (resistance > 0 and capacitance > 0):
        raise ValueError(f"damping leg fits {resistance:.4g} ohm and {capacitance:.4g} F")
    return resistance, capacitance


def input_admittance(fit, units, code, lm, cw_a, cw_s, omega):
    """Gate node of one stage at one of its codes, with the Miller term of node A."""
    gc, gd, gon = fit.conductances(units, code)
    end = lm * COIL_END_F_PER_H
    lm_y = coil_admittance(omega, lm)
    switch = gon + 1j * omega * (fit.cs0 + units.switched(code) * fit.cs_unit + end + cw_s)
    node_a = gc + gd + 1j * omega * (fit.cgd + fit.ca + end + cw_a) + lm_y * switch / (lm_y + switch)
    gain = -(at_centre(omega, fit.gm) - 1j * omega * fit.cgd) / node_a
    return fit.gg + 1j * omega * fit.cg + 1j * omega * fit.cgd * (1 - gain)


def gate_branch(fit, units, code, lm, cw_a, cw_s, omega):
    """The coupling capacitor in series with the stage's gate node at one code."""
    coupling = 1j * omega * fit.cc
    gate = input_admittance(fit, units, code, lm, cw_a, cw_s, omega)
    return coupling * gate / (coupling + gate)
