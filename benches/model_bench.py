#!/usr/bin/env python3

import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "meas"), str(ROOT / "model")]

from batch import IP_AT_CODE31, OPERATING_POINT, simulate  # noqa: E402
from common import Table, covers, print_figures, read_supply, read_two_ports, spice_number, supply_problem  # noqa: E402
from fit import (BRANCHES, COIL_END_F_PER_H, COIL_Q, F0_HZ, RUNS, VGA1_UNITS, VGA2_UNITS,  # noqa: E402
                 least_squares, branch_fit, coil_admittance, fit_buffer, fit_input, fit_stage, input_admittance,
                 leg_fit, shunt_fit, stage_response)
from sp import figures  # noqa: E402

OSDI = ROOT / "build" / "model" / "aquastep.osdi"
CODES = range(32)
REFERENCE = 31
WIDE_CODES = (0, 15, 31)
FIT_BAND = "lin 37 2.0e9 2.9e9"
CARD = "model_card.spice"

# Each stage deck is run at every code of its stage, with ammeters at the core's input and output
# and at every pin of the supply branches. VGA1's also has one at the LNA copy's cascode drain,
# which drives the first tank.
SUPPLY = {"vdd": "vdd_ip", **{branch: f"vdd_{branch}" for branch in BRANCHES}}
BRANCH_PROBES = [("xbranches", 1, "branch_vdd")] + [("xbranches", 3 + n, "branch_" + branch) for n, branch in enumerate(BRANCHES)]
NFET = "msky130_fd_pr__nfet_01v8"
LVT = "msky130_fd_pr__nfet_01v8_lvt"
STAGES = {
    "vga1": dict(include="stage_vga1.inc", units=VGA1_UNITS, codes=range(4), lm="lm1", idd_ma=9.8, dump="d1",
                 nodes=dict(t="lna_out", g="v1_in", a="a1", s="s1", o="v1_out", next="v2_in", **SUPPLY),
                 probes=[("xvga1", 1, "gate"), ("xvga1", 5, "i"), ("xm2", 1, "drive"), *BRANCH_PROBES],
                 # operating point of the other stage's copy, which is biased as in the chain
                 copy=dict(stage="vga2", transconductor=f"xmt_v2.{NFET}", cascode=f"xmc_v2.{LVT}", units=2)),
    "vga2": dict(include="stage_vga2.inc", units=VGA2_UNITS, codes=range(8), lm="lm2", idd_ma=9.3, dump="d2",
                 nodes=dict(t="v1_out", g="v2_in", a="a2", s="s2", o="v2_out", source="buf_src", **SUPPLY),
                 probes=[("xvga2", 1, "gate"), ("xvga2", 5, "i"), ("xcin_buf", 1, "buffer_in"), *BRANCH_PROBES],
                 copy=dict(stage="vga1", transconductor=f"xmt_v1.{NFET}", cascode=f"xmc_v1.{LVT}", units=10)),
}
END_NODES = dict(rfin="rfin", lna_in="xdut.lna_in", gate="xdut.xlna.g", source="xdut.lna_src", t1="xdut.lna_out",
                 g1="xdut.v1_in", lna="xdut.vdd_lna", t3="xdut.v2_out", buffer_source="xdut.xbuf.src",
                 drain="xdut.xbuf.d", load="xdut.vdd_buf", rfout="rfout")
END_DEVICES = dict(lna=f"xdut.xlna.xm1.{NFET}", buffer=f"xdut.xbuf.xmcg.{NFET}")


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
{copy}
{runs}
.endc
.param vdd={vdd}
.end
"""

# Operating point of a copied stage: its transconductor, and its cascode Mc for one unit finger. Mc's
# source capacitance is taken without its junction, which an off switch unit has too, so that it
# compares with what an on switch unit adds at S.
COPY_OP = """let gm_transconductor = @m.{transconductor}[gm]
let g_cascode = @m.{cascode}[gm] + @m.{cascode}[gmbs] + @m.{cascode}[gds]
let c_cascode = @m.{cascode}[css]
let gds_cascode = @m.{cascode}[gds]
wrdata copy.dat gm_transconductor g_cascode c_cascode gds_cascode"""

# Each code is run from port 1, then from a current into the core's output net, node A and node S
# alone, one at a time. The four runs give each node's current on every node voltage apart, which
# separates the transconductor from node A's own admittance and the output's pull on A and S.
CODE_RUN = """{alters}
alter @vsrc1[acmag] = 1
ac {band}
wrdata {name}_{code}.dat {vectors}
alter @vsrc1[acmag] = 0
alter @iout[acmag] = 1
ac {band}
wrdata {name}_{code}_output.dat {vectors}
alter @iout[acmag] = 0
alter @ia[acmag] = 1
ac {band}
wrdata {name}_{code}_at_a.dat {vectors}
alter @ia[acmag] = 0
alter @is[acmag] = 1
ac {band}
wrdata {name}_{code}_at_s.dat {vectors}
alter @is[acmag] = 0
"""
INJECTIONS = (("Iout", "o"), ("Ia", "a"), ("Is", "s"))

ENDS_DECK = """* Whole IP at code 31, probed through the LNA and the buffer, then driven from RFOUT
.include {header}
.include {netlist}
{ip}
{ports}
.control
{operating_point}
let gm_lna = @m.{lna}[gm]
let gm_buffer = @m.{buffer}[gm] + @m.{buffer}[gmbs]
wrdata devices.dat gm_lna gm_buffer
ac {band}
wrdata ends_forward.dat {vectors}
alter @vsrc1[acmag] = 0
alter @vsrc2[acmag] = 1
ac {band}
wrdata ends_reverse.dat {vectors}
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


MODEL_DECK = """* Aquastep S-parameters over {span} at all 32 codes, on the Verilog-A model
.csparam log_sweep={log_sweep} points={points} fstart={start} fstop={stop}
.include {card}
Nmodel rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 {name}
.include {root}/benches/sp_codes.inc
.param vdd={vdd}
.control
pre_osdi {osdi}
.endc
.end
"""

BAND = dict(span="2.40 to 2.48 GHz", log_sweep=0, points=9, start="2.40e9", stop="2.48e9")
# Written as stab_<code>.dat, 50 points a decade
REFLECTION = dict(span="0.1 to 10 GHz", log_sweep=1, points=50, start="0.1e9", stop="10e9")

# Codes 0, 15 and 31 over the fit's whole span, for the IP or the model
WIDE_DECK = """* Aquastep S-parameters over 2.0 to 2.9 GHz at codes {codes}, {what}
{preamble}
Vsup vsup 0 {{vdd}}
.include {root}/benches/package.inc
.include {root}/benches/pins.inc
Vcode0 b0 0 0
Vcode1 b1 0 0
Vcode2 b2 0 0
Vcode3 b3 0 0
Vcode4 b4 0 0
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
{load}
{operating_point}
{runs}
.endc
.param vdd={vdd}
.end
"""

WIDE_RUN = """{alters}
sp {band}
wrdata wide_{code}.dat S_1_1 S_2_1 S_1_2 S_2_2
"""


def bit_alters(bits, code):
    return "\n".join(f"alter vcode{bit} dc = {code >> bit & 1}" for bit in range(bits))


def stage_deck(name, stage, header, netlist, vdd):
    circuit = probed_stage(stage["include"], stage["probes"])
    vectors = " ".join(f"v({node})" for node in stage["nodes"].values())
    vectors += "".join(f" i(vm_{probe})" for _, _, probe in stage["probes"])
    bits = len(stage["units"].weights)
    runs = "".join(CODE_RUN.format(alters=bit_alters(bits, code), band=FIT_BAND, name=name, code=code, vectors=vectors)
                   for code in stage["codes"])
    return STAGE_DECK.format(name=name.upper(), codes=", ".join(map(str, stage["codes"])), header=header,
                             netlist=netlist, circuit=circuit, runs=runs, operating_point=OPERATING_POINT,
                             copy=COPY_OP.format(**stage["copy"]),
                             ports=PORTS.format(one="p1", two="p2") + "".join(
                                 f"{source} 0 {stage['nodes'][node]} dc 0 ac 0\n" for source, node in INJECTIONS),
                             vdd=vdd)


def wide_deck(what, preamble, load, vdd):
    runs = "".join(WIDE_RUN.format(alters=bit_alters(5, code), band=FIT_BAND, code=code) for code in WIDE_CODES)
    return WIDE_DECK.format(codes=", ".join(map(str, WIDE_CODES)), what=what, preamble=preamble, root=ROOT,
                            load=load, operating_point=OPERATING_POINT, runs=runs, vdd=vdd)


# FIT

def stage_nodes(folder, name, stage):
    """Values at each fitted code, keyed as in STAGES, then again for the run from the output net."""
    if set(stage["nodes"]) & {probe for _, _, probe in stage["probes"]}:
        raise SystemExit(f"model: {name} names a voltage and a current alike")
    nodes = {}
    for code in stage["codes"]:
        nodes[code] = {}
        for run in RUNS:
            table = Table(folder / f"{name}_{code}{run}.dat")
            frequency = table.real("frequency")
            for key, net in stage["nodes"].items():
                nodes[code][key + run] = table.complex(f"v({net})")
            for _, _, probe in stage["probes"]:
                nodes[code][probe + run] = table.complex(f"i(vm_{probe})")
            nodes[code]["i_dump" + run] = nodes[code]["branch_" + stage["dump"] + run]
    return frequency, nodes


def fit_model(folder, lm, wires, coils):
    """The model card's values, and the figures that a reader compares with the transistors."""
    tank_l, feed_l = coils["tank_l"], coils["feed_l"]
    data, fits = {}, {}
    for name, stage in STAGES.items():
        frequency, data[name] = stage_nodes(folder / name, name, stage)
        fits[name] = fit_stage(frequency, data[name], stage["codes"], stage["units"], lm[stage["lm"]],
                               wires["cw_a" + name[-1]], wires["cw_s" + name[-1]])
    omega = 2 * math.pi * frequency
    runs = {name: [data[name][code] for code in STAGES[name]["codes"]] for name in STAGES}
    values = {"lm1": lm["lm1"], "lm2": lm["lm2"], **wires, **coils}

    # First tank: the LNA copy's drive less the coupling capacitor's current
    currents = [-v["drive"] - 1j * omega * fits["vga1"].cc * (v["t"] - v["g"]) for v in runs["vga1"]]
    values["gt1"], values["ct1"] = shunt_fit(frequency, currents, [v["t"] for v in runs["vga1"]],
                                             [v["lna"] for v in runs["vga1"]], tank_l)

    # Second tank: VGA1's output current less VGA2's coupling capacitor, whose far end is measured too
    currents = [-v["i"] - 1j * omega * fits["vga2"].cc * (v["o"] - v["next"]) for v in runs["vga1"]]
    values["gt2"], values["ct2"] = shunt_fit(frequency, currents, [v["o"] for v in runs["vga1"]],
                                             [v["v1"] for v in runs["vga1"]], tank_l)

    # Supply branches and the damping leg, from the ammeters at the branches' pins in both decks. A
    # branch that no block of a deck loads carries no current there, which still fixes its time constant.
    both = runs["vga1"] + runs["vga2"]
    for branch in BRANCHES:
        values["gbr_" + branch], values["cbr_" + branch] = branch_fit(
            frequency, [v["branch_" + branch] for v in both], [v[branch] for v in both], [v["vdd"] for v in both])
    leg = [v["branch_vdd"] - sum(values["gbr_" + branch] * (v["vdd"] - v[branch]) for branch in BRANCHES) for v in both]
    values["rdamp"], values["cdamp"] = leg_fit(frequency, np.mean([current / v["vdd"] for current, v in zip(leg, both)], axis=0))

    # The LNA and the buffer as elements, from the whole IP at code 31 driven from either port
    forward = Table(folder / "ends" / "ends_forward.dat")
    reverse = Table(folder / "ends" / "ends_reverse.dat")
    if not np.allclose(forward.real("frequency"), frequency):
        raise SystemExit("model: the IP and the stage decks were run at different frequencies")
    ends = [{key: table.complex(f"v({node})") for key, node in END_NODES.items()} for table in (forward, reverse)]
    v = ends[0]
    tank = (values["gt1"] + coil_admittance(omega, tank_l)) * (v["t1"] - v["lna"])
    tank += 1j * omega * (values["ct1"] + tank_l * COIL_END_F_PER_H) * v["t1"]
    drive = tank + 1j * omega * fits["vga1"].cc * (v["t1"] - v["g1"])
    lna = fit_input(frequency, v, coils["lg"], coils["ls"], drive)
    values.update(c_rfin=lna.c_rfin, cin_lna=lna.cin, gg_lna=lna.gg, cg_lna=lna.cg, cgs_lna=lna.cgs, cs_lna=lna.cs,
                  g_lna_out=lna.g_out, c_lna_out=lna.c_out)

    # The buffer's input MIM from the ammeter at it in VGA2's deck, then its other elements
    cin, = least_squares([np.concatenate([1j * omega * (v["o"] - v["source"]) for v in runs["vga2"]])],
                         np.concatenate([v["buffer_in"] for v in runs["vga2"]]), lower=(0,))
    buffer = fit_buffer(frequency, [dict(t3=run["t3"], source=run["buffer_source"], drain=run["drain"], load=run["load"],
                                         rfout=run["rfout"], port=port) for port, run in enumerate(ends)], cin)
    for key, value in (("gm_lna", lna.gm), ("trans_lna", lna.trans), ("gm_buf", buffer.gm)):
        values[key + "_re"], values[key + "_im"] = value.real, value.imag
    for key in ("cin", "gs", "cs", "gl", "cd", "cout"):
        values[key + "_buf"] = getattr(buffer, key)
    values["c_rfout"] = buffer.c_rfout

    # VGA2's output node: the feed coil to its branch, the rest to VSS, besides the buffer
    currents = [-v["i"] - v["buffer_in"] for v in runs["vga2"]]
    values["gload"], values["cload"] = shunt_fit(frequency, currents, [v["o"] for v in runs["vga2"]],
                                                 [v["v2"] for v in runs["vga2"]], feed_l, conductance_returns=False)

    # Stages
    shown = {}
    centre = 2 * math.pi * F0_HZ
    for index, name in (("1", "vga1"), ("2", "vga2")):
        fit, units = fits[name], STAGES[name]["units"]
        for key in ("gamma", "cgd", "ca", "beta", "rho", "cc", "cg", "gg", "g_out", "c_out", "g_out_unit", "c_out_unit"):
            values[key + index] = getattr(fit, key)
        for key, attribute in (("gctop", "g_cascode"), ("betac", "beta_cascode"), ("gdtop", "g_dump"),
                               ("betad", "beta_dump"), ("rhoc", "rho_cascode"), ("cao", "c_ao"), ("cso", "c_so")):
            values[key + index] = getattr(fit, attribute)
        values["gtop" + index] = fit.g_top
        values["ntop" + index] = fit.n_top
        values["cs0_" + index] = fit.cs0
        values["csunit" + index] = fit.cs_unit
        for key, value in (("gm", fit.gm), ("etac", fit.eta_cascode), ("etas", fit.eta_switch), ("etad", fit.eta_dump)):
            values[f"{key}{index}_re"], values[f"{key}{index}_im"] = value.real, value.imag
        for label, code in (("code0", 0), ("code31", 2 ** len(units.weights) - 1)):
            admittance = input_admittance(fit, units, code, lm["lm" + index], wires["cw_a" + index], wires["cw_s" + index], centre)
            shown[f"{name}_gate_{label}_ff"] = admittance.imag / centre * 1e15
        shown[f"{name}_gm_ms"] = abs(fit.gm) * 1e3
        shown[f"{name}_unit_g_ms"] = fit.g_top / fit.n_top * 1e3
        shown[f"{name}_cascode_g_ms"] = fit.g_cascode / units.cascode * 1e3
        shown[f"{name}_unit_c_ff"] = fit.cs_unit * 1e15
        shown[f"{name}_share_cascode"] = abs(fit.eta_cascode)
        shown[f"{name}_share_switch"] = abs(fit.eta_switch)
        shown[f"{name}_share_dump"] = abs(fit.eta_dump)
        shown[f"{name}_rho"] = fit.rho
        shown[f"{name}_rho_cascode"] = fit.rho_cascode
        shown[f"{name}_stage_gain_error_db"], shown[f"{name}_stage_phase_error_deg"] = stage_agreement(
            frequency, data[name], STAGES[name]["codes"], fit, units, lm["lm" + index], wires["cw_a" + index],
            wires["cw_s" + index])
    shown["lna_gm_ms"] = abs(lna.gm) * 1e3
    shown["lna_share"] = abs(lna.trans / lna.gm)
    shown["buffer_gm_ms"] = abs(buffer.gm) * 1e3

    for key, value in values.items():
        if not math.isfinite(value):
            raise SystemExit(f"model: fitted {key} is {value}")
    return values, shown


def operating_point(folder):
    """The copies' and end devices' own figures from the decks' operating points, beside the fit's."""
    found = {}
    for name, stage in STAGES.items():
        table = Table(folder / name / "copy.dat")
        other, units = stage["copy"]["stage"], stage["copy"]["units"]
        found[f"{other}_gm_op_ms"] = table.scalar("gm_transconductor") * 1e3
        found[f"{other}_unit_g_op_ms"] = table.scalar("g_cascode") / units * 1e3
        found[f"{other}_unit_c_op_ff"] = table.scalar("c_cascode") / units * 1e15
        found[f"{other}_rho_op"] = table.scalar("gds_cascode") / table.scalar("g_cascode")
    table = Table(folder / "ends" / "devices.dat")
    found["lna_gm_op_ms"] = table.scalar("gm_lna") * 1e3
    found["buffer_gm_op_ms"] = table.scalar("gm_buffer") * 1e3
    return found


# CARD

def card_name(corner):
    return "aquastep_" + re.sub(r"\W", "_", corner)


def model_card(values, corner, provenance):
    lines = [f"* Aquastep model card for corner {corner}, fitted by benches/model_bench.py", f"* {provenance}",
             f".model {card_name(corner)} aquastep_model"]
    lines += [f"+ {key}={value:.9g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def provenance(folder):
    """Where and when the fit was made, and on which commit."""
    def git(*args):
        done = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD")
    if commit and git("status", "--porcelain", "--untracked-files=no"):
        commit += " with local changes"
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        where = Path(folder).resolve().relative_to(ROOT)
    except ValueError:
        where = Path(folder).name
    return f"run {where}, {when}, commit {commit or 'unknown (no git checkout)'}"


# AGREEMENT

def agreement(model, transistors, codes=CODES, reference=REFERENCE):
    """Model against transistors: both spreads, the worst phase and gain difference of any code, the
    phase against the reference code, and the worst difference of any step between codes at 2.44 GHz.
    The model's smallest step is over the band, as the transistors' own step row takes it."""
    codes = list(codes)
    if len(model) != len(transistors) or len(model) != len(codes):
        raise ValueError(f"{len(model)} model and {len(transistors)} transistor two-ports for {len(codes)} codes")
    if any(not np.allclose(m.f, t.f) for m, t in zip(model, transistors)):
        raise ValueError("model and transistors were not run at the same frequencies")
    centre = np.flatnonzero(np.isclose(model[0].f, F0_HZ, rtol=1e-9))
    if len(centre) != 1:
        raise ValueError(f"the runs have no point at {F0_HZ:g} Hz")
    top = codes.index(reference)
    s21_model = np.array([network.s[:, 1, 0] for network in model])
    s21_transistors = np.array([network.s[:, 1, 0] for network in transistors])
    phase_model = s21_model / s21_model[top]
    phase_transistors = s21_transistors / s21_transistors[top]
    error = np.abs(np.angle(phase_model / phase_transistors, deg=True))

    own = figures(model, codes, reference)
    spread_model = own["phase_spread_deg"]
    spread_transistors = figures(transistors, codes, reference)["phase_spread_deg"]
    gain_error = np.abs(20 * np.log10(np.abs(s21_model / s21_transistors)))
    steps_model = np.diff(20 * np.log10(np.abs(s21_model[:, centre[0]])))
    steps_transistors = np.diff(20 * np.log10(np.abs(s21_transistors[:, centre[0]])))
    return {
        "spread_error_deg": abs(spread_model - spread_transistors),
        "phase_spread_deg": spread_model,
        "phase_error_deg": error.max(),
        "transistor_spread_deg": spread_transistors,
        "gain_error_db": gain_error[:, centre[0]].max(),
        "gain_error_band_db": gain_error.max(),
        "step_error_db": np.abs(steps_model - steps_transistors).max(),
        "step_min_db": own["step_min_db"],
    }


def stage_agreement(frequency, nodes, codes, fit, units, lm, cw_a, cw_s):
    """Fitted stage against its deck: the largest gain and phase difference of any code's output
    current over the band, each against the highest code, with the deck's gate and output voltages."""
    codes = list(codes)
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    ratio = {}
    for code in codes:
        v = nodes[code]
        if not np.all(np.isfinite(v["i"])) or np.any(v["i"] == 0):
            raise ValueError(f"code {code}: the deck's output current is zero or not finite")
        ratio[code] = stage_response(fit, units, code, lm, cw_a, cw_s, omega, v["g"], v["o"])[2] / v["i"]
    top = max(codes, key=units.switched)
    relative = np.array([ratio[code] / ratio[top] for code in codes])
    return np.abs(20 * np.log10(np.abs(relative))).max(), np.abs(np.angle(relative, deg=True)).max()


def reflection_max_db(networks, low=0.1e9, high=10e9):
    """Largest |S11| or |S22| of any two-port at any frequency, in dB."""
    if not networks:
        raise ValueError("no two-port to read")
    for network in networks:
        covers(network.f, low, high, "reflection run")
    worst = max(np.abs(network.s[:, port, port]).max() for network in networks for port in (0, 1))
    return 20 * np.log10(worst)


def wide_agreement(model, transistors):
    """S21 and S11 of the model against the transistors at a few codes over the fit's span."""
    if len(model) != len(transistors) or any(not np.allclose(m.f, t.f) for m, t in zip(model, transistors)):
        raise ValueError("model and transistors were not run at the same codes and frequencies")
    s21 = np.array([m.s[:, 1, 0] / t.s[:, 1, 0] for m, t in zip(model, transistors)])
    s11 = np.array([m.s[:, 0, 0] - t.s[:, 0, 0] for m, t in zip(model, transistors)])
    return {
        "s21_error_wide_db": np.abs(20 * np.log10(np.abs(s21))).max(),
        "s21_phase_error_wide_deg": np.abs(np.angle(s21, deg=True)).max(),
        "s11_error_wide_db": 20 * np.log10(np.abs(s11).max()),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    # The stage and code decks set vdd to 1.8 V for themselves, so the corner's value is set again after them.
    vdd = spice_number(os.environ["SIGNOFF_VDD"])
    if not OSDI.exists():
        raise SystemExit(f"model: {OSDI} is missing (make model)")
    lm = read_params(ROOT / "spice" / "lm.spice", ("lm1", "lm2"))
    wires = read_params(ROOT / "spice" / "wires.spice", ("cw_a1", "cw_s1", "cw_a2", "cw_s2"))
    check_coil_model(ROOT / "spice" / "coil.spice")
    top = ROOT / "spice" / "aquastep.spice"
    coils = {"tank_l": instance_value(ROOT / "spice" / "chain.spice", "xld", "l"),
             "feed_l": instance_value(top, "xld2", "l"),
             "lg": instance_value(top, "xlg", "l"), "ls": instance_value(top, "xls", "l")}

    # Stages alone on transistors, each with its own supply window
    for name, stage in STAGES.items():
        stage_folder = folder / name
        stage_folder.mkdir(exist_ok=True)
        (stage_folder / "fit.sp").write_text(stage_deck(name, stage, header, netlist, vdd))
        outputs = [f"{name}_{code}{run}.dat" for code in stage["codes"] for run in RUNS]
        simulate(stage_folder, "fit.sp", ["supply.dat", "copy.dat"] + outputs)
        problem = supply_problem(read_supply(stage_folder), stage["idd_ma"] * 1e-3)
        if problem:
            print(f"{name}: {problem}")
            return 0

    ends = folder / "ends"
    ends.mkdir(exist_ok=True)
    vectors = " ".join(f"v({node})" for node in END_NODES.values())
    (ends / "ends.sp").write_text(ENDS_DECK.format(header=header, netlist=netlist, band=FIT_BAND, vectors=vectors,
                                                   ip=IP_AT_CODE31.format(root=ROOT), operating_point=OPERATING_POINT,
                                                   ports=PORTS.format(one="rfin", two="rfout"), vdd=vdd, **END_DEVICES))
    simulate(ends, "ends.sp", ["supply.dat", "devices.dat", "ends_forward.dat", "ends_reverse.dat"])

    # Transistors at all 32 codes in the band, and at a few codes over the fit's span
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    (transistors / "sp.sp").write_text(transistor_deck(header, netlist, vdd))
    simulate(transistors, "sp.sp", ["supply.dat"] + [f"sp_{code}.dat" for code in CODES])
    wide = folder / "wide"
    wide.mkdir(exist_ok=True)
    preamble = f".include {header}\n.include {netlist}\n.include {ROOT}/spice/aquastep.spice\nxdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep"
    (wide / "transistors").mkdir(exist_ok=True)
    (wide / "transistors" / "sp.sp").write_text(wide_deck("on transistors", preamble, "", vdd))
    simulate(wide / "transistors", "sp.sp", ["supply.dat"] + [f"wide_{code}.dat" for code in WIDE_CODES])
    for run in (ends, transistors, wide / "transistors"):
        problem = supply_problem(read_supply(run))
        if problem:
            print(f"{run.relative_to(folder)}: {problem}")
            return 0

    # Fit and write the card, then run the model through the same decks
    values, shown = fit_model(folder, lm, wires, coils)
    values = {"idd": read_supply(ends), **values}
    card = folder / CARD
    card.write_text(model_card(values, corner, provenance(folder)))
    model = folder / "model"
    model.mkdir(exist_ok=True)
    (model / "sp.sp").write_text(MODEL_DECK.format(root=ROOT, card=card, name=card_name(corner), osdi=OSDI, vdd=vdd, **BAND))
    simulate(model, "sp.sp", [f"sp_{code}.dat" for code in CODES])
    reflection = folder / "reflection"
    reflection.mkdir(exist_ok=True)
    (reflection / "sp.sp").write_text(MODEL_DECK.format(root=ROOT, card=card, name=card_name(corner), osdi=OSDI, vdd=vdd,
                                                        **REFLECTION))
    simulate(reflection, "sp.sp", [f"stab_{code}.dat" for code in CODES])
    (wide / "model").mkdir(exist_ok=True)
    instance = f".include {card}\nNmodel rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 {card_name(corner)}"
    (wide / "model" / "sp.sp").write_text(wide_deck("on the Verilog-A model", instance, f"pre_osdi {OSDI}", vdd))
    simulate(wide / "model", "sp.sp", [f"wide_{code}.dat" for code in WIDE_CODES])

    found = agreement(read_two_ports(model, "sp"), read_two_ports(transistors, "sp"))
    found["reflection_max_db"] = reflection_max_db(read_two_ports(reflection, "stab"))
    found.update(wide_agreement(read_two_ports(wide / "model", "wide", WIDE_CODES),
                                read_two_ports(wide / "transistors", "wide", WIDE_CODES)))
    print_figures(**found, idd_ma=values["idd"] * 1e3, **dict(sorted({**shown, **operating_point(folder)}.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
