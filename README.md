# Aquastep

Aquastep is a 2.4 GHz variable-gain LNA for the receive element of a SKY130 beamforming radio. Five
pins (G4 to G0) select 32 gain states, and gain rises with the code. Each of its two VGA stages
steers its cascode current between the output and a dump device through binary-weighted gain
switches, and a small compensation coil between the switch sources and the cascode node keeps the
insertion phase within 6 degrees over all codes without trim.

Every block is transistors on sky130A. The two VGA cores are drawn in Magic by `layout/vga.tcl`,
and their extracted netlists (capacitance only) replace the schematics in every row; the reference,
the LNA and the buffer are simulated from their xschem schematics. A Verilog-A two-port
(`model/aquastep.va`, compiled by OpenVAF) gives each code's gain and insertion phase; it is fitted
from the stage benches at each corner and compared with the transistors code by code.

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
| VSS | ground | ground, ideal and common to both ports in every row |

## Results

Every row of the specification's limits, and the project's own rows, from `signoff run --release` of
2026-12-20 on commit ae74a55, on every configuration at the five locked corners. Every row is taken
with VSS ideal, as the ground of both ports and of the supply. Every IP row was simulated with VGA1
and VGA2 extracted from their layouts and the reference, the LNA and the buffer as schematics; the
stage rows judge each extracted core alone, and the model rows compare the fitted Verilog-A model
with those transistors. The tt column is the typical corner (1.8 V, 27 C); for mismatch rows it is
the worst of 30 samples at tt. The last column is the worst over the five corners (tt, ss_hot,
ss_cold, ff_cold, ss_lowrc_hot).

| Row | Limit | tt | Worst | Run |
|---|---|---|---|---|
| gain_max (S21 at code 31) | at least 10 dB | 19.90 dB | 13.23 dB at ss_cold | aquastep |
| gain_range | at least 12 dB | 18.33 dB | 18.01 dB at ss_cold | aquastep |
| gain_step (smallest of the 31 steps) | at least 0.01 dB | 0.101 dB | 0.088 dB at ss_cold | aquastep |
| gain_step_mismatch | at least 0.01 dB | 0.092 dB | 0.092 dB, tt sample 30 | aquastep |
| phase_spread | at most 6 deg | 1.68 deg | 2.93 deg at ss_lowrc_hot | aquastep |
| phase_spread_mismatch | at most 6 deg | 2.07 deg | 2.07 deg, tt sample 22 | aquastep |
| phase_spread_stretch | at most 3 deg, printed only | 1.68 deg | 2.93 deg at ss_lowrc_hot | aquastep |
| phase_spread_uncompensated (both coils shorted) | printed only | 2.66 deg | tt only | aquastep |
| noise_figure (code 31, 290 K source) | at most 5.5 dB | 2.90 dB | 4.29 dB at ss_hot | aquastep |
| s11 (all codes) | at most -10 dB | -23.5 dB | -15.2 dB at ff_cold | aquastep |
| s22 (all codes) | at most -10 dB | -18.3 dB | -14.3 dB at ss_hot | aquastep |
| rollet_k (0.1 to 10 GHz, all codes) | above 1 | 1229 | 294 at ff_cold | aquastep |
| rollet_delta | below 1 | 0.81 | 0.86 at ff_cold | aquastep |
| reference_loop | at most 0.9 | 0.51 | 0.52 at ff_cold | aquastep |
| startup (ramps of 1 us and 100 us) | at most 5 us | 0 us | 0.00214 us at ss_cold | aquastep |
| power | at most 28 mW | 24.06 mW | tt only | aquastep |
| function (transient gain, code 31) | at least 10 dB | 20.47 dB | 14.35 dB at ss_cold | aquastep |
| function_codes (32-code transient, smallest step) | at least 0.01 dB | 0.101 dB | tt only | aquastep |
| model_agreement (model spread less transistor spread, magnitude) | at most 1.5 deg | 0.20 deg | 0.25 deg at ss_hot | aquastep |
| model_phase_error (largest model-to-transistor phase difference, any code) | at most 1.5 deg | 0.24 deg | 0.34 deg at ss_cold | aquastep |
| model_gain_error (largest S21 magnitude difference, any code, 2.44 GHz) | at most 0.5 dB | 0.09 dB | 0.09 dB at tt | aquastep |
| model_gain_error_band (the same over 2.40 to 2.48 GHz) | at most 1.5 dB | 0.09 dB | 0.09 dB at tt | aquastep |
| model_phase_spread (the model's own spread) | at most 6 deg | 1.88 deg | 3.14 deg at ss_lowrc_hot | aquastep |
| model_step_error (largest error of any step, 2.44 GHz) | at most 0.1 dB | 0.041 dB | 0.041 dB at tt | aquastep |
| model_step_min (the model's own smallest step) | at least 0.01 dB | 0.095 dB | 0.084 dB at ss_cold | aquastep |
| model_reflection (largest \|S11\| or \|S22\|, 0.1 to 10 GHz, all codes) | at most 0 dB | -0.0060 dB | -0.0056 dB at ss_lowrc_hot | aquastep |
| gain_step_pin_skew (G3 to G0 at +20 mV, G4 at -20 mV) | at least 0.01 dB | 0.115 dB | 0.100 dB at ss_hot | aquastep |
| gain_step_pin_skew_mismatch | at least 0.01 dB | 0.107 dB | 0.107 dB, tt sample 30 | aquastep |
| stage_phase_spread, VGA1 alone (4 codes) | at most 6 deg | 0.20 deg | 0.49 deg at ss_lowrc_hot | vga1 |
| stage_phase_spread, VGA2 alone (8 codes) | at most 6 deg | 1.13 deg | 2.87 deg at ss_lowrc_hot | vga2 |

The Run column names the configuration in `signoff/`. Both drawn cores pass DRC in the kit's KLayout
deck and in Magic's full rules, and match their schematics in LVS. The planted faults are all
caught: both compensation coils at ten times their values fail phase_spread and model_phase_spread,
a model whose code is frozen at 31 fails model_gain_error, a model with G0 and G1 exchanged fails
model_step_error and model_step_min, and the two VGA2 slips (gain pins exchanged in the schematic,
dump sources on S in the layout) fail LVS. `signoff run --release` ended in SIGNOFF PASS on
`aquastep.toml`, `vga1.toml` and `vga2.toml`. The stretch row phase_spread_stretch gates nothing and
is met at every locked corner.

Beyond the locked corners, `make cross-corners` of 2026-12-20 (on the circuits of commit 1fa028e,
which the release run carries unchanged) holds every row at 56 crossed points, and the phase spread
reaches 3.07 deg at two of them (ff with high R and C at -40 C and 1.9 V, ss with low R and C at
85 C and 1.9 V). The view with wire resistance (`make rc` and `make rc-ip` of the same day and
circuits) moves VGA2's phase by up to 1.03 deg against the signed-off view and puts the IP's spread
at 3.40 deg at ss_lowrc_hot. Both are
the project's own targets, missed and listed in `signoff/pending` with their figures.

Every conductor of the drawn cores is within the kit's current limits (`make current-density` of
2026-12-20: at most 2.33 mA/um against 2.8 mA/um on metal, and 0.158 mA against 0.29 mA per via1),
in the signed-off view and with every transistor's drawn sa and sb.

The datasheet is in `doc/datasheet.md`, the design review in `doc/design_review.rst` and the design
notes in `doc/design_notes.md`.

## Running it

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module), OpenVAF, the
sky130A PDK under `$PDK_ROOT` and `signoff`, the project's sign-off command. Python 3 with numpy,
scikit-rf, pytest and matplotlib is installed by both commands below.

Run the main benches at the typical corner, with both cores drawn and extracted and the model
compiled:

    make tt

Run what CI runs (netlists, the layouts, the model, script tests, `signoff run --release` on every
configuration in `signoff/`, the committed model cards against that run's fit, and the pending
list):

    make test

`.ci/run` checks the tools, installs the system packages it needs and calls `make test`.

## Sign-off

`signoff` is a tool this project needs; it is installed on the machine and is not part of the
project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. The release run,
`signoff run --release` on every configuration of 2026-12-20 on commit ae74a55, ended in
`SIGNOFF PASS` on all three. `signoff/pending` holds four rows of the project's own, which gate
nothing and are printed by CI: the spread at two crossed points, the two RC-view targets, and one
crossed point where VGA1's stage bench prints no figure.

Design runs that CI does not gate are make targets: `make lm-sweep` (compensation coils at the
locked corners and every crossed point), `make cross-corners` (sp at every FET corner crossed with
every R and C corner, both ends of temperature and both ends of the supply), `make cross-blocks`
(the start-up bench and both stage benches at the same corners), `make current-density` (each bus,
riser and via of the drawn cores against the kit's current limits; it stops on any conductor over
its limit), `make stress` (the stage and mirror benches with every transistor's drawn sa and sb set
by hand), `make rc` (the stage benches on cores extracted with wire resistance at the locked
corners, each code's phase against the signed-off view, and one net shorted at a time), `make rc-ip`
(the IP's sp bench on that view), `make model-cards` (the model bench at the locked corners and its
parameter cards), `make tank-match` (stage benches against the chain), `make pins-ideal` (pin driver
against ideal pins), `make pin-level` (every pin 20 mV above and below VDD), `make design-run`
(interstage voltages and VGA input capacitance), `make linearity` (input P1dB, HD2 and HD3 at codes
0, 15 and 31), `make touchstone` (one Touchstone file per code in `build/touchstone`), `make plots`
(datasheet plots and core pictures) and `make tables` (the datasheet's generated tables). Their
recorded results are in `doc/design_notes.md` and the datasheet.

## Using the model

`make model` compiles `model/aquastep.va` into `build/model/aquastep.osdi`. Each locked corner has a
fitted card in `model/` (`aquastep_tt.spice` and so on), written by `make model-cards` from its own
run of the model bench; its first lines name the run that made it. A card matches its own corner
only. The model's ports are AC-coupled, it draws
the IP's supply current for its corner from VDD, and the gain pins take the IP's levels. One element
at the typical corner:

```spice
.include model/aquastep_tt.spice
N1 rfin1 rfout1 g4 g3 g2 g1 g0 vdd vss aquastep_tt
.control
pre_osdi build/model/aquastep.osdi
.endc
```

The model holds the small-signal gain and phase of each code from 2.0 to 2.9 GHz and the ports'
match. It has no noise, compression or power-down yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: iref, lna, vga1, vga2, buf |
| `layout/` | the Magic script that draws both VGA cores |
| `model/` | the Verilog-A two-port and its fit |
| `spice/` | the level above the leaves (`aquastep.spice`), its supply branches and tanks (`chain.spice`), the compensation coils (`lm.spice`), the core-to-coil wires (`wires.spice`) and the coil model (`coil.spice`) |
| `benches/` | ngspice decks, the stage benches, the loop, model and design-run commands, and the crossed corners |
| `meas/` | measurement scripts that the benches run as post scripts |
| `tests/` | script tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations of the IP and of each drawn core, the locked limits and the pending list |
| `tools/` | plots, datasheet tables, Touchstone files, core pictures, sweep tables and the pin comparison |
| `doc/` | datasheet, design review and design notes |
