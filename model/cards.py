#!/usr/bin/env python3

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "meas"), str(ROOT / "benches")]

from batch import simulate  # noqa: E402
from common import SAMPLES_PER_PERIOD, TONE_HZ, Table, read_two_ports, resample, tone_amplitude  # noqa: E402
from model_bench import BAND, CODES, MODEL_DECK, OSDI  # noqa: E402

LIMITS = ROOT / "signoff" / "aquastep.limits.toml"
BENCH_CARD = "model_card.spice"
VALUE = re.compile(r"^\+ (\w+)=(\S+)$")
MODEL_LINE = re.compile(r"^\.model (\w+) aquastep_model$", re.M)

# The kit's init, which signoff gives its own runs; without it the same netlist runs differently
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# A committed card is stale when its S21 at any code differs from a fresh fit's by more than these
# anywhere in the band.
GAIN_TOLERANCE_DB = 0.05
PHASE_TOLERANCE_DEG = 0.2


# CARDS

def locked_corners():
    return {corner["name"]: corner["vdd"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def card_path(corner):
    return ROOT / "model" / f"aquastep_{corner}.spice"


def read_card(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1]] = float(match[2])
        elif line.startswith("+"):
            raise ValueError(f"{path}: unread line {line!r}")
    if not values:
        raise ValueError(f"{path}: no parameter")
    return values


def card_model(path):
    """Name of the card's .model."""
    found = MODEL_LINE.findall(Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} .model lines of aquastep_model, expected one")
    return found[0]


def name_differences(committed, fresh):
    """Sentences for every value that is in one card only."""
    found = [f"{name} is only in the committed card" for name in sorted(committed.keys() - fresh.keys())]
    return found + [f"{name} is only in the fresh card" for name in sorted(fresh.keys() - committed.keys())]


# S21 OVER THE BAND

def card_two_ports(card, vdd, folder):
    """The card's two-ports at all 32 codes over the band, from the model bench's own deck."""
    if not OSDI.exists():
        raise FileNotFoundError(f"{OSDI} is missing: run make model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = MODEL_DECK.format(root=ROOT, card=Path(card).resolve(), name=card_model(card), osdi=OSDI, vdd=vdd, **BAND)
    (folder / "sp.sp").write_text(deck)
    simulate(folder, "sp.sp", [f"sp_{code}.dat" for code in CODES])
    return read_two_ports(folder, "sp")


def s21_differences(committed, fresh):
    """Sentences for every code whose S21 moved beyond the tolerances anywhere in the band."""
    if len(committed) != len(fresh) or not committed:
        raise ValueError(f"{len(committed)} committed and {len(fresh)} fresh two-ports")
    found = []
    for code, (old, new) in enumerate(zip(committed, fresh)):
        if not np.allclose(old.f, new.f):
            raise ValueError(f"code {code}: the cards were run at different frequencies")
        ratio = old.s[:, 1, 0] / new.s[:, 1, 0]
        if not np.all(np.isfinite(ratio)):
            raise ValueError(f"code {code}: S21 is not finite")
        gain = np.abs(20 * np.log10(np.abs(ratio))).max()
        phase = np.abs(np.angle(ratio, deg=True)).max()
        if gain > GAIN_TOLERANCE_DB or phase > PHASE_TOLERANCE_DEG:
            found.append(f"code {code}: S21 differs by up to {gain:.3f} dB and {phase:.3f} deg "
                         f"(at most {GAIN_TOLERANCE_DB} dB and {PHASE_TOLERANCE_DEG} deg)")
    return found


# TRANSIENT

TRANSIENT_NS = 500
WINDOW_NS = 100  # growth compares the last two windows of this length
GROWTH_LIMIT = 1.01
TONE_TOLERANCE = 0.01  # settled output tone against the ac run
TONE_PERIODS = 200

TRANSIENT_DECK = """* Aquastep model card {card} with 50 ohm ports and a 1 mV tone at 2.44 GHz, code {code}
.include {card}
Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1m sin(0 1m 2.44g)
Rsrc src rfin 50
Rload rfout 0 50
{pins}
Nip rfin rfout g4 g3 g2 g1 g0 vdd 0 {name}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac lin 1 2.44g 2.44g
wrdata ac.dat v(rfout)
tran 4p {stop}n 0 4p
wrdata tran.dat v(rfin) v(rfout)
.endc
.end
"""


def card_transient(card, vdd, code, folder):
    """Time, v(rfin), v(rfout) of the card's transient, and the ac amplitude at RFOUT."""
    if not OSDI.exists():
        raise FileNotFoundError(f"{OSDI} is missing: run make model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    pins = "\n".join(f"Vg{bit} g{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    (folder / "tran.sp").write_text(TRANSIENT_DECK.format(card=Path(card).resolve(), code=code, vdd=vdd, pins=pins,
                                                          name=card_model(card), osdi=OSDI, stop=TRANSIENT_NS))
    simulate(folder, "tran.sp", ["ac.dat", "tran.dat"])
    table = Table(folder / "tran.dat")
    ac = abs(Table(folder / "ac.dat").complex("v(rfout)")[0])
    return table.real("time"), table.real("v(rfin)"), table.real("v(rfout)"), ac


def growth(time, voltages):
    """Peak of each voltage over the last window against the window before it."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(time)):
        raise ValueError("the time axis is not a finite rising record")
    stop = TRANSIENT_NS * 1e-9
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the record ends at {time[-1] * 1e9:.1f} ns, before {TRANSIENT_NS} ns")
    last = time >= stop - WINDOW_NS * 1e-9
    before = (time >= stop - 2 * WINDOW_NS * 1e-9) & ~last
    ratios = {}
    for name, values in voltages.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} has no finite value at every time")
        earlier = np.abs(values[before]).max()
        if earlier == 0:
            raise ValueError(f"{name} is zero over {TRANSIENT_NS - 2 * WINDOW_NS} to {TRANSIENT_NS - WINDOW_NS} ns")
        ratios[name] = np.abs(values[last]).max() / earlier
    return ratios


def settled_tone(time, output):
    """Amplitude of the tone at RFOUT over its last TONE_PERIODS periods."""
    start = TRANSIENT_NS * 1e-9 - TONE_PERIODS / TONE_HZ
    samples = resample(np.asarray(time), np.asarray(output), start, TONE_PERIODS * SAMPLES_PER_PERIOD)
    return tone_amplitude(samples)


def transient_problems(time, rfin, rfout, ac):
    """Sentences for a transient that grows or that has not settled on the ac run's tone."""
    found = [f"{name} peaks {ratio:.4g} times higher over the last {WINDOW_NS} ns than over the {WINDOW_NS} ns before"
             for name, ratio in growth(time, {"v(rfin)": rfin, "v(rfout)": rfout}).items() if ratio > GROWTH_LIMIT]
    if found:
        return found
    tone = settled_tone(time, rfout)
    if not ac > 0 or abs(tone / ac - 1) > TONE_TOLERANCE:
        found.append(f"the tone at RFOUT settles at {tone * 1e3:.4g} mV where the ac run gives {ac * 1e3:.4g} mV")
    return found


# GENERATOR

def collect(runs):
    """Copy each locked corner's card from the model bench's run folders into model/."""
    for corner in locked_corners():
        source = Path(runs) / corner / BENCH_CARD
        if not source.exists():
            raise SystemExit(f"model-cards: {source} is missing (run the model bench at {corner})")
        lines = source.read_text().splitlines()
        if not lines[0].startswith("* Aquastep model card"):
            raise SystemExit(f"model-cards: {source} is not a card of the model bench")
        read_card(source)
        generated = f"* Generated by make model-cards (model/cards.py) from the model bench at corner {corner}"
        card_path(corner).write_text("\n".join([generated, *lines[1:]]) + "\n")
        print(f"{card_path(corner).relative_to(ROOT)}: {lines[1][2:]}")


def main():
    parser = argparse.ArgumentParser(description="Model cards of the locked corners")
    parser.add_argument("runs", help="folder that holds one run folder of the model bench per corner")
    collect(parser.parse_args().runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
