#!/usr/bin/env python3

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from batch import simulate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
from common import Table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.44e9
NODES = ["lna_out", "v1_in", "v1_out", "v2_in", "v2_out"]  # interstage nodes of the top level
STAGES = {"xvga1": "v1_in", "xvga2": "v2_in"}  # VGA instance and the net on its input
CODES = [0, 31]
# pin, VGA instance and number of switch units on it
PINS = [("g0", "xvga1", 1), ("g1", "xvga1", 2), ("g2", "xvga2", 4), ("g3", "xvga2", 8), ("g4", "xvga2", 16)]
UNIT = "msky130_fd_pr__nfet_01v8_lvt"


def probed_top(text):
    """The top level with a 0 V probe in series with each VGA's input, so its input current can be read."""
    for instance, net in STAGES.items():
        pattern = rf"(?m)^({instance}\s+){net}\b"
        if len(re.findall(pattern, text)) != 1:
            raise SystemExit(f"design: {instance} with its input on {net} is not in the top level exactly once")
        text = re.sub(pattern, rf"\g<1>{net}_gate", text)
        text = text.replace(".ends aquastep", f"Vprobe_{instance} {net} {net}_gate 0\n.ends aquastep")
    return text


def deck(header):
    lines = [
        "* Aquastep design run: interstage voltages and VGA input capacitance",
        f".include {header}",
        ".include cells.spice",
        ".include aquastep_probed.spice",
        "xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep",
        "Vsup vsup 0 {vdd}",
        f".include {ROOT}/benches/package.inc",
        f".include {ROOT}/benches/pins.inc",
        *[f"Vb{bit} b{bit} 0 0" for bit in range(5)],
        "Vsrc src 0 dc 0 ac 1",
        "Rsrc src rfin 50",
        "Rload rfout 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    vectors = " ".join([f"v(xdut.{node})" for node in NODES] + ["v(rfout)"]
                       + [f"i(v.xdut.vprobe_{instance})" for instance in STAGES])
    for code in CODES:
        lines += [f"alter vb{bit} dc = {code >> bit & 1}" for bit in range(5)]
        lines += ["op", f"wrdata dc_{code}.dat v(xdut.a1) v(xdut.a2) v(xdut.lna_out) v(xdut.v1_out) v(xdut.v2_out)"]
        # pin RC: both resistor sections, the MIM and the gate capacitance of one unit
        for pin, instance, _ in PINS:
            lines += [f"let {pin}_r = @r.xdut.{instance}.xr{pin}.rhead[resistance] + @r.xdut.{instance}.xr{pin}.rbody[resistance]",
                      f"let {pin}_c = @c.xdut.{instance}.xc{pin}.c1[capacitance]",
                      f"let {pin}_cgg = @m.xdut.{instance}.xm{pin}_0.{UNIT}[cgg]"]
        lines += [f"wrdata pins_{code}.dat " + " ".join(f"{pin}_r {pin}_c {pin}_cgg" for pin, _, _ in PINS),
                  f"ac lin 1 {FREQUENCY} {FREQUENCY}", f"wrdata ac_{code}.dat {vectors}"]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "cells.spice").write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (folder / "aquastep_probed.spice").write_text(probed_top((ROOT / "spice" / "aquastep.spice").read_text()))
    (folder / "design.sp").write_text(deck(os.environ["SIGNOFF_HEADER"]))
    simulate(folder, "design.sp", [f"{kind}_{code}.dat" for kind in ("ac", "dc", "pins") for code in CODES])

    # INTERSTAGE GAINS
    # The source's 1 V open-circuit AC drive makes an incident wave of 0.5 V at RFIN.
    omega = 2 * math.pi * FREQUENCY
    for code in CODES:
        ac, dc = Table(folder / f"ac_{code}.dat"), Table(folder / f"dc_{code}.dat")
        for node in NODES + ["rfout"]:
            gain = ac.complex(f"v(xdut.{node})" if node != "rfout" else "v(rfout)")[0] / 0.5
            print(f"{node}_db_code{code} = {20 * math.log10(abs(gain)):.3f}")
            print(f"{node}_deg_code{code} = {math.degrees(np.angle(gain)):.3f}")
        for node in ["a1", "a2", "lna_out", "v1_out", "v2_out"]:
            print(f"{node}_dc_code{code} = {dc.scalar(f'v(xdut.{node})'):.4f}")

        # PIN RC
        # The gate must stay an RF ground: the MIM at least 20 times the units' gate capacitance.
        pins = Table(folder / f"pins_{code}.dat")
        for pin, _, units in PINS:
            resistance, capacitance = pins.scalar(f"{pin}_r"), pins.scalar(f"{pin}_c")
            gate = units * pins.scalar(f"{pin}_cgg")
            print(f"{pin}_gate_ff_code{code} = {gate * 1e15:.3f}")
            print(f"{pin}_mim_ratio_code{code} = {capacitance / gate:.2f}")
            print(f"{pin}_tau_ns_code{code} = {resistance * capacitance * 1e9:.3f}")

        # INPUT CAPACITANCE
        for instance, net in STAGES.items():
            admittance = ac.complex(f"i(v.xdut.vprobe_{instance})")[0] / ac.complex(f"v(xdut.{net})")[0]
            print(f"cin_{instance[1:]}_ff_code{code} = {admittance.imag / omega * 1e15:.3f}")
            print(f"gin_{instance[1:]}_us_code{code} = {admittance.real * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
