# Aquastep

Aquastep is a 2.4 GHz variable-gain LNA for the receive element of a SKY130 beamforming radio. Five
pins (G4 to G0) select 32 gain states, and gain rises with the code. Each of its two VGA stages
steers its cascode current between the output and a dump device through binary-weighted gain
switches, and a small compensation coil between the switch sources and the cascode node keeps the
insertion phase within 6 degrees over all codes without trim.

This is the first cut: every block is transistors on sky130A, simulated from xschem schematics at
four corners and in mismatch. The VGA cores are not drawn yet, and the Verilog-A model does not
exist yet; both stand in `signoff/pending`.

```
          VDD (1.7 to 1.9 V): a decoupled branch for every tank and dump drain, and a damping leg
RFIN ─┤├─ LNA ───┤├─ VGA1 ───┤├─ VGA2 ───┤├─ BUF ─┤├─ RFOUT
 50 ohm   cascode      G1 G0       G4 G3 G2      common   50 ohm
          Lg Ls Ld     Ld1 LM1     Ld2 LM2       gate
             │            │           │            │
             └────────────┴─── IREF ──┴────────────┘   beta multiplier with start-up
```

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm, AC-coupled inside the IP; ESD and pad are outside |
| RFOUT | output | 50 ohm, AC-coupled inside the IP |
| G4 to G0 | input | gain code, G4 the MSB; high is the IP's VDD within 20 mV, low is VSS; RC-filtered inside |
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | |

## Results

Every row of the specification's limits, and the project's own pin-skew rows, from
`signoff run signoff/aquastep.toml` (the CI job) of 2026-12-19, on the schematic netlists. The tt
column is the typical corner (1.8 V, 27 C); for mismatch rows it is the worst of 30 samples at tt.
The last column is the worst over the four corners (tt, ss_hot, ss_cold, ff_cold).

| Row | Limit | tt | Worst |
|---|---|---|---|
| gain_max (S21 at code 31) | at least 10 dB | 20.33 dB | 14.16 dB at ss_cold |
| gain_range | at least 12 dB | 18.40 dB | 17.95 dB at ss_cold |
| gain_step (smallest of the 31 steps) | at least 0.01 dB | 0.108 dB | 0.095 dB at ss_cold |
| gain_step_mismatch | at least 0.01 dB | 0.097 dB | 0.097 dB, tt sample 22 |
| phase_spread | at most 6 deg | 1.46 deg | 1.72 deg at ff_cold |
| phase_spread_mismatch | at most 6 deg | 1.78 deg | 1.78 deg, tt sample 6 |
| phase_spread_stretch | at most 3 deg | 1.46 deg | 1.72 deg at ff_cold |
| phase_spread_uncompensated (both coils shorted) | printed only | 5.77 deg | tt only |
| noise_figure (code 31, 290 K source) | at most 5.5 dB | 2.87 dB | 4.19 dB at ss_hot |
| s11 (all codes) | at most -10 dB | -23.4 dB | -15.2 dB at ff_cold |
| s22 (all codes) | at most -10 dB | -18.4 dB | -14.3 dB at ss_hot |
| rollet_k (0.1 to 10 GHz, all codes) | above 1 | 1309 | 316 at ff_cold |
| rollet_delta | below 1 | 0.81 | 0.86 at ff_cold |
| reference_loop | at most 0.9 | 0.51 | 0.52 at ff_cold |
| startup (ramps of 1 us and 100 us) | at most 5 us | 0 us | 0.002 us at ss_cold |
| power | at most 28 mW | 23.85 mW | tt only |
| function (transient gain, code 31) | at least 10 dB | 20.72 dB | 15.22 dB at ss_cold |
| function_codes (32-code transient, smallest step) | at least 0.01 dB | 0.106 dB | tt only |
| model_agreement | at most 1.5 deg | not built | pending |
| gain_step_pin_skew (G3 to G0 at +20 mV, G4 at -20 mV) | at least 0.01 dB | 0.115 dB | 0.104 dB at ss_cold |
| gain_step_pin_skew_mismatch | at least 0.01 dB | 0.106 dB | 0.106 dB, tt sample 22 |

The datasheet is in `doc/datasheet.md`, the design review in `doc/design_review.rst` and the design
notes in `doc/design_notes.md`.

## Running it

The machine needs ngspice 45, xschem, the sky130A PDK under `$PDK_ROOT` and `signoff`, the
project's sign-off command. Python 3 with numpy, scikit-rf, pytest and matplotlib is installed by
both commands below.

Run the main benches at the typical corner:

    make tt

Run what CI runs (netlists, script tests, `signoff run` on every configuration in `signoff/`, and
the pending list):

    make test

`.ci/run` checks the tools, installs the system packages it needs and calls `make test`.

## Sign-off

`signoff` is a tool this project needs; it is installed on the machine and is not part of the
project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. The first cut ends in
`SIGNOFF OPEN`, because the items in `signoff/pending` (the model, the drawn VGA cores and the
faults that come with them) are not built yet.

Design runs that CI does not gate are make targets: `make lm-sweep` (compensation coils),
`make pins-ideal` (pin driver against ideal pins), `make pin-level` (every pin 20 mV above and
below VDD) and `make design-run` (interstage voltages and VGA input capacitance). Their recorded
results are in `doc/design_notes.md`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: iref, lna, vga1, vga2, buf |
| `spice/` | the level above the leaves (`aquastep.spice`) and the coil model (`coil.spice`) |
| `benches/` | ngspice decks, and the loop and design-run commands |
| `meas/` | measurement scripts that the benches run as post scripts |
| `tests/` | script tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tools/` | plots and the pin comparison |
| `doc/` | datasheet, design review and design notes |
