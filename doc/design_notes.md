# Design notes

These notes keep each design failure met on the way to the first cut, to the drawn VGA cores and
to the Verilog-A model, with its cause and fix, and the recorded results of the design runs that are
make targets rather than CI rows.

The figures in the failure notes come from prototype runs: plain ngspice at tt (and at the four
corners where a note says so) on a hand-written netlist of the same cells before they were drawn in
xschem, with the same kit models, coil model and bench network. The first cut's recorded design runs
were made on the schematic netlists on 2026-12-19. The section on the drawn cores was run on the
extracted cores on the same day, with `signoff sim` and the make targets it names, and the sections
on the model, linearity and Touchstone files, at the end, on 2026-12-20.

## Failures met and fixed

### Supply coupling posed as phase compensation
- Seen: in the first full-chain prototype, the LM2 sweep gave its best spread (5.2 degrees) at 3 nH,
  well above the 0.2 to 2 nH the plan expected, and the LNA output's phase moved by 2 degrees with
  VGA2's code although nothing between them changes with that code.
- Cause: VGA2 dumps most of its signal current into VDD at low codes. The branches then had only
  3 ohm in front of 10 pF, which is no filter at 2.44 GHz, and the cascode and dump gates sat
  directly on VDD. The rail carried VGA2's signal back into every stage, and part of the spread
  that LM2 appeared to fix was this loop. With an ideal supply, VGA2 alone needed only 0.5 nH.
- Fix: the cascode and dump gates of the LNA and both VGAs sit on an RC (res_high_po and MIM) to
  VSS; each branch has about 10 ohm and 10 to 29 pF; the damping leg is 2.4 ohm with 39 pF. The
  LNA output then moved by 0.2 degrees over VGA2's codes, and the LM2 optimum came down to 1 nH.

### Tanks and input match tuned near 3 GHz
- Seen: the first prototype's S21 peaked at 28.6 dB near 2.9 GHz, fell steeply across the band,
  and S11 was -5.2 dB at 2.40 GHz, with a real input part of 25 ohm.
- Cause: the interstage tuning capacitors were sized without the device and coupling capacitance,
  and Ls was too small for a 50 ohm real part with the Q of 10 gate coil.
- Fix: 1.35 pF tuning MIMs on both interstage tanks, Lg 7.6 nH and Ls 1.0 nH. The tank loads became
  res_high_po of about 460 ohm, which lowers the loaded Q near 4 and tracks the bias resistor.

### Carry steps lost to VGA1's own range at 2.44 GHz
- Seen: with 3 um VGA1 units the 27 to 28 step was 0.10 dB at tt, and 0.03 dB with G2 20 mV low and
  the other pins 20 mV high, against a DC margin of 0.37 dB.
- Cause: VGA1's range at 2.44 GHz was about 0.5 dB, not 0.18 dB. Node A moved by 34 mV between
  VGA1's codes, which changed the transconductor's current through its output conductance, and the
  capacitance at node A added to the range as the conductance grew.
- Tried without success: smaller units (1.5 um in VGA1, 0.7 um in VGA2), to raise the switch
  overdrive, made the 27 to 28 step negative (-0.11 dB), because node A then moved further.
- Fix: 6 um VGA1 units, which hold node A steadier. The smallest step became one inside VGA1
  (about 0.10 dB), and the carry steps stayed above 0.16 dB with every pin skew tried at tt.

### Reference current too low at ss_cold for the start-up guard
- Seen: with a core of W/L = 10, the reference ran at 65 uA at ss_cold against 103 uA at tt, 37%
  low, outside the 30% window of the start-up guard.
- Cause: in strong inversion a beta multiplier's current goes as 1/(mu R^2), so the higher mobility
  at -40 C and the high resistor corner both cut it.
- Fix: an 80/1 diode and a 320/1 device, which run the core near weak inversion, where the current
  goes as T/R. The core then ran at 101 uA at tt and 72 uA at ss_cold (-29%). The margin to the
  window is small, so any change to the core must be checked at ss_cold.

### Low gain margin at ss_cold
- Seen: 12.9 dB of gain at ss_cold against the 10 dB limit.
- Cause: the RF devices' gm follows the reference current less closely than the square law
  suggests, and fell 13 to 18% at ss_cold.
- Fix: tank resistors from L = 1.0 um to 1.6 um (a loaded Q near 4). The gain at ss_cold rose to
  14.2 dB in the first `signoff run`.

## Bench faults met and fixed

These were slips in the benches, not in the circuit, and each failed loudly before any figure was
taken:
- The 32-code loop lost its counter after the first sweep, because ngspice keeps a vector in the plot
  where it was made; the counter is now made before any analysis, in the constant plot.
- The power averages were written against the transient's time scale, one row per time point; they
  are now written from a plot of their own.
- The loop bench received only the reference's netlist, while its deck instantiates the whole IP; it
  now lists every leaf cell.

## Recorded design runs of the first cut

These ran on the schematic netlists before the cores were drawn. The pin runs and the design run
were not repeated on the extracted cores.

### LM sweep (`make lm-sweep` as it then was, tt)
The uncompensated bench with LM1 and LM2 set, on the schematic netlists:

| LM1 (nH) | LM2 0.6 | LM2 0.8 | LM2 1.0 | LM2 1.2 | LM2 1.4 |
|---|---|---|---|---|---|
| 0.5 | 3.10 | 2.23 | 1.51 | 1.99 | 2.70 |
| 1.0 | 3.05 | 2.18 | 1.46 | 1.95 | 2.65 |
| 1.5 | 3.00 | 2.13 | 1.42 | 1.90 | 2.61 |
| 2.0 | 2.96 | 2.09 | 1.39 | 1.87 | 2.57 |

Phase spread in degrees. Over the whole grid the smallest step stays between 0.107 and 0.109 dB and
the lowest band gain at code 31 between 20.26 and 20.37 dB. LM2 sets the spread. LM1 moves it by
0.07 degrees from 0.5 to 2 nH, because VGA1's switches carry only 3 of its 14 units, so the smaller
1.0 nH coil is kept. The first cut's values were LM1 = 1.0 nH and LM2 = 1.0 nH; the drawn cores
changed LM2 (below).

### Pins through 1 kohm against ideal pins (`make pins-ideal`, tt)
Across all 32 codes and the band, S21 differs by at most 0.0002 dB and 0.0035 degrees, well inside
0.05 dB and 0.3 degrees.

### Pin level (`make pin-level`, tt)
Every high pin 20 mV above or 20 mV below the IP's VDD, on the schematic netlists:

| Pins | sp: smallest step | sp: phase spread | sp: S21 at code 31 | tran_codes: smallest step |
|---|---|---|---|---|
| VDD + 20 mV | 0.115 dB | 1.42 deg | 20.57 dB | 0.113 dB |
| VDD - 20 mV | 0.100 dB | 1.48 deg | 20.08 dB | 0.098 dB |

Every row held. The same target also ran the pin-skew row with the common offset added: 0.122 dB
(+20 mV) and 0.108 dB (-20 mV).

### Design run (`make design-run`, tt)
The design run now runs on the schematics (`--schematic`), because it probes the pin devices by
name and extraction renumbers them.

Voltage at each interstage node against the incident wave at RFIN, at 2.44 GHz:

| Node | Code 0 | Code 31 |
|---|---|---|
| LNA output (lna_out) | 19.87 dB | 20.01 dB |
| VGA1 gate (v1_in) | 18.88 dB | 19.03 dB |
| VGA1 output (v1_out) | 30.10 dB | 30.75 dB |
| VGA2 gate (v2_in) | 29.03 dB | 29.77 dB |
| VGA2 output (v2_out) | 8.01 dB | 26.33 dB |
| RFOUT | 2.68 dB | 21.11 dB |

RFIN to VGA2's gate carries about 30 dB, as the gain plan asks. The input of each VGA stage, read
through a probe in series with its gate:

| Stage | Code 0 | Code 31 |
|---|---|---|
| VGA1 input capacitance | 152.2 fF | 149.4 fF |
| VGA2 input capacitance | 165.1 fF | 150.0 fF |
| node A1 (DC) | 0.950 V | 0.971 V |
| node A2 (DC) | 0.805 V | 0.908 V |

Each pin's RC, read from the device models at tt: 2.41 kohm and 1.02 pF, so 2.45 ns. Against the
gate capacitance of the units on that pin the MIM is 186 to 744 times larger with the units off
(code 0) and 78 to 313 times larger with them on (code 31), the smallest ratio on G4.

VGA2's input capacitance falls by 15 fF from code 0 to 31, the Miller term that LM2 absorbs
together with node A's own term. VGA1's moves by 3 fF.

## Drawn cores

Both VGA leaves are drawn by `layout/vga.tcl`. Every row of the IP and both stage rows are judged
with their extracted netlists (capacitance only) in place of the schematics.

### Failures met and fixed

#### Out coupled to S and A in the first drawing
- Seen: on the first drawing, VGA2's stage bench read a phase spread of 8.2 degrees at tt
  (1.6 degrees on the schematic), and the whole chain 10.1 degrees. The extraction held 11.9 fF
  from out to S in VGA2 and 15.9 fF from A to out in VGA1. Deleting only the out-to-S capacitor
  from the extracted netlist brought VGA2's stage back to 1.0 degree.
- Cause: every out diffusion carried a metal1 strip 0.21 um from its S or A neighbour, the out
  columns ran down beside the S and A columns to an out bus below the row, and every S and A
  column crossed that bus. At code 0 only VGA2's two Mc units conduct, and this capacitance
  bypasses them with a phase lead. LM cannot cancel it: LM2 from 0.3 to 3 nH moved the stage's
  spread from 5.5 to 17.9 degrees, never below the schematic's.
- Fix: the units carry li alone on their diffusions. Out rises to its own bus above the row, and
  A, S and the dump drains drop to buses below. A unit with no neighbour of its own gate turns its
  drain toward its neighbour's drain. VGA2's out-to-S fell to 2.6 fF and its A-to-out to 0.2 fF,
  VGA1's A-to-out to 5.3 fF, and VGA2's stage spread to 0.95 degrees. About 2.3 fF of out-to-S is
  left inside VGA2's 28 switch units (81 aF a facing on li alone, from a two-finger test cell).
  VGA1's 6 um units keep metal1 on their sources, because 6 um of li alone would degenerate them.

#### The LM null moved with the drawing
- Seen: with the drawn cores and the first cut's LM2 of 1.0 nH, the chain's spread at tt was
  2.69 degrees, against 1.38 degrees on the schematics.
- Cause: the residual coupling inside the units and the core-to-coil wire loads move the null.
- Fix: LM2 = 0.75 nH, chosen by the sweep below for the smallest worst case over all 16 corners.

#### Layout rules and tool faults
- Magic 8.3.629 drops the resistor marker (86/20) from a cell that a second `gds write` of the
  same session writes again, so VGA2's resistors came out as res_generic_po and only LVS saw it
  (the KLayout deck did not). Each core now draws its own device cells.
- The via3 landing of a MIM's top-plate tab broke capm.11 and capm.2b_a. The landing sits 1.2 um
  below the plate, which keeps it 1.34 um or more from capm.
- The p-tap ring with full via coverage and an off-grid centre broke mcon.2 and met1.1 at its
  corners. Its vias cover 90% and its top is rounded to 0.01 um.
- A metal1 strap wider than 3 um over a long gate run broke met1.3 next to the diffusion straps.
  Each gate pad now has its own 0.29 um strap.
- Magic exits with 0 after an error in a script, so `make layout` checks the log for errors and
  that both GDS files were written.

### Bench and flow notes
- The gain-code slip (G3 and G4 exchanged in the VGA2 schematic) was caught by spec:gain_step
  while the rows simulated the schematic. With the extracted core in place it no longer moves any
  row: the faults check on `signoff/aquastep.toml` reported that no item of spec:gain_step went
  from pass to fail. The schematic is now LVS's reference, so the same patch is named on lvs in
  `signoff/vga2.toml`, where it is caught.
- VGA2's stage bench reads more spread than VGA2's share of the chain (1.63 against 0.87 degrees
  at tt on the schematics). In the chain the LNA's supply ripple partly cancels VGA1's, and the
  stage bench has no LNA. With an ideal supply both read 0.81 to 0.82 degrees, and with the LNA
  copy and its tank added ahead of the VGA1 copy the bench read 0.866 degrees. We keep the bench
  as it stands, with the port at the driving device's gate, because it errs on the side of the
  row.
- The extraction is capacitance only. An RC extraction of VGA1 (a design run, not the signed-off
  view) gave 0.8 dB less stage gain at tt and a spread of 0.98 instead of 0.66 degrees. Metal1 on
  VGA1's li drains changed neither figure, so the loss is not in those drains. This was not
  followed further.

### LM sweep on the extracted cores (`make lm-sweep`)
The uncompensated bench with LM1 and LM2 set, at all 16 corners of `benches/cross_corners.toml`
(the four locked corners and twelve crossed ones), worst phase spread in degrees:

| LM2 (nH) | tt | worst locked corner | ss, low R and C, 85 C | ff, high R and C, -40 C | worst of 16 |
|---|---|---|---|---|---|
| 0.5 | 1.86 | 2.33 (ff_cold) | 4.59 | 2.19 | 4.59 |
| 0.6 | 1.50 | 1.72 (ff_cold) | 4.18 | 2.76 | 4.18 |
| 0.7 | 1.36 | 1.79 (ss_cold) | 3.77 | 3.33 | 3.77 |
| 0.72 | 1.43 | 1.86 (ss_cold) | 3.69 | 3.44 | 3.69 |
| 0.75 | 1.54 | 1.97 (ss_cold) | 3.57 | 3.61 | 3.61 |
| 0.78 | 1.66 | 2.09 (ss_cold) | 3.45 | 3.78 | 3.78 |
| 0.8 | 1.74 | 2.17 (ss_cold) | 3.36 | 3.90 | 3.90 |
| 1.0 | 2.69 | 3.01 (ss_cold) | 2.54 | 5.03 | 5.03 |

LM1 at 1.0 nH. The 0.72, 0.75 and 0.78 nH lines come from a finer run of the same bench. The worst
case over all corners is set by two crossed corners that pull in opposite directions: ss with low R
and C at 85 C wants a larger LM2, ff with high R and C at -40 C a smaller one. They balance at
0.75 nH, where the worst case is 3.61 degrees. At tt alone the best would be 0.7 nH, which leaves
3.77 degrees at the crossed corner, so we chose 0.75 nH. LM1 matters little, because VGA1's
switches carry 3 of its 14 units: from 0.6 to 1.4 nH it lowers the worst case by 0.06 to 0.11
degrees over the grid (0.03 degrees from 1.0 to 1.4 nH at LM2 = 0.7 nH). That is not worth the
larger coil, so LM1 stays at 1.0 nH. On the schematics the same sweep had given a worst case of
4.21 degrees at LM2 = 1.0 nH and 4.27 degrees at 1.2 nH.

### Crossed corners (`make cross-corners`)
sp at each FET corner crossed with the other R and C corners, at -40 and 85 C and the FET corner's
own supply, with LM1 = 1.0 nH and LM2 = 0.75 nH, on the extracted cores:

| Corner | S21 at code 31 (dB) | smallest step (dB) | phase spread (deg) | S11 (dB) | S22 (dB) |
|---|---|---|---|---|---|
| tt, low R and C, -40 C | 22.60 | 0.106 | 1.53 | -17.8 | -18.5 |
| tt, low R and C, 85 C | 21.89 | 0.111 | 2.58 | -18.3 | -18.7 |
| tt, high R and C, -40 C | 16.18 | 0.108 | 2.58 | -16.9 | -16.9 |
| tt, high R and C, 85 C | 15.49 | 0.112 | 2.03 | -16.7 | -14.7 |
| ss, typical R and C, -40 C | 18.85 | 0.100 | 1.29 | -24.6 | -18.6 |
| ss, typical R and C, 85 C | 19.55 | 0.107 | 2.25 | -24.9 | -16.8 |
| ss, low R and C, -40 C | 20.67 | 0.096 | 2.28 | -17.9 | -18.1 |
| ss, low R and C, 85 C | 21.13 | 0.104 | 3.57 | -17.6 | -18.2 |
| ff, typical R and C, -40 C | 26.24 | 0.130 | 2.99 | -19.5 | -20.4 |
| ff, typical R and C, 85 C | 21.33 | 0.140 | 2.24 | -21.8 | -18.9 |
| ff, high R and C, -40 C | 22.05 | 0.128 | 3.61 | -18.1 | -17.7 |
| ff, high R and C, 85 C | 17.14 | 0.136 | 3.01 | -16.6 | -15.8 |

Every row of the specification holds at every crossed corner. The 3 degree stretch is missed in
three cases: ff with high R and C at -40 C (3.61 degrees) and at 85 C (3.01 degrees), and ss with
low R and C at 85 C (3.57 degrees). In each of them the R and C corner lies at the opposite end
from the FET corner. We have not separated the cause further.

### Tank match (`make tank-match`)
The impedance of the tank node in front of each stage at 2.44 GHz, in the stage bench and in the
chain, on the extracted cores at tt. The stage bench's copies sit at their highest code, so the
stage's lowest and highest codes are matched with the chain codes that hold the other stage at its
highest.

| Stage | Node | Stage code | Chain code | Stage bench | Chain | Off by |
|---|---|---|---|---|---|---|
| VGA1 | lna_out | 0 | 28 | 154.3 ohm at -26.35 deg | 152.1 ohm at -27.04 deg | 1.9% |
| VGA1 | lna_out | 3 | 31 | 154.9 ohm at -26.04 deg | 152.7 ohm at -26.72 deg | 1.9% |
| VGA2 | v1_out | 0 | 3 | 160.6 ohm at -21.42 deg | 155.8 ohm at -21.48 deg | 3.1% |
| VGA2 | v1_out | 7 | 31 | 163.9 ohm at -20.07 deg | 160.9 ohm at -20.33 deg | 1.9% |

All four lie within 5% at tt. The same benches run by hand at the other locked corners stay within
1.4% at ss_hot and ss_cold. At ff_cold VGA2's code 0 misses, 6.6% off, and the other three lie
within 3.8%. That miss is the supply coupling described under the bench notes above.

### Start-up case under the kit's init
The start-up case test now writes the kit's ngspice init into its run folder. With it the intact
reference ends at 100.97 uA (100.65 uA without) and settles at once in both, and the case without
the start-up device ends at 0 uA with no figure printed, as before.


## Verilog-A model

The model (`model/aquastep.va`, compiled by `make model`) is a small-signal two-port with the
stage equations as its elements. The five pins set the number of on switch units through a smooth
threshold at half of VDD, and the units' conductance follows from the transconductor's current that
they share. `benches/model_bench.py` is one command bench at each corner. It runs both stage decks on
transistors at two codes each (0 and 3 for VGA1, 0 and 7 for VGA2) with 0 V ammeters at the core's
input and output pins, at the LNA copy's drain and at every pin of the supply branches, and a second
run of each code driven from a current into the core's output net. `model/fit.py` fits the stage
parameters from those records, a run of the whole IP at code 31 gives the LNA's and the buffer's
transfers and the two port admittances, and the model then runs the same 32-code deck as the
transistors. The figures on this page were made with `signoff sim signoff/aquastep.toml model` at
the four locked corners on 2026-12-20 while the model was built, unless a line names the CI run.

### Failures met and fixed
- **Tank read from the change of its voltage.** The first fit took each tank's admittance from the
  change of the tank voltage between the two codes, with the drive assumed the same at both. The
  supply ripple also moves the tank voltage with the code, so the first tank read 16.6 mS where its
  460 ohm gives 2.2 mS, and the model's S21 came out 6.6 dB low. The phase error at tt (0.65 deg)
  was right only because the same error sat on both sides of the tank. An ammeter at the LNA copy's
  cascode drain now gives the first tank its drive, and the second tank comes from VGA1's output
  current.
- **Coupling capacitor from a small difference.** Fitted from the tank and gate voltages, which
  differ by only a tenth, the 25 um x 25 um MIM read 4.2 pF instead of 1.26 pF. An ammeter at each
  core's input pin now gives the gate current directly.
- **Miller capacitance carried the transconductor's phase.** Fitted at node A, the gate-drain
  capacitance read 94 fF, because the transconductor's own phase went into it. The Miller term was
  then three times too large, and VGA1's code moved the model's phase 1.27 deg against 0.56 deg on
  the transistors. The gate-drain capacitance now comes from the gate current at the two codes, and
  the transconductance has a quadrature part of its own.
- **Output share and output admittance from one drive.** With one drive, the current into the
  core's output is the load's current, so the fit returned the load itself (-20.6 mS) as the core's
  output conductance. A second run of each code, driven from a current into the output net alone,
  separates the two.
- **Supply coupling taken from the stage deck.** A coupling of VGA2's dump current into its output,
  fitted in VGA2's stage deck, left 1.8 deg of error at ff_cold at VGA2's code 0. That deck has no
  LNA, so its supply ripple is not the chain's: VGA2's code 0 sits 2.85 deg from its code 7 there,
  but only 0.23 deg in the chain at ff_cold. The model now holds the supply branches and the damping
  leg as elements, fitted from the ammeters at the branch pins, and every tank, the feed coil and
  both dump drains return to their own branch as in the chain.
- **The buffer's own branch.** Node by node against the transistors at codes 3 and 31, the model
  then matched every supply branch except the buffer's, and its RFOUT phase moved 1.4 deg between
  those codes against 0.5 deg. The buffer's load resistor passes its branch's ripple to RFOUT, and
  the buffer's signal current loads that branch. Both are now in the model, taken from VGA2's stage
  deck, where the two codes separate VGA2's output from the ripple. Every row then held at every
  corner.

### Bench faults met and fixed
- The first model bench named its probe of the LNA copy's drain "lna", the key that already held
  the voltage of the LNA's supply branch. The branch fit then read 4 S and 260 pF. The bench now
  refuses a deck whose voltage and current names collide, and the probe is named "drive".
- An ammeter written straight after an instance line split that instance from its "+" continuation
  line, and ngspice stopped. Ammeters now go after the last continuation line.
- The stage decks and the 32-code deck set vdd to 1.8 V for themselves. Included by a command bench
  after the corner's header, that value would have held at every corner, so each deck the model
  bench writes sets the corner's supply again at its end. This was seen in the decks before any
  corner was run.
- A branch that no block of a deck loads carries no current there, so VGA2's deck alone could not
  fit the LNA's branch (it read 0 S and 0 F). Both stage decks now carry ammeters at every branch
  pin, and each branch is fitted from both.

### Agreement
In `signoff run --release` of 2026-12-20 on commit 635836f, at the four locked corners:

| Corner | Phase error (deg) | Model spread (deg) | Transistor spread (deg) | Spread error (deg) | Largest gain error (dB) |
|---|---|---|---|---|---|
| tt | 0.59 | 2.23 | 1.54 | 0.70 | 1.11 |
| ss_hot | 0.47 | 2.10 | 1.68 | 0.42 | 0.81 |
| ss_cold | 0.44 | 2.28 | 1.97 | 0.30 | 0.78 |
| ff_cold | 0.94 | 2.41 | 1.28 | 1.13 | 1.27 |

- At 2.44 GHz the error is nearly the same for the four VGA1 codes that share a VGA2 code, so VGA1
  is followed closely. VGA2's middle codes read about 0.3 deg low at tt against its codes 0 and 7,
  because the units' conductance follows a power law of their number between the two fitted codes.
- The largest errors sit at the band edges. Each complex constant is a real part and a quadrature
  part that scales with frequency, which keeps only part of its slope over the band; the gain error
  is mostly that tilt.
- The spread error at ff_cold (1.13 deg) is the closest figure to its limit. It was not pursued
  further, because every row holds with 0.37 deg to spare there.
- Under the coil fault (both coils at ten times their values) the faults check of the same run read
  the IP's spread at 27.1 to 35.7 deg and the model's at 27.2 to 39.6 deg. Run by hand with the same
  values, the model's phase error reached 8.5 deg at ff_cold, so the model follows a wrong coil only
  roughly; it still fails its spread row, which is what the fault asks of it.

## Uncompensated spread at every corner

The uncompensated bench (both coils at 1 pH) is a row at tt alone. Run at the four locked corners
with `signoff sim signoff/aquastep.toml uncomp` on 2026-12-20 (commit e22c370), it gave 4.15 deg at
tt, 3.52 deg at ss_hot, 2.76 deg at ss_cold and 5.56 deg at ff_cold. The coils take these to 1.54,
1.68, 1.97 and 1.28 deg, so they do least at ss_cold, where the spread is also the worst.

## Linearity (`make linearity`, tt)

Run on 2026-12-20 on the extracted cores, one transient a code. The input is a 2.44 GHz tone at
-60 dBm for the small-signal gain, then -50 to -20 dBm in 1 dB steps of 44 periods each; the last
16 periods of each step are read. Harmonics are read at -50 dBm of available power.

| Code | Supply (mA) | Gain (dB) | Input P1dB (dBm) | Output P1dB (dBm) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0 | 13.11 | 2.720 | -33.00 | -31.28 | -30.51 | -59.64 |
| 15 | 13.22 | 17.408 | -33.41 | -17.00 | -29.58 | -58.82 |
| 31 | 13.27 | 21.194 | -33.98 | -13.79 | -29.25 | -59.27 |

A separate hold of code 31 at -34 dBm for 300 periods settled 0.006 dB above the stepped reading,
so the steps read P1dB about 0.03 dB low. The review's estimate (-34 dBm at code 31, -33 dBm at
code 0, HD2 -30 dBc at -50 dBm) stands.

## Touchstone files and K (`make touchstone`, tt)

Run on 2026-12-20. It wrote `build/touchstone/aquastep_code00.s2p` to `aquastep_code31.s2p`, 0.1 to
10 GHz. `meas/stab.py` now takes K from scikit-rf's own stability. On the same stab run the hand
formula and scikit-rf gave the same figures to every printed digit: K at least 1271.490216 (code 31,
2.29 GHz) and abs(delta) at most 0.808889.
