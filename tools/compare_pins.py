#!/usr/bin/env python3

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.common import read_two_ports  # noqa: E402

# Pins driven through 1 kohm must give the same S21 as ideal pins: the pin RC, not the driver, sets the gate.
GAIN_DB = 0.05
PHASE_DEG = 0.3


def main(real_folder, ideal_folder):
    real = np.array([network.s[:, 1, 0] for network in read_two_ports(real_folder, "sp")])
    ideal = np.array([network.s[:, 1, 0] for network in read_two_ports(ideal_folder, "sp")])
    gain = np.abs(20 * np.log10(np.abs(real / ideal)))
    phase = np.abs(np.degrees(np.angle(real / ideal)))
    print(f"largest gain difference {gain.max():.4f} dB (code {gain.max(axis=1).argmax()}), limit {GAIN_DB} dB")
    print(f"largest phase difference {phase.max():.4f} deg (code {phase.max(axis=1).argmax()}), limit {PHASE_DEG} deg")
    agree = gain.max() <= GAIN_DB and phase.max() <= PHASE_DEG
    print("pins through 1 kohm and ideal pins " + ("agree" if agree else "DISAGREE"))
    return 0 if agree else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: compare_pins.py FOLDER_1K FOLDER_IDEAL")
    sys.exit(main(*sys.argv[1:]))
