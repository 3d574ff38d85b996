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
    gm: complex  # transconductor, at 2.44 GHz
    cgd: float  # transconductor gate to node A
    ca: float  # node A, without the coil's end and the wire
    g_top: float  # conductance of every conducting unit together at the highest code
    n_top: int  # units conducting at the highest code
    beta: float  # that conductance goes as (units conducting) ** beta
    kappa: float  # conductance of an Mc or Md unit over that of a switch unit
    rho: float  # a conducting unit's pull from the output voltage, as a share of its own conductance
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

    def conductances(self, units, code):
        """Mc, Md and the on switches, each group together."""
        conducting = units.conducting(code)
        unit = self.g_top * (conducting / self.n_top) ** self.beta / conducting
        return self.kappa * units.cascode * unit, self.kappa * units.dump * unit, units.switched(code) * unit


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


STAGE_KEYS = ("t", "g", "a", "s", "o", "i", "gate", "i_dump", "g_output", "a_output", "s_output", "o_output", "i_output")
MIN_CODES = 3


def fit_stage(frequency, nodes, codes, units, lm, cw_a, cw_s):
    """Stage parameters from node voltages and core currents at three or more codes.

    nodes[code] holds complex values over frequency for one drive that does not depend on the
    stage's code: voltages at t (the tank ahead), g (the gate), a, s and o (the output), and the
    currents into the core's input (gate), its output (i) and the dump's supply branch (i_dump);
    and g, a, s, o and i again (KEY_output) for a current driven into the output net alone.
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
    end = lm * COIL_END_F_PER_H
    lm_y = coil_admittance(omega, lm)

    # Node S: the on units' conductance and every unit's capacitance, and their pull from the
    # output voltage, which the run from the output net separates
    admittance, reverse = {}, {}
    for code in codes:
        v = nodes[code]
        into = [(v["a" + run] - v["s" + run]) * lm_y - 1j * omega * (end + cw_s) * v["s" + run] for run in ("", "_output")]
        determinant = -v["s"] * v["o_output"] + v["o"] * v["s_output"]
        admittance[code] = (-into[0] * v["o_output"] + v["o"] * into[1]) / determinant
        reverse[code] = (v["s"] * into[1] - into[0] * v["s_output"]) / determinant
    cs0, cs_unit = least_squares([np.ones(len(codes)), np.array([switched[code] for code in codes], dtype=float)],
                                 np.array([np.mean(admittance[code].imag / omega) for code in codes]), lower=(0, 0))
    unit = {code: np.mean(admittance[code].real) / switched[code] for code in codes if switched[code]}
    on = sorted(unit)
    rho = sum(np.mean(reverse[code].real) for code in on) / sum(np.mean(admittance[code].real) for code in on)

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

    # The units share the transconductor's current, so their total conductance grows slower than
    # their count: a power law through every code with switch units on.
    conducting = np.array([units.conducting(code) for code in on], dtype=float)
    total = np.array([unit[code] for code in on]) * conducting
    if not np.all(total > 0):
        raise ValueError(f"unit conductance is not positive at every code: {total / conducting}")
    n_top = int(conducting.max())
    log_top, beta = _line(np.log(conducting / n_top), np.log(total))
    g_top, beta = math.exp(log_top.real), float(beta.real)

    # Node A: the transconductor, with a phase of its own, beside the Mc and Md units, which follow
    # the same law as the switch units. The transconductor's current and the units' conductance act
    # alike at A, so the units are not fitted there.
    names = ("gm_re", "gm_im", "ca")
    columns = {name: [] for name in names}
    target = []
    for code in codes:
        conducting = units.conducting(code)
        law = g_top * (conducting / n_top) ** beta / conducting
        for run in ("", "_output"):
            v = {key: nodes[code][key + run] for key in ("g", "a", "s", "o")}
            columns["gm_re"].append(v["g"])
            columns["gm_im"].append(1j * omega / (2 * math.pi * F0_HZ) * v["g"])
            columns["ca"].append(1j * omega * v["a"])
            units_at_a = law * ((units.cascode + units.dump) * v["a"] - rho * units.cascode * v["o"])
            branch = (v["a"] - v["s"]) * lm_y
            target.append(-branch - 1j * omega * (end + cw_a) * v["a"] - 1j * omega * cgd * (v["a"] - v["g"]) - units_at_a)
    solution = dict(zip(names, least_squares([np.concatenate(columns[name]) for name in names], np.concatenate(target),
                                             lower=(None, None, 0))))

    # Coupling capacitor and bias resistor outside the core, which carry the core's input current
    columns = ([], [])
    for code in codes:
        v = nodes[code]
        columns[0].append(1j * omega * (v["t"] - v["g"]))
        columns[1].append(-v["g"])
    cc, gb = least_squares([np.concatenate(column) for column in columns], np.concatenate([nodes[code]["gate"] for code in codes]),
                           lower=(0, 0))

    fit = StageFit(gm=complex(solution["gm_re"], solution["gm_im"]), cgd=cgd, ca=solution["ca"], g_top=g_top,
                   n_top=n_top, beta=beta, kappa=1.0, rho=float(rho), cs0=float(cs0), cs_unit=float(cs_unit),
                   cc=cc, cg=cg, gg=gg + gb, eta_cascode=0j, eta_switch=0j, g_out=0.0, c_out=0.0, g_out_unit=0.0,
                   c_out_unit=0.0)

    # The Mc and Md units' conductance against the switch units' (kappa) sets how the stage's gain
    # moves with its code, and node A cannot separate it from the transconductor. It is chosen by a
    # golden-section search for the closest A, S and output current over every code, with the output
    # shares, the output admittance and the transconductor fitted again at each step.
    low, high = KAPPA_RANGE
    ratio = (math.sqrt(5) - 1) / 2
    inner = [high - ratio * (high - low), low + ratio * (high - low)]
    error = [_close_stage(fit, frequency, nodes, codes, units, lm, cw_a, cw_s, kappa) for kappa in inner]
    while high - low > KAPPA_STEP:
        if error[0] <= error[1]:
            high, inner[1], error[1] = inner[1], inner[0], error[0]
            inner[0] = high - ratio * (high - low)
            error[0] = _close_stage(fit, frequency, nodes, codes, units, lm, cw_a, cw_s, inner[0])
        else:
            low, inner[0], error[0] = inner[0], inner[1], error[1]
            inner[1] = low + ratio * (high - low)
            error[1] = _close_stage(fit, frequency, nodes, codes, units, lm, cw_a, cw_s, inner[1])
    _close_stage(fit, frequency, nodes, codes, units, lm, cw_a, cw_s, (low + high) / 2)
    _fit_dump(fit, frequency, nodes, codes, units)
    return fit


def _fit_dump(fit, frequency, nodes, codes, units):
    """Md's share of its current at the dump's supply branch, from the current into that branch in
    the run at port 1. Mc and Md share kappa, which carries part of the transconductor's current,
    so Md delivers less than gd Va, as Mc's own share shows."""
    scale = np.asarray(frequency, dtype=float) / F0_HZ
    drive = np.concatenate([fit.conductances(units, code)[1] * nodes[code]["a"] for code in codes])
    target = np.concatenate([nodes[code]["i_dump"] for code in codes])
    share_re, share_im = least_squares([drive, 1j * np.tile(scale, len(codes)) * drive], target)
    fit.eta_dump = bounded_share(complex(share_re, share_im))


KAPPA_RANGE = (0.5, 2.0)
KAPPA_STEP = 1e-3
GAUSS_NEWTON_STEPS = 3
# 0.5 dB of gain against 1.5 degrees of phase, as relative errors
PHASE_WEIGHT = (0.5 * math.log(10) / 20) / math.radians(1.5)
# The ports see a stage through its output current; A and S reach them only through the Miller
# term and the units' pull, so the output current weighs more in the transconductor's fit.
NODE_WEIGHT = {"a": 1.0, "s": 1.0, "i": 3.0}


def weighted(relative):
    return relative.real + 1j * PHASE_WEIGHT * relative.imag


def _close_stage(fit, frequency, nodes, codes, units, lm, cw_a, cw_s, kappa):
    """Set kappa, then the output shares and admittance and the transconductor; return the
    relative error of the stage's A, S and output current over every code."""
    fit.kappa = kappa
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)

    # Output: the share of each path's current that leaves the core, and the core's own output
    # admittance at each code, from the run at port 1 and the run from the output net. Where a
    # share comes out above 1, both are divided by the larger and the admittance is solved again
    # with them. Their ratio sets the gain steps of the stage, so it is kept, and the
    # transconductor makes up the common factor below.
    shares, own = _output_shares(frequency, nodes, codes, units, fit, {})
    found = {name: quadrature_fit(frequency, values) for name, values in shares.items()}
    largest = max(abs(value) for value in found.values())
    if largest > 1:
        found = {name: value / largest for name, value in found.items()}
        _, own = _output_shares(frequency, nodes, codes, units, fit, found)
    fit.eta_cascode, fit.eta_switch = found["cascode"], found["switch"]
    ones = np.ones_like(omega)
    columns = [np.concatenate([ones for _ in codes]), np.concatenate([units.switched(code) * ones for code in codes])]
    fit.g_out, fit.g_out_unit = least_squares(columns, np.concatenate([value.real for value in own]), lower=(0, 0))
    fit.c_out, fit.c_out_unit = least_squares(columns, np.concatenate([value.imag / omega for value in own]), lower=(0, 0))

    # Transconductor and node A's capacitance from the whole stage: node A alone leaves the
    # transconductor a few dB low, because the units' conductance takes up part of its current
    # there. The voltages at A and S and the output current at every code, from the measured gate
    # and output voltages, are fitted in a few Gauss-Newton steps.
    step = 1e-15
    for _ in range(GAUSS_NEWTON_STEPS):
        columns, target = [[], [], []], []
        for code in codes:
            v = nodes[code]
            here = stage_response(fit, units, code, lm, cw_a, cw_s, omega, v["g"], v["o"])
            moved = [stage_response(fit, units, code, lm, cw_a, cw_s, omega, v["g"], v["o"], gm=fit.gm + delta)
                     for delta in (1e-3, 1e-3j)]
            fit.ca += step
            moved.append(stage_response(fit, units, code, lm, cw_a, cw_s, omega, v["g"], v["o"]))
            fit.ca -= step
            for index, key in enumerate(("a", "s", "i")):
                for column, response in zip(columns, moved):
                    column.append(NODE_WEIGHT[key] * (response[index] - here[index]) / v[key])
                target.append(NODE_WEIGHT[key] * (v[key] - here[index]) / v[key])
        # Relative to the measured values, the real part of an error is its gain and the imaginary
        # part its phase, which is weighted up to the model rows' own balance.
        columns = [weighted(np.concatenate(column)) for column in columns]
        target = weighted(np.concatenate(target))
        gm_re, gm_im, ca = least_squares(columns, target, lower=(None, None, -fit.ca / step))
        fit.gm += 1e-3 * complex(gm_re, gm_im)
        fit.ca += step * ca
    residual = target - sum(value * column for value, column in zip((gm_re, gm_im, ca), columns))
    return float(np.sum(np.abs(residual) ** 2))


def stage_response(fit, units, code, lm, cw_a, cw_s, omega, gate, output, gm=None):
    """Voltages at A and S and the current into the core's output, for given gate and output voltages."""
    gm = fit.gm if gm is None else gm
    gc, gd, gon = fit.conductances(units, code)
    on = units.switched(code)
    end = lm * COIL_END_F_PER_H
    lm_y = coil_admittance(omega, lm)
    node_a = gc + gd + lm_y + 1j * omega * (fit.ca + fit.cgd + end + cw_a)
    node_s = gon + lm_y + 1j * omega * (fit.cs0 + on * fit.cs_unit + end + cw_s)
    drive_a = fit.rho * gc * output - at_centre(omega, gm) * gate + 1j * omega * fit.cgd * gate
    drive_s = fit.rho * gon * output
    determinant = node_a * node_s - lm_y * lm_y
    a = (drive_a * node_s + lm_y * drive_s) / determinant
    s = (node_a * drive_s + lm_y * drive_a) / determinant
    own = fit.g_out + on * fit.g_out_unit + 1j * omega * (fit.c_out + on * fit.c_out_unit)
    current = own * output - at_centre(omega, fit.eta_cascode) * gc * a - at_centre(omega, fit.eta_switch) * gon * s
    return a, s, current


def _output_shares(frequency, nodes, codes, units, fit, fixed):
    """Per frequency: each path's share of its current at the output, and the core's own output
    admittance at each code (rows: codes), with the shares in fixed held at their values."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    free = [name for name in ("cascode", "switch") if name not in fixed]
    shares = {name: [] for name in free}
    own = np.empty((len(codes), len(frequency)), dtype=complex)
    for k in range(len(frequency)):
        rows, currents = [], []
        for index, code in enumerate(codes):
            v = nodes[code]
            cascode, _, switched = fit.conductances(units, code)
            for run in ("", "_output"):
                drive = {"cascode": -cascode * v["a" + run][k], "switch": -switched * v["s" + run][k]}
                row = [0j] * len(codes)
                row[index] = v["o" + run][k]
                rows.append(row + [drive[name] for name in free])
                known = sum(at_centre(omega[k], fixed[name]) * drive[name] for name in fixed)
                currents.append(v["i" + run][k] - known)
        solution, *_ = np.linalg.lstsq(np.array(rows, dtype=complex), np.array(currents, dtype=complex), rcond=None)
        own[:, k] = solution[:len(codes)]
        for name, value in zip(free, solution[len(codes):]):
            shares[name].append(value)
    return shares, list(own)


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
    switch = gon + 1j * omega * (fit.cs0 + units.switched(code) * fit.cs_unit + end + cw_s)
    node_a = gc + gd + 1j * omega * (fit.cgd + fit.ca + end + cw_a) + lm_y * switch / (lm_y + switch)
    gain = -(at_centre(omega, fit.gm) - 1j * omega * fit.cgd) / node_a
    return fit.gg + 1j * omega * fit.cg + 1j * omega * fit.cgd * (1 - gain)


def gate_branch(fit, units, code, lm, cw_a, cw_s, omega):
    """The coupling capacitor in series with the stage's gate node at one code."""
    coupling = 1j * omega * fit.cc
    gate = input_admittance(fit, units, code, lm, cw_a, cw_s, omega)
    return coupling * gate / (coupling + gate)
