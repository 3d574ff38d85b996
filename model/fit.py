import itertools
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
    gm: complex  # transconductor at the highest code, at 2.44 GHz
    gamma: float  # the transconductor goes as (units conducting) ** gamma
    cgd: float  # transconductor gate to node A
    ca: float  # node A, without the coil's end and the wire
    g_top: float  # conductance of every conducting switch-sized unit together at the highest code
    n_top: int  # units conducting at the highest code
    beta: float  # that conductance goes as (units conducting) ** beta; the switch units follow it
    g_cascode: float  # Mc's conductance at the highest code
    beta_cascode: float  # it goes as (units conducting) ** beta_cascode
    g_dump: float  # Md's conductance with the rest of node A's load, at the highest code
    beta_dump: float
    rho: float  # an on switch unit's pull from the output voltage, as a share of its own conductance
    rho_cascode: float  # the same for Mc
    c_ao: float  # node A to the output
    c_so: float  # node S to the output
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
    eta_dump: complex = 1 + 0j  # share of Md's current that reaches the dump's supply branch

    def transconductance(self, units, code):
        return self.gm * (units.conducting(code) / self.n_top) ** self.gamma

    def conductances(self, units, code):
        """Mc, Md and the on switches, each group together."""
        share = units.conducting(code) / self.n_top
        unit = self.g_top * share ** self.beta / units.conducting(code)
        return self.g_cascode * share ** self.beta_cascode, self.g_dump * share ** self.beta_dump, units.switched(code) * unit


# Every fitted conductance and capacitance is held at zero or above by the lower bounds below. A
# negative one on a node that is otherwise reached only through capacitors makes the model active.
def least_squares(columns, target, lower=None):
    """Least squares over real and imaginary parts of complex equations columns @ x = target.

    lower gives each value's least allowed value, or None where the value is free. The bounded
    solution is the best of the solves with every subset of the bounded values held at their
    bounds and the rest fitted again, among those that keep every bound.
    """
    columns = [np.asarray(column) for column in columns]
    target = np.asarray(target)
    matrix = np.column_stack([np.concatenate([c.real, c.imag]) for c in columns])
    vector = np.concatenate([target.real, target.imag])
    # Columns mix siemens and farads, so each is scaled to unit length before the solve.
    scale = np.linalg.norm(matrix, axis=0)
    if not np.all(scale > 0):
        raise ValueError("a fitted value has no equation that depends on it")
    matrix = matrix / scale
    lower = [None] * len(columns) if lower is None else list(lower)
    if len(lower) != len(columns):
        raise ValueError(f"{len(lower)} bounds for {len(columns)} values")
    bounded = [index for index, bound in enumerate(lower) if bound is not None]

    best = None
    for count in range(len(bounded) + 1):
        for held in itertools.combinations(bounded, count):
            solution = np.zeros(len(columns))
            for index in held:
                solution[index] = lower[index] * scale[index]
            free = [index for index in range(len(columns)) if index not in held]
            if free:
                rest = vector - matrix[:, list(held)] @ solution[list(held)]
                solution[free], *_ = np.linalg.lstsq(matrix[:, free], rest, rcond=None)
            if any(solution[index] < lower[index] * scale[index] for index in bounded if index not in held):
                continue
            residual = np.linalg.norm(matrix @ solution - vector)
            if best is None or residual < best[0]:
                best = (residual, solution)
    return best[1] / scale


def _line(counts, values):
    """Intercept and slope of complex values against counts, by least squares."""
    matrix = np.column_stack([np.ones(len(counts)), np.asarray(counts, dtype=float)]).astype(complex)
    (intercept, slope), *_ = np.linalg.lstsq(matrix, np.asarray(values, dtype=complex), rcond=None)
    return intercept, slope


def _finite(frequency, values, what):
    values = np.asarray(values)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} has no finite value at every frequency")
    return values


def bounded_share(share):
    """A share of current at 2.44 GHz scaled down to a magnitude of 1 where it is larger."""
    return share / abs(share) if abs(share) > 1 else share


# Each code is run from port 1, then with a current of 1 A into the core's output net, node A and
# node S alone, one at a time. Every key but t, gate and i_dump is read in every run (KEY_output,
# KEY_at_a, KEY_at_s).
RUNS = ("", "_output", "_at_a", "_at_s")
INJECTED = {"": (0, 0), "_output": (0, 0), "_at_a": (1, 0), "_at_s": (0, 1)}
STAGE_KEYS = ("t", "gate", "i_dump") + tuple(key + run for run in RUNS for key in ("g", "a", "s", "o", "i"))
MIN_CODES = 3
GATE, A, S, OUTPUT = range(4)


def node_coefficients(frequency, nodes, code, lm, cw_a, cw_s):
    """The current into the core at A, at S and at its output, each as its coefficients on the gate,
    A, S and output voltages (rows in that order) at each frequency, from the four runs of one code.
    LM1 and the wires are outside the core, so their currents are taken off at A and S."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    end = lm * COIL_END_F_PER_H
    lm_y = coil_admittance(omega, lm)
    v = nodes[code]
    into = {"a": [], "s": [], "o": []}
    for run in RUNS:
        at_a, at_s = INJECTED[run]
        branch = (v["a" + run] - v["s" + run]) * lm_y
        into["a"].append(at_a - branch - 1j * omega * (end + cw_a) * v["a" + run])
        into["s"].append(at_s + branch - 1j * omega * (end + cw_s) * v["s" + run])
        into["o"].append(v["i" + run])
    # one 4 x 4 system a frequency: rows are the runs, columns the node voltages
    matrix = np.moveaxis(np.array([[v[key + run] for key in ("g", "a", "s", "o")] for run in RUNS]), 2, 0)
    if np.any(np.linalg.cond(matrix) > 1e12):
        raise ValueError(f"code {code}: the four runs do not separate the node voltages")
    return {node: np.linalg.solve(matrix, np.array(currents).T[:, :, None])[:, :, 0].T for node, currents in into.items()}


def power_law(counts, values, n_top, what):
    """Value at n_top and exponent of values that go as counts ** exponent."""
    values = np.asarray(values, dtype=float)
    if not np.all(values > 0):
        raise ValueError(f"{what} is not positive at every code: {values}")
    log_top, exponent = _line(np.log(np.asarray(counts, dtype=float) / n_top), np.log(values))
    return math.exp(log_top.real), float(exponent.real)


def fit_stage(frequency, nodes, codes, units, lm, cw_a, cw_s):
    """Stage parameters from node voltages and core currents at three or more codes.

    nodes[code] holds complex values over frequency in four runs that do not depend on the stage's
    code (RUNS): voltages at g (the gate), a, s and o (the output), and the current into the core's
    output (i); the run from port 1 also gives t (the tank ahead) and the currents into the core's
    input (gate) and into the dump's supply branch (i_dump).
    """
    frequency = np.asarray(frequency, dtype=float)
    codes = list(codes)
    if len(codes) < MIN_CODES or len(set(codes)) != len(codes):
        raise ValueError(f"the fit needs {MIN_CODES} or more different codes, got {codes}")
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
    codes = sorted(codes, key=units.switched)
    switched = {code: units.switched(code) for code in codes}
    if len(set(switched.values())) != len(codes):
        raise ValueError("two codes turn on the same switch units")
    if sum(count > 0 for count in switched.values()) < 2:
        raise ValueError("the fit needs two or more codes with switch units on")
    omega = 2 * math.pi * frequency
    ones = np.ones_like(omega)
    coefficients = {code: node_coefficients(frequency, nodes, code, lm, cw_a, cw_s) for code in codes}
    counts = [units.conducting(code) for code in codes]
    on = [code for code in codes if switched[code]]

    def over(node, row):
        return np.concatenate([coefficients[code][node][row] for code in codes])

    def mean_real(node, row, code):
        return float(np.mean(coefficients[code][node][row].real))

    def tiled(values):
        return np.concatenate([value * ones for value in values])

    every_frequency = np.tile(frequency, len(codes))
    every_omega = np.tile(omega, len(codes))

    # Gate node: the core's input current at every code gives the gate-drain capacitance through
    # the change of node A's voltage, and the gate's own load
    columns = ([], [], [])
    target = []
    for code in codes:
        v = nodes[code]
        columns[0].append(v["g"])
        columns[1].append(1j * omega * v["g"])
        columns[2].append(1j * omega * (v["g"] - v["a"]))
        target.append(v["gate"])
    gg, cg, cgd = least_squares([np.concatenate(column) for column in columns], np.concatenate(target), lower=(0, 0, 0))

    # Node S: the on units' conductance, and their pull from the output beside S's coupling to it.
    # The units share the transconductor's current, so their total conductance grows slower than
    # their count: a power law through every code with switch units on.
    n_top = max(counts)
    g_top, beta = power_law([units.conducting(code) for code in on],
                            [mean_real("s", S, code) / switched[code] * units.conducting(code) for code in on],
                            n_top, "switch unit conductance")
    switch = {code: switched[code] * g_top * (units.conducting(code) / n_top) ** beta / units.conducting(code)
              for code in codes}
    rho, c_so = least_squares([-tiled([switch[code] for code in codes]).astype(complex), -1j * every_omega],
                              over("s", OUTPUT), lower=(None, 0))
    cs0, cs_unit = least_squares([tiled([1] * len(codes)), tiled([switched[code] for code in codes])],
                                 over("s", S).imag / every_omega - c_so, lower=(0, 0))

    # Output of the switch units, with S's coupling to the output taken off
    eta_switch = quadrature_fit(np.tile(frequency, len(on)), np.concatenate(
        [-(coefficients[code]["o"][S] + 1j * omega * c_so) / switch[code] for code in on]))

    # Node A cannot tell Mc's conductance from the rest of its load, so Mc is taken from its current
    # at the output with the switch units' share, which is the same device into the same net. Md
    # takes the rest of A's conductance, the transconductor's own output conductance with it. Each
    # follows a power law of its own.
    g_cascode, beta_cascode = power_law(counts, [-mean_real("o", A, code) / eta_switch.real for code in codes], n_top,
                                        "Mc's conductance")
    cascode = {code: g_cascode * (units.conducting(code) / n_top) ** beta_cascode for code in codes}
    g_dump, beta_dump = power_law(counts, [mean_real("a", A, code) - cascode[code] for code in codes], n_top,
                                  "node A's conductance besides Mc")
    rho_cascode, c_ao = least_squares([-tiled([cascode[code] for code in codes]).astype(complex), -1j * every_omega],
                                      over("a", OUTPUT), lower=(None, 0))
    ca, = least_squares([tiled([1] * len(codes))], over("a", A).imag / every_omega - cgd - c_ao, lower=(0,))
    share = quadrature_fit(every_frequency, np.concatenate(
        [-(coefficients[code]["o"][A] + 1j * omega * c_ao) / cascode[code] for code in codes]))
    eta_cascode = complex(eta_switch.real, share.imag)

    # Node A's level rises as more units share the current, which moves the transconductor's gain
    # a little with the code: a power law over every code as for the units.
    transfer = {code: coefficients[code]["a"][GATE] + 1j * omega * cgd for code in codes}
    _, gamma = power_law(counts, [np.mean(transfer[code].real) for code in codes], n_top, "transconductance")
    gm = quadrature_fit(every_frequency, np.concatenate(
        [transfer[code] / (units.conducting(code) / n_top) ** gamma for code in codes]))

    # The core's own output admittance at each code, the coupling capacitors taken off
    own = [coefficients[code]["o"][OUTPUT] - 1j * omega * (c_ao + c_so) for code in codes]
    columns = [tiled([1] * len(codes)), tiled([switched[code] for code in codes])]
    g_out, g_out_unit = least_squares(columns, np.concatenate([value.real for value in own]), lower=(0, 0))
    c_out, c_out_unit = least_squares(columns, np.concatenate([value.imag / omega for value in own]), lower=(0, 0))

    # A share above 1 is not kept: both shares are divided by the larger, so that their ratio, which
    # sets the stage's steps, stays, and the transconductor makes up the common factor.
    largest = max(abs(eta_cascode), abs(eta_switch))
    if largest > 1:
        eta_cascode, eta_switch, gm = eta_cascode / largest, eta_switch / largest, gm * largest

    # Coupling capacitor and bias resistor outside the core, which carry the core's input current
    columns = ([], [])
    for code in codes:
        v = nodes[code]
        columns[0].append(1j * omega * (v["t"] - v["g"]))
        columns[1].append(-v["g"])
    cc, gb = least_squares([np.concatenate(column) for column in columns], np.concatenate([nodes[code]["gate"] for code in codes]),
                           lower=(0, 0))

    fit = StageFit(gm=gm, gamma=gamma, cgd=cgd, ca=ca, g_top=g_top, n_top=n_top, beta=beta, g_cascode=g_cascode,
                   beta_cascode=beta_cascode, g_dump=g_dump, beta_dump=beta_dump, rho=float(rho),
                   rho_cascode=float(rho_cascode), c_ao=float(c_ao), c_so=float(c_so), cs0=float(cs0),
                   cs_unit=float(cs_unit), cc=cc, cg=cg, gg=gg + gb, eta_cascode=eta_cascode, eta_switch=eta_switch,
                   g_out=g_out, c_out=c_out, g_out_unit=g_out_unit, c_out_unit=c_out_unit)
    _fit_dump(fit, frequency, nodes, codes, units)
    return fit


def _fit_dump(fit, frequency, nodes, codes, units):
    """Md's share of its current at the dump's supply branch, from the current into that branch in
    the run at port 1. Md's conductance carries the rest of node A's load too, so Md delivers less
    than gd Va."""
    scale = np.asarray(frequency, dtype=float) / F0_HZ
    drive = np.concatenate([fit.conductances(units, code)[1] * nodes[code]["a"] for code in codes])
    target = np.concatenate([nodes[code]["i_dump"] for code in codes])
    share_re, share_im = least_squares([drive, 1j * np.tile(scale, len(codes)) * drive], target)
    fit.eta_dump = bounded_share(complex(share_re, share_im))


def stage_response(fit, units, code, lm, cw_a, cw_s, omega, gate, output):
    """Voltages at A and S and the current into the core's output, for given gate and output voltages."""
    gc, gd, gon = fit.conductances(units, code)
    on = units.switched(code)
    end = lm * COIL_END_F_PER_H
    lm_y = coil_admittance(omega, lm)
    node_a = gc + gd + lm_y + 1j * omega * (fit.ca + fit.cgd + fit.c_ao + end + cw_a)
    node_s = gon + lm_y + 1j * omega * (fit.cs0 + on * fit.cs_unit + fit.c_so + end + cw_s)
    gm = at_centre(omega, fit.transconductance(units, code))
    drive_a = (fit.rho_cascode * gc + 1j * omega * fit.c_ao) * output - (gm - 1j * omega * fit.cgd) * gate
    drive_s = (fit.rho * gon + 1j * omega * fit.c_so) * output
    determinant = node_a * node_s - lm_y * lm_y
    a = (drive_a * node_s + lm_y * drive_s) / determinant
    s = (node_a * drive_s + lm_y * drive_a) / determinant
    own = fit.g_out + on * fit.g_out_unit + 1j * omega * (fit.c_out + on * fit.c_out_unit)
    current = own * output - at_centre(omega, fit.eta_cascode) * gc * a - at_centre(omega, fit.eta_switch) * gon * s
    current += 1j * omega * (fit.c_ao * (output - a) + fit.c_so * (output - s))
    return a, s, current


def quadrature_fit(frequency, values):
    """a + j b f/F0 closest to values over the band."""
    scale = np.asarray(frequency, dtype=float) / F0_HZ
    a, b = least_squares([np.ones_like(scale, dtype=complex), 1j * scale], np.asarray(values))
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
    conductance, capacitance = least_squares([np.concatenate(column) for column in columns], np.concatenate(target),
                                             lower=(0, 0))
    return float(conductance), float(capacitance)


def branch_fit(frequency, currents, voltages, vdd):
    """Resistor from VDD and capacitor to VSS of one supply branch, from the current into the branch."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    columns = ([np.concatenate([v - supply for v, supply in zip(voltages, vdd)]),
                np.concatenate([1j * omega * v for v in voltages])])
    conductance, capacitance = least_squares(columns, np.concatenate(currents))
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


# LNA AND BUFFER

@dataclass
class InputFit:
    c_rfin: float  # RFIN to VSS, without Lg's end
    cin: float  # input MIM between Lg and the gate
    gg: float  # gate node to VSS
    cg: float
    cgs: float  # gate to source: the input device and its MIM extension
    gm: complex  # input device, at 2.44 GHz
    cs: float  # source node to VSS, without Ls's end
    trans: complex  # current into the first tank per volt of gate to source, at 2.44 GHz
    g_out: float  # the cascode's own output admittance at the first tank
    c_out: float


def fit_input(frequency, v, lg, ls, drive):
    """The LNA's elements from its node voltages with 1 V behind 50 ohm at RFIN.

    v holds rfin, lna_in (after Lg), gate, source and t1 (the first tank); drive is the current
    that the LNA puts into the first tank.
    """
    frequency = np.asarray(frequency, dtype=float)
    for key in ("rfin", "lna_in", "gate", "source", "t1"):
        _finite(frequency, v.get(key, np.array([])), key)
    omega = 2 * math.pi * frequency
    lg_y, ls_y = coil_admittance(omega, lg), coil_admittance(omega, ls)
    coil = lg_y * (v["rfin"] - v["lna_in"])

    port = (1 - v["rfin"]) / Z0_OHM
    c_rfin, = least_squares([1j * omega * v["rfin"]], port - coil - 1j * omega * lg * COIL_END_F_PER_H * v["rfin"],
                            lower=(0,))
    into_gate = coil - 1j * omega * lg * COIL_END_F_PER_H * v["lna_in"]
    cin, = least_squares([1j * omega * (v["lna_in"] - v["gate"])], into_gate, lower=(0,))

    # Gate and source together: the gate current reaches the source through Cgs, and the device's
    # own current joins it there
    vgs = v["gate"] - v["source"]
    zero = np.zeros_like(vgs)
    columns = [np.concatenate(pair) for pair in (
        (v["gate"], zero),
        (1j * omega * v["gate"], zero),
        (1j * omega * vgs, 1j * omega * vgs),
        (zero, vgs),
        (zero, 1j * omega / (2 * math.pi * F0_HZ) * vgs),
        (zero, -1j * omega * v["source"]),
    )]
    target = np.concatenate([into_gate, (ls_y + 1j * omega * ls * COIL_END_F_PER_H) * v["source"]])
    gg, cg, cgs, gm_re, gm_im, cs = least_squares(columns, target, lower=(0, 0, 0, None, None, 0))

    columns = [vgs, 1j * omega / (2 * math.pi * F0_HZ) * vgs, -v["t1"], -1j * omega * v["t1"]]
    trans_re, trans_im, g_out, c_out = least_squares(columns, np.asarray(drive), lower=(None, None, 0, 0))
    return InputFit(c_rfin=c_rfin, cin=cin, gg=gg, cg=cg, cgs=cgs, gm=complex(gm_re, gm_im), cs=cs,
                    trans=complex(trans_re, trans_im), g_out=g_out, c_out=c_out)


@dataclass
class BufferFit:
    cin: float  # input MIM from VGA2's output node to the source
    gs: float  # source node to VSS: the tail
    cs: float
    gm: complex  # common-gate device with its output conductance, at 2.44 GHz
    gl: float  # load resistor to its supply branch
    cd: float  # drain node to VSS
    cout: float  # output MIM from the drain to RFOUT
    c_rfout: float  # RFOUT to VSS


def fit_buffer(frequency, runs, cin):
    """The buffer's elements from node voltages in runs driven from either port, with its input MIM
    known. From the node voltages alone the source node gives only ratios of its elements.

    Each run holds t3 (VGA2's output node), source, drain, load (the buffer's supply branch) and
    rfout, and port, the voltage behind 50 ohm at RFOUT (0 or 1).
    """
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    scale = frequency / F0_HZ
    names = ("gs", "cs", "gm_re", "gm_im", "gl", "cd", "cout", "c_rfout")
    columns = {name: [] for name in names}
    target = []
    for run in runs:
        for key in ("t3", "source", "drain", "load", "rfout"):
            _finite(frequency, run.get(key, np.array([])), key)
        vt, vs, vd, vb, vo = (run[key] for key in ("t3", "source", "drain", "load", "rfout"))
        zero = np.zeros_like(vo)
        # One row each for the source, the drain and RFOUT, all as currents leaving the node. The
        # device's output conductance is not fitted apart: the drain follows the source with a
        # nearly constant ratio, so it would trade against gm, gs and gl.
        rows = {
            "gs": (vs, zero, zero),
            "cs": (1j * omega * vs, zero, zero),
            "gm_re": (vs, -vs, zero),
            "gm_im": (1j * scale * vs, -1j * scale * vs, zero),
            "gl": (zero, vd - vb, zero),
            "cd": (zero, 1j * omega * vd, zero),
            "cout": (zero, 1j * omega * (vd - vo), 1j * omega * (vo - vd)),
            "c_rfout": (zero, zero, 1j * omega * vo),
        }
        for name in names:
            columns[name].append(np.concatenate(rows[name]))
        target.append(np.concatenate([1j * omega * cin * (vt - vs), zero, (run["port"] - vo) / Z0_OHM]))
    lower = [None if name.startswith("gm") else 0 for name in names]
    solution = least_squares([np.concatenate(columns[name]) for name in names], np.concatenate(target), lower=lower)
    values = dict(zip(names, solution))
    gm = complex(values.pop("gm_re"), values.pop("gm_im"))
    return BufferFit(cin=cin, gm=gm, **values)


def input_admittance(fit, units, code, lm, cw_a, cw_s, omega):
    """Gate node of one stage at one of its codes, with the Miller term of node A."""
    gc, gd, gon = fit.conductances(units, code)
    end = lm * COIL_END_F_PER_H
    lm_y = coil_admittance(omega, lm)
    switch = gon + 1j * omega * (fit.cs0 + units.switched(code) * fit.cs_unit + fit.c_so + end + cw_s)
    node_a = gc + gd + 1j * omega * (fit.cgd + fit.ca + fit.c_ao + end + cw_a) + lm_y * switch / (lm_y + switch)
    gain = -(at_centre(omega, fit.transconductance(units, code)) - 1j * omega * fit.cgd) / node_a
    return fit.gg + 1j * omega * fit.cg + 1j * omega * fit.cgd * (1 - gain)
