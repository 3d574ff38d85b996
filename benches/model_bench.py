#!/usr/bin/env python3

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "meas"), str(ROOT / "model")]

from batch import IP_AT_CODE31, OPERATING_POINT, simulate  # noqa: E402
from common import Table, print_figures, read_supply, read_two_ports, spice_number, supply_problem  # noqa: E402
from fit import (BRANCHES, COIL_END_F_PER_H, COIL_Q, F0_HZ, VGA1_UNITS, VGA2_UNITS,  # noqa: E402
                 branch_fit, coil_admittance, fit_stage, input_admittance, leg_fit, quadrature_fit, shunt_fit)
from sp import figures  # noqa: E402

OSDI = ROOT / "build" / "model" / "aquastep.osdi"
CODES = range(32)
REFERENCE = 31
BAND = "lin 9 2.40e9 2.48e9"

# Each stage deck is run with ammeters at the core's input and output and at every pin of the supply
# branches. VGA1's also has one at the LNA copy's cascode drain, which drives the first tank.
SUPPLY = {"vdd": "vdd_ip", **{branch: f"vdd_{branch}" for branch in BRANCHES}}
BRANCH_PROBES = [("xbranches", 1, "branch_vdd")] + [("xbranches", 3 + n, "branch_" + branch) for n, branch in enumerate(BRANCHES)]
STAGES = {
    "vga1": dict(include="stage_vga1.inc", units=VGA1_UNITS, codes=(0, 3), lm="lm1", idd_ma=9.8,
                 nodes=dict(t="lna_out", g="v1_in", a="a1", s="s1", o="v1_out", next="v2_in", **SUPPLY),
                 probes=[("xvga1", 1, "gate"), ("xvga1", 5, "i"), ("xm2", 1, "drive"), *BRANCH_PROBES]),
    "vga2": dict(include="stage_vga2.inc", units=VGA2_UNITS, codes=(0, 7), lm="lm2", idd_ma=9.3,
                 nodes=dict(t="v1_out", g="v2_in", a="a2", s="s2", o="v2_out", port="p2", **SUPPLY),
                 probes=[("xvga2", 1, "gate"), ("xvga2", 5, "i"), *BRANCH_PROBES]),
}
END_NODES = dict(rfin="rfin", t1="xdut.lna_out", g1="xdut.v1_in", lna="xdut.vdd_lna", t3="xdut.v2_out", rfout="rfout")


# SPICE SOURCES OF THE PROJECT

def read_params(path, names):
    """Values of .param names in one of the project's SPICE files."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise SystemExit(f"model: {path} sets {name} {len(found)} times, expected once")
        values[name] = spice_number(found[0])
    return values


def instance_value(path, instance, key):
    """KEY=value on the line of one instance in one of the project's SPICE files."""
    found = [line for line in Path(path).read_text().splitlines() if line.split() and line.split()[0].lower() == instance]
    values = [word.split("=", 1)[1] for line in found for word in line.split() if word.lower().startswith(key + "=")]
    if len(found) != 1 or len(values) != 1:
        raise SystemExit(f"model: {path} gives {instance} {len(values)} values of {key}, expected one")
    return spice_number(values[0])


def check_coil_model(path):
    """The fit's coil is the project's: the same Q at the same frequency and the same end capacitance."""
    text = Path(path).read_text()
    loss = re.search(r"(?m)^R1 mid b \{2\*3\.141592653589793\*(\S+?)\*l/(\S+?)\}$", text)
    end = re.search(r"(?m)^Ca a vss \{l\*(\S+?)\}$", text)
    found = (spice_number(loss[1]), spice_number(loss[2]), spice_number(end[1])) if loss and end else None
    if found != (F0_HZ, COIL_Q, COIL_END_F_PER_H):
        raise SystemExit(f"model: {path} no longer matches the fit's coil (Q {COIL_Q:g} at {F0_HZ:g} Hz, "
                         f"{COIL_END_F_PER_H:g} F/H at each end): read {found}")


def inlined(path):
    """A project SPICE file with its own includes written out in place."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.extend(inlined((path.parent / words[1]).resolve()))
        else:
            lines.append(line)
    return lines


def probed_stage(include, probes):
    """The stage deck's circuit with a 0 V ammeter at one pin of each named instance."""
    lines = inlined(ROOT / "benches" / include)
    for instance, pin, name in probes:
        ammeter = "vm_" + name
        found = [n for n, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance]
        if len(found) != 1:
            raise SystemExit(f"model: {include} has {len(found)} instances {instance}, expected one")
        first = found[0]
        words = lines[first].split()
        net = words[pin]
        words[pin] = f"{net}_{ammeter}"
        lines[first] = " ".join(words)
        last = first
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        lines.insert(last + 1, f"{ammeter} {net} {net}_{ammeter} 0")
    return "\n".join(lines)


# DECKS

PORTS = """Vsrc1 src1 0 dc 0 ac 1
Rsrc1 src1 {one} 50
Vsrc2 src2 0 dc 0 ac 0
Rsrc2 src2 {two} 50
"""

STAGE_DECK = """* {name} fit: its stage deck with ammeters, at codes {codes}
.include {header}
.include {netlist}
{circuit}
{ports}
.control
{operating_point}
{runs}
.endc
.param vdd={vdd}
.end
"""

# Each code is run from port 1, then from a current into the core's output net alone, which
# separates the core's own output admittance from its output current.
CODE_RUN = """{alters}
alter @vsrc1[acmag] = 1
alter @iout[acmag] = 0
ac {band}
wrdata {name}_{code}.dat {vectors}
alter @vsrc1[acmag] = 0
alter @iout[acmag] = 1
ac {band}
wrdata {name}_{code}_output.dat {vectors}
"""

ENDS_DECK = """* Whole IP at code 31, probed at the first tank and at VGA2's output, then driven from RFOUT
.include {header}
.include {netlist}
{ip}
{ports}
.control
{operating_point}
ac {band}
wrdata ends_forward.dat {vectors}
alter @vsrc1[acmag] = 0
alter @vsrc2[acmag] = 1
ac {band}
wrdata ends_reverse.dat v(rfout)
.endc
.param vdd={vdd}
.end
"""

TRANSISTOR_DECK = """* Aquastep S-parameters at all 32 codes on transistors, the sp bench's own deck written out
.include {header}
.include {netlist}
{deck}
.param vdd={vdd}
.end
"""


def transistor_deck(header, netlist, vdd):
    lines = [line for line in inlined(ROOT / "benches" / "sp.sp") if line.strip().lower() != ".end"]
    return TRANSISTOR_DECK.format(header=header, netlist=netlist, deck="\n".join(lines), vdd=vdd)


MODEL_DECK = """* Aquastep S-parameters over 2.40 to 2.48 GHz at all 32 codes, on the Verilog-A model
.csparam log_sweep=0 points=9 fstart=2.40e9 fstop=2.48e9
.model fitted aquastep_model
+ {card}
Nmodel rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 fitted
.include {root}/benches/sp_codes.inc
.param vdd={vdd}
.control
pre_osdi {osdi}
.endc
.end
"""


def bit_alters(codes_bits, code):
    return "\n".join(f"alter vcode{bit} dc = {code >> bit & 1}" for bit in range(codes_bits))


def stage_deck(name, stage, header, netlist, vdd):
    circuit = probed_stage(stage["include"], stage["probes"])
    vectors = " ".join(f"v({node})" for node in stage["nodes"].values())
    vectors += "".join(f" i(vm_{probe})" for _, _, probe in stage["probes"])
    bits = len(stage["units"].weights)
    runs = "".join(CODE_RUN.format(alters=bit_alters(bits, code), band=BAND, name=name, code=code, vectors=vectors)
                   for code in stage["codes"])
    return STAGE_DECK.format(name=name.upper(), codes=" and ".join(map(str, stage["codes"])), header=header,
                             netlist=netlist, circuit=circuit, runs=runs, operating_point=OPERATING_POINT,
                             ports=PORTS.format(one="p1", two="p2") + f"Iout 0 {stage['nodes']['o']} dc 0 ac 0\n",
                             vdd=vdd)


# FIT

def stage_nodes(folder, name, stage):
    """Values at each fitted code, keyed as in STAGES, then again for the run from the output net."""
    if set(stage["nodes"]) & {probe for _, _, probe in stage["probes"]}:
        raise SystemExit(f"model: {name} names a voltage and a current alike")
    nodes = {}
    for code in stage["codes"]:
        nodes[code] = {}
        for run in ("", "_output"):
            table = Table(folder / f"{name}_{code}{run}.dat")
            frequency = table.real("frequency")
            for key, net in stage["nodes"].items():
                nodes[code][key + run] = table.complex(f"v({net})")
            for _, _, probe in stage["probes"]:
                nodes[code][probe + run] = table.complex(f"i(vm_{probe})")
    return frequency, nodes


def reflection(voltage):
    """S11 or S22 of a port driven by 1 V through 50 ohm."""
    return 2 * voltage - 1


def port_admittance(s):
    return (1 - s) / (1 + s) / 50.0


def fit_model(folder, lm, wires, coils):
    """The model card's values, and each stage's input capacitance at the IP's codes 0 and 31."""
    tank_l, feed_l = coils["tank_l"], coils["feed_l"]
    data, fits = {}, {}
    for name, stage in STAGES.items():
        frequency, data[name] = stage_nodes(folder / name, name, stage)
        fits[name] = fit_stage(frequency, data[name], stage["codes"], stage["units"], lm[stage["lm"]],
                               wires["cw_a" + name[-1]], wires["cw_s" + name[-1]])
    omega = 2 * math.pi * frequency
    both = {name: [data[name][code] for code in STAGES[name]["codes"]] for name in STAGES}
    values = {"lm1": lm["lm1"], "lm2": lm["lm2"], **wires, **coils}

    # First tank: the LNA copy's drive less the coupling capacitor's current
    currents = [-v["drive"] - 1j * omega * fits["vga1"].cc * (v["t"] - v["g"]) for v in both["vga1"]]
    values["gt1"], values["ct1"] = shunt_fit(frequency, currents, [v["t"] for v in both["vga1"]],
                                             [v["lna"] for v in both["vga1"]], tank_l)

    # Second tank: VGA1's output current less VGA2's coupling capacitor, whose far end is measured too
    currents = [-v["i"] - 1j * omega * fits["vga2"].cc * (v["o"] - v["next"]) for v in both["vga1"]]
    values["gt2"], values["ct2"] = shunt_fit(frequency, currents, [v["o"] for v in both["vga1"]],
                                             [v["v1"] for v in both["vga1"]], tank_l)

    # VGA2's output node: the feed coil to its branch, the buffer's input to VSS
    values["gload"], values["cload"] = shunt_fit(frequency, [-v["i"] for v in both["vga2"]], [v["o"] for v in both["vga2"]],
                                                 [v["v2"] for v in both["vga2"]], feed_l, conductance_returns=False)

    # The buffer draws its signal current from its own branch, which nothing else loads
    kbuf = quadrature_fit(frequency, np.mean([-v["branch_buf"] / v["o"] for v in both["vga2"]], axis=0))
    values["kbuf_re"], values["kbuf_im"] = kbuf.real, kbuf.imag

    # Supply branches and the damping leg, from the ammeters at the branches' pins in both decks. A
    # branch that no block of a deck loads carries no current there, which still fixes its time constant.
    runs = both["vga1"] + both["vga2"]
    for branch in BRANCHES:
        values["gbr_" + branch], values["cbr_" + branch] = branch_fit(
            frequency, [v["branch_" + branch] for v in runs], [v[branch] for v in runs], [v["vdd"] for v in runs])
    leg = [v["branch_vdd"] - sum(values["gbr_" + branch] * (v["vdd"] - v[branch]) for branch in BRANCHES) for v in runs]
    values["rdamp"], values["cdamp"] = leg_fit(frequency, np.mean([current / v["vdd"] for current, v in zip(leg, runs)], axis=0))

    # Ports and the LNA's and buffer's transfers, from the whole IP at code 31
    forward = Table(folder / "ends" / "ends_forward.dat")
    reverse = Table(folder / "ends" / "ends_reverse.dat")
    frequency = forward.real("frequency")
    omega = 2 * math.pi * frequency
    v = {key: forward.complex(f"v({node})") for key, node in END_NODES.items()}
    y_in = port_admittance(reflection(v["rfin"]))
    y_out = port_admittance(reflection(reverse.complex("v(rfout)")))
    tank = (values["gt1"] + coil_admittance(omega, tank_l)) * (v["t1"] - v["lna"])
    tank += 1j * omega * (values["ct1"] + tank_l * COIL_END_F_PER_H) * v["t1"]
    lna = (tank + 1j * omega * fits["vga1"].cc * (v["t1"] - v["g1"])) / v["rfin"]
    # The buffer's output follows VGA2's output and its own supply branch, whose ripple its load
    # resistor passes on; the two codes of VGA2's deck separate the two.
    port = np.empty((2, len(frequency)), dtype=complex)
    for k in range(len(frequency)):
        rows = [[v["o"][k], v["buf"][k]] for v in both["vga2"]]
        port[:, k] = np.linalg.solve(np.array(rows), [v["port"][k] for v in both["vga2"]])
    buffer, supply = (-transfer * (y_out + 1 / 50.0) for transfer in port)
    for key, value in (("yin", y_in), ("lna", lna), ("yout", y_out), ("buf", buffer), ("bufsup", supply)):
        value = quadrature_fit(frequency, value)
        values[key + "_re"], values[key + "_im"] = value.real, value.imag

    # Stages
    capacitance = {}
    for index, name in (("1", "vga1"), ("2", "vga2")):
        fit, units = fits[name], STAGES[name]["units"]
        for key in ("cgd", "ca", "beta", "cc", "cg", "gg", "g_out", "c_out", "g_out_unit", "c_out_unit"):
            values[key + index] = getattr(fit, key)
        values["gtop" + index] = fit.g_top
        values["ntop" + index] = fit.n_top
        values["cs0_" + index] = fit.cs0
        values["csunit" + index] = fit.cs_unit
        for key, value in (("gm", fit.gm), ("etac", fit.eta_cascode), ("etas", fit.eta_switch)):
            values[f"{key}{index}_re"], values[f"{key}{index}_im"] = value.real, value.imag
        for label, code in (("code0", 0), ("code31", 2 ** len(units.weights) - 1)):
            centre = 2 * math.pi * F0_HZ
            admittance = input_admittance(fit, units, code, lm["lm" + index], wires["cw_a" + index], wires["cw_s" + index], centre)
            capacitance[f"{name}_gate_{label}_ff"] = admittance.imag / centre * 1e15

    for key, value in values.items():
        if not math.isfinite(value):
            raise SystemExit(f"model: fitted {key} is {value}")
    return values, capacitance


def model_card(values):
    return "\n+ ".join(f"{key}={value:.9g}" for key, value in values.items())


# AGREEMENT

def agreement(model, transistors, codes=CODES, reference=REFERENCE):
    """Model against transistors: both spreads, and the worst phase difference of any code, against the reference code."""
    codes = list(codes)
    if len(model) != len(transistors) or len(model) != len(codes):
        raise ValueError(f"{len(model)} model and {len(transistors)} transistor two-ports for {len(codes)} codes")
    if any(not np.allclose(m.f, t.f) for m, t in zip(model, transistors)):
        raise ValueError("model and transistors were not run at the same frequencies")
    top = codes.index(reference)
    s21_model = np.array([network.s[:, 1, 0] for network in model])
    s21_transistors = np.array([network.s[:, 1, 0] for network in transistors])
    phase_model = s21_model / s21_model[top]
    phase_transistors = s21_transistors / s21_transistors[top]
    error = np.abs(np.angle(phase_model / phase_transistors, deg=True))

    spread_model = figures(model, codes, reference)["phase_spread_deg"]
    spread_transistors = figures(transistors, codes, reference)["phase_spread_deg"]
    gain_error = 20 * np.log10(np.abs(s21_model / s21_transistors))
    return {
        "spread_error_deg": abs(spread_model - spread_transistors),
        "phase_spread_deg": spread_model,
        "phase_error_deg": error.max(),
        "transistor_spread_deg": spread_transistors,
        "gain_error_db": np.abs(gain_error).max(),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # The stage and code decks set vdd to 1.8 V for themselves, so the corner's value is set again after them.
    vdd = spice_number(os.environ["SIGNOFF_VDD"])
    if not OSDI.exists():
        raise SystemExit(f"model: {OSDI} is missing (make model)")
    lm = read_params(ROOT / "spice" / "lm.spice", ("lm1", "lm2"))
    wires = read_params(ROOT / "spice" / "wires.spice", ("cw_a1", "cw_s1", "cw_a2", "cw_s2"))
    check_coil_model(ROOT / "spice" / "coil.spice")
    coils = {"tank_l": instance_value(ROOT / "spice" / "chain.spice", "xld", "l"),
             "feed_l": instance_value(ROOT / "spice" / "aquastep.spice", "xld2", "l")}

    # Stages alone on transistors, each with its own supply window
    for name, stage in STAGES.items():
        stage_folder = folder / name
        stage_folder.mkdir(exist_ok=True)
        (stage_folder / "fit.sp").write_text(stage_deck(name, stage, header, netlist, vdd))
        outputs = [f"{name}_{code}{run}.dat" for code in stage["codes"] for run in ("", "_output")]
        simulate(stage_folder, "fit.sp", ["supply.dat"] + outputs)
        problem = supply_problem(read_supply(stage_folder), stage["idd_ma"] * 1e-3)
        if problem:
            print(f"{name}: {problem}")
            return 0

    ends = folder / "ends"
    ends.mkdir(exist_ok=True)
    vectors = " ".join(f"v({node})" for node in END_NODES.values())
    (ends / "ends.sp").write_text(ENDS_DECK.format(header=header, netlist=netlist, band=BAND, vectors=vectors,
                                                   ip=IP_AT_CODE31.format(root=ROOT), operating_point=OPERATING_POINT,
                                                   ports=PORTS.format(one="rfin", two="rfout"), vdd=vdd))
    simulate(ends, "ends.sp", ["supply.dat", "ends_forward.dat", "ends_reverse.dat"])

    # Transistors at all 32 codes
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    (transistors / "sp.sp").write_text(transistor_deck(header, netlist, vdd))
    simulate(transistors, "sp.sp", ["supply.dat"] + [f"sp_{code}.dat" for code in CODES])
    for run in (ends, transistors):
        problem = supply_problem(read_supply(run))
        if problem:
            print(f"{run.name}: {problem}")
            return 0

    # Fit, then the model at all 32 codes through the same deck
    values, capacitance = fit_model(folder, lm, wires, coils)
    model = folder / "model"
    model.mkdir(exist_ok=True)
    (model / "sp.sp").write_text(MODEL_DECK.format(root=ROOT, card=model_card(values), osdi=OSDI, vdd=vdd))
    simulate(model, "sp.sp", [f"sp_{code}.dat" for code in CODES])

    found = agreement(read_two_ports(model, "sp"), read_two_ports(transistors, "sp"))
    print_figures(**found, **capacitance)
    return 0


if __name__ == "__main__":
    sys.exit(main())
