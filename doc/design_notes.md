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
This sweep chose the coils of the first drawing. The cores repaired for silicon moved the null, and
the sweep that chose today's values is in "LM sweep on the final cores".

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

Run again on 2026-12-20 on commit abd365d, on the cores repaired for silicon with LM1 = 1.4 nH and
LM2 = 0.575 nH:

| Code | Supply (mA) | Gain (dB) | Input P1dB (dBm) | Output P1dB (dBm) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0 | 13.10 | 2.526 | -32.84 | -31.32 | -30.80 | -60.17 |
| 15 | 13.20 | 17.218 | -33.22 | -17.01 | -29.81 | -59.22 |
| 31 | 13.26 | 21.012 | -33.79 | -13.77 | -29.45 | -59.66 |

## Touchstone files and K (`make touchstone`, tt)

Run on 2026-12-20. It wrote `build/touchstone/aquastep_code00.s2p` to `aquastep_code31.s2p`, 0.1 to
10 GHz. `meas/stab.py` now takes K from scikit-rf's own stability. On the same stab run the hand
formula and scikit-rf gave the same figures to every printed digit: K at least 1271.490216 (code 31,
2.29 GHz) and abs(delta) at most 0.808889.

## Verilog-A model with its input match and buffer as elements

The second model writes the input match (Lg, the input MIM, the input device with its MIM extension,
and Ls) and the buffer (input MIM, common-gate device, load resistor to its branch, output MIM) as
their elements. Both ports are AC-coupled by those MIMs, and the supply branches see VDD less its own
average over 1 us, so no internal node carries DC. The supply current is the parameter `idd`, taken
from the IP's operating point at code 31. Each stage is fitted at every one of its codes over 2.0 to
2.9 GHz, and the fitted card of each corner is written into the bench's run folder and collected by
`make model-cards`. The figures in the notes below come from `signoff sim signoff/aquastep.toml
model` on 2026-12-20 on commit fc58a10 with the working tree's changes, at tt unless a note names
another corner. The VGA cores were being redrawn on the same day, so the transistor spreads quoted
here differ from one note to the next.

### Gain tilt over the band from constant end blocks
- Seen: the landed model was 0.78 to 1.27 dB off in S21 magnitude over the band (release run of
  commit 635836f). At tt its error rose in a straight line from -0.58 dB at 2.40 GHz to +1.11 dB at
  2.48 GHz, nearly the same at every code, and was 0.47 dB at 2.44 GHz.
- Cause: the LNA's and the buffer's transfers and both port admittances were complex constants with a
  quadrature part. That form keeps a phase slope but no magnitude slope, while the input match and the
  output network have both.
- Fix: the input match and the buffer are now elements, fitted from the whole IP's node voltages with
  either port driven. The error at each code is flat within 0.05 dB across the band.

### Output shares above 1 from the missing drain term
- Seen: with the output shares held at 1, the model's gain error was 2.07 dB and its phase error
  1.95 deg. Left free, VGA1's shares came out 1.15 (Mc) and 1.32 (switches).
- Cause: a cascode unit's source current is g Vs - gds Vo. The fit read the units' conductance at S
  as if it were g alone, and the output swing lowers what S shows, so the output current per unit of
  that conductance came out above 1.
- Fix: each conducting unit now pulls rho times its own conductance from the output voltage, at A for
  Mc and at S for the switches. The run driven from the output net separates the two at S. rho came
  out 0.067 at tt, where the Mc copy's operating point gives gds / (gm + gmbs + gds) = 0.064. The
  shares then lie between 0.81 and 1.0 at every corner.

### Transconductor read low at node A
- Seen: VGA1's transconductance fitted 23.4 to 24.2 mS against 27.7 mS at its copy's operating point,
  the stage's output current was 1.1 dB low at every VGA1 code, and the model's gain error was 1.06
  to 1.23 dB. The power law through a code-0 conductance fitted at A gave beta1 = 1.07.
- Cause: at A the transconductor's current and the units' conductance act alike, so whatever the
  model lacks at A went into both.
- Fix: the units' power law now runs only through the codes with switch units on, whose conductance
  is read at S. The transconductance and A's capacitance are then fitted to the whole stage: the
  voltages at A and S and the output current at every code, from the measured gate and output
  voltages, in three Gauss-Newton steps. VGA1's transconductance came out 26.5 mS at tt, and the
  model's gain error 0.37 dB.

### VGA2's gain slope against its code
- Seen: after the fix above, VGA2's output current at tt ran from 0.33 dB high at code 0 to 0.23 dB
  low at code 7, in the stage deck and in the IP alike.
- Cause: Mc and Md, 24 of VGA2's units at every code, were given the switch units' conductance. How
  the current divides between them and the switches sets how the stage's gain moves with its code.
- Fix: kappa, an Mc or Md unit's conductance over a switch unit's, is chosen by a golden-section
  search on the stage's errors. Phase errors weigh against gain errors as the model rows' limits do
  (1.5 deg against 0.5 dB): weighed alike, the gain error fell to 0.13 dB but the phase error rose to
  1.64 deg. kappa came out 0.99 for VGA1 and 1.10 for VGA2 at tt.

### Buffer elements not fixed by its node voltages
- Seen: the buffer's source-node conductance fitted -4.5 mS, and a synthetic buffer in the unit tests
  was not recovered.
- Cause: with VGA2's output voltage given, the source node's voltage fixes only the ratios of its
  elements. The drain also follows the source with a nearly constant ratio, so the device's output
  conductance trades against its transconductance and the load resistor.
- Fix: the input MIM comes from an ammeter at it in VGA2's stage deck, and the device's output
  conductance is not fitted apart from the transconductance and the load. The source-node conductance
  is then -0.18 mS at tt, still slightly negative (see the open points below).

### DC path and a reserved word in the model
- Seen: the review's M2 found RFOUT at 1.47 V with 50 ohm at each port and 16 to 18 mA drawn. OpenVAF
  also warned that the node `buf` is a reserved word, and `make model` passed.
- Cause: controlled sources sensed nodes that sat at VDD through the coils and supply branches. OpenVAF
  exits with 0 after a warning.
- Fix: every internal node now sits at 0 V (see the section's opening). A pytest runs the tt card in
  ngspice with 50 ohm at each port at codes 0 and 31 and reads 0 V at both ports and exactly `idd`
  from the supply. The branch node is now `vload`, the leaf's own pin name, and `make model` removes
  the compiled model and fails on any warning in OpenVAF's log.

### Agreement of the second model at the five locked corners
Run with `signoff sim signoff/aquastep.toml model --corner tt,ss_hot,ss_cold,ff_cold,ss_lowrc_hot -j 2`
on 2026-12-20. It took 32 s for the five corners on two workers, about 12 s a corner. The committed
cards come from this run.

| Corner | Gain error at 2.44 GHz (dB) | Gain error over the band (dB) | Phase error (deg) | Model spread (deg) | Transistor spread (deg) | Spread error (deg) |
|---|---|---|---|---|---|---|
| tt | 0.103 | 0.117 | 0.82 | 2.63 | 2.73 | 0.10 |
| ss_hot | 0.136 | 0.141 | 0.77 | 2.85 | 2.96 | 0.11 |
| ss_cold | 0.122 | 0.128 | 0.73 | 3.27 | 3.17 | 0.09 |
| ff_cold | 0.139 | 0.167 | 0.90 | 2.37 | 2.28 | 0.10 |
| ss_lowrc_hot | 0.129 | 0.131 | 0.84 | 2.33 | 2.81 | 0.47 |

Over 2.0 to 2.9 GHz the bench compares the model with the transistors at codes 0, 15 and 31. These
figures are printed and not limited: `model.s21_error_wide_db` (largest S21 magnitude difference),
`model.s21_phase_error_wide_deg` (largest S21 phase difference, not against a reference code) and
`model.s11_error_wide_db` (the largest magnitude of the vector difference in S11, in dB).

| Corner | S21 magnitude (dB) | S21 phase (deg) | S11 vector difference (dB) |
|---|---|---|---|
| tt | 0.147 | 1.31 | -37.9 |
| ss_hot | 0.149 | 0.90 | -40.4 |
| ss_cold | 0.147 | 0.91 | -40.2 |
| ff_cold | 0.186 | 2.08 | -34.1 |
| ss_lowrc_hot | 0.134 | 1.39 | -40.8 |

Fitted values beside the operating point of the stage decks' copies (transconductor gm, and gm +
gmbs + gds and css + capbs of one Mc finger) and of the IP's own LNA and buffer devices, at tt:

| Value | Fitted | Operating point |
|---|---|---|
| VGA1 transconductance (mS) | 26.5 | 27.7 |
| VGA2 transconductance (mS) | 26.3 | 27.1 |
| VGA1 unit conductance at code 3 (mS) | 2.21 | 2.29 |
| VGA2 unit conductance at code 7 (mS) | 0.461 | 0.480 |
| VGA1 unit capacitance at S (fF) | 7.1 | 3.7 |
| VGA2 unit capacitance at S (fF) | 1.43 | 0.91 |
| LNA input device transconductance (mS) | 35.9 | 40.9 |
| Buffer transconductance, gm + gmbs (mS) | 24.7 | 25.1 |

The fitted unit capacitance is the added capacitance at S of one on unit plus the off-state
capacitance at S shared over every switch unit. It therefore carries the drawn core's S wiring, which
the copy's finger does not have. At every corner the VGA and buffer transconductances are within 6%
of the operating point, and the LNA's lies 9 to 18% below it.

In a faults run on the same day (`signoff run signoff/aquastep.toml --only faults`), the frozen-code
patch failed model_gain_error at all five corners with 18.1 to 18.8 dB, and the coil patch failed
model_phase_spread with 27.2 to 36.0 deg and phase_spread with 27.1 to 35.7 deg. That run was stopped
during its clean-copy pass over every other row, so it gave no verdict of its own.

Open points of the second model:
- VGA1's node-A capacitance fits -15 fF at tt. The gate-node conductance of the LNA (-0.19 mS) and
  the buffer's source-node conductance (-0.18 mS) are also slightly negative. Each stands in for
  something the elements lack, which was not traced.
- The LNA's output current over its fitted transconductance is 1.02 to 1.07 (printed as
  `model.lna_share`), because that transconductance reads 9 to 18% below the operating point. It is
  not bounded, since bounding it moves the gain by the same amount.
- The model has no noise, compression, power-down or low-gain mode yet.

## Passive model and its steps

The model's fit now holds every conductance and capacitance that it fits at zero or above, and it
fits the share of Md's current that reaches the dump's supply branch. The model bench prints three
more figures, each held by a project row at every locked corner:

| Figure | Row | Limit |
|---|---|---|
| `model.reflection_max_db`: the model's largest \|S11\| or \|S22\| at any of the 32 codes over 0.1 to 10 GHz | model_reflection | at most 0 dB |
| `model.step_error_db`: the largest difference of any of the 31 steps, model less transistors, at 2.44 GHz | model_step_error | at most 0.1 dB |
| `model.step_min_db`: the model's own smallest step over 2.40 to 2.48 GHz | model_step_min | at least 0.01 dB |

A passive port reflects no more than it receives, so the reflection figure of a sound model is
negative in dB. The model bench lists it in its `as_printed`, and the row's 0 dB is \|S\| = 1. The
largest reflection is \|S11\| at 0.1 GHz, the low end of the sweep, at every corner, where the input
match is almost wholly reactive, so the figure sits a few thousandths of a dB below 0 dB.

### Bounded fit
Each least-squares solve of the fit takes a lower bound for every value that is a conductance or a
capacitance, and leaves the transconductances, the LNA's transfer, the output shares and the units'
pull free. The bounded solve tries every subset of the bounded values held at their bounds, fits
the rest again, and keeps the closest solution that holds every bound. The solves have at most
eight values, six of them bounded, so this search is exact and cheap. The supply branches and the
damping leg are not bounded: the fit stops when one of them comes out at zero or below, as before.

These values of the committed cards sit at their bound of zero:

| Corner | Values at zero |
|---|---|
| tt | gg_lna, gs_buf, ca1 |
| ss_hot | gload |
| ss_cold | gload, ca1 |
| ff_cold | gg_lna, gs_buf, ca1 |
| ss_lowrc_hot | gg_lna, gload |

gload fitted within 3e-14 S of zero at every corner before, so the bound really moved the LNA's gate
conductance, the buffer's source conductance and VGA1's node-A capacitance. At ff_cold the LNA's gate
capacitance also fitted -3.9 fF before; with the gate conductance held at zero it now fits 49 fF.

### Failures met and fixed
- **Negative shunt elements made the model active.** Seen: the cards of commit 39b3b20, run in the
  model bench's reflection deck (0.1 to 10 GHz, 50 points a decade, all 32 codes) in plain ngspice
  with the kit's init, gave a largest reflection of +0.106 dB at tt (\|S11\| = 1.012 at 0.1 GHz,
  code 0), +0.301 dB at ff_cold (1.035 at 0.14 GHz) and +0.113 dB at ss_lowrc_hot. ss_hot and
  ss_cold read -0.014 and -0.018 dB. In the transient test below, the tt card's RFIN reached 71 V
  between 300 and 400 ns and 16.8 kV at 500 ns. Cause: the LNA's gate conductance fitted -0.19 mS at
  tt, -0.57 mS at ff_cold and -0.21 mS at ss_lowrc_hot, on a node that is otherwise reached only
  through capacitors. Fix: the bounded fit. The largest reflection is now -0.006 dB at tt.
- **Steps more than 0.1 dB off at every corner.** Seen: the cards of 39b3b20 gave a step error of
  0.115 to 0.135 dB, and the bounded fit alone 0.114 to 0.134 dB, worst at the carry step from code
  15 to 16 (0.115 dB at tt). At tt and ff_cold every step inside VGA1 read 0.027 to 0.035 dB
  low, and at ff_cold the step from code 3 to 4 read 0.12 dB high as well. Cause, in two parts:
  - VGA1's stage deck asks for a switch share of 1.046 at tt and 1.049 at ff_cold against the switch
    conductance read at node S, while Mc's share is 0.98. The share was held at 1, which took about
    0.09 dB off VGA1's range (0.39 dB on transistors at tt), and every carry step collects it. We did
    not find which physical term the share above 1 stands for.
  - At VGA2's code 0, 22 of its 24 units dump their current into the dump's branch. The stage deck's
    ammeter at that branch reads 0.88 to 0.91 times gd Va at tt, where the model put all of gd Va.
    The branch's ripple, largest against the signal at code 0, was therefore 10% too strong. kappa
    is shared by Mc and Md and carries part of the transconductor's current, and Mc's fitted share
    (0.90) already made up for it on Mc's side alone.
- Fix: where a fitted share is above 1, both shares are divided by the larger one, so that their
  ratio, which sets the stage's steps, is kept, and the transconductor takes up the common factor.
  The Gauss-Newton steps of the transconductor's fit now weigh the output current three times the
  voltages at A and S, which reach the ports only through the Miller term and the units' pull.
  Md's share (etad1, etad2) is fitted from the ammeter at the dump's branch in the run at port 1.
  VGA1's transconductance then reads 26.9 mS at tt against 27.7 mS at its operating point (26.2 mS
  before), its Mc share 0.961, and A and S read about 0.3 dB high in its stage deck. Md's share is
  0.989 in VGA1 and 0.893 in VGA2 at tt. Both changes were tried by refitting the records of the
  bounded run by hand before they went into `model/fit.py`.
- **Nodes with no DC level.** Seen: with the bounded tt card, the DC test read RFOUT at -1.78 mV at
  code 31 and -41 uV at code 0 with 50 ohm at each port. Cause: with gg_lna and gs_buf at zero, the
  LNA's gate and the buffer's source are reached only through capacitors, so the operating point has
  no DC level there. Fix: every node whose fitted conductance can sit at zero has 1 nS to VSS in the
  model (`g_leak`), a millionth of a port's conductance. The test then reads 0 V at both ports.

### Cost of the bound
Run with `signoff sim signoff/aquastep.toml model --corner tt,ss_hot,ss_cold,ff_cold,ss_lowrc_hot
-j 2 --out build/signoff/before` on 2026-12-20 on commit 39b3b20, and again with `--out
build/signoff/bounded` on the working tree of branch model on 39b3b20 with the bounded fit alone:

| Corner | Gain error at 2.44 GHz (dB) | Gain error over the band (dB) | Phase error (deg) | Spread error (deg) | Step error (dB) |
|---|---|---|---|---|---|
| tt | 0.099 to 0.096 | 0.117 to 0.116 | 0.78 to 0.72 | 0.05 to 0.01 | 0.121 to 0.115 |
| ss_hot | 0.140 to 0.140 | 0.148 to 0.148 | 0.75 to 0.75 | 0.05 to 0.05 | 0.121 to 0.121 |
| ss_cold | 0.125 to 0.122 | 0.134 to 0.131 | 0.72 to 0.68 | 0.23 to 0.19 | 0.115 to 0.114 |
| ff_cold | 0.165 to 0.183 | 0.193 to 0.219 | 0.85 to 0.95 | 0.31 to 0.40 | 0.135 to 0.134 |
| ss_lowrc_hot | 0.148 to 0.153 | 0.149 to 0.159 | 0.82 to 0.82 | 0.45 to 0.45 | 0.123 to 0.123 |

The bound costs most at ff_cold, where four values were negative, and nothing at ss_hot, where only
gload was (by 6e-15 S).

### Agreement at the five locked corners
Run with `signoff sim signoff/aquastep.toml model --corner tt,ss_hot,ss_cold,ff_cold,ss_lowrc_hot
-j 2` on 2026-12-20 on commit 60a0e80. The committed cards come from `make model-cards` on commit
d090843, whose fitted values are the same. Against the run of `make model-cards`, the 1 nS leak of
60a0e80 moved no printed figure by more than 4e-5.

| Corner | Gain error at 2.44 GHz (dB) | Gain error over the band (dB) | Phase error (deg) | Spread error (deg) | Step error (dB) | Smallest step (dB) | Largest reflection (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.099 | 0.116 | 0.61 | 0.09 | 0.054 | 0.100 | -0.0060 |
| ss_hot | 0.087 | 0.094 | 0.71 | 0.07 | 0.064 | 0.090 | -0.0143 |
| ss_cold | 0.091 | 0.099 | 0.66 | 0.20 | 0.058 | 0.085 | -0.0184 |
| ff_cold | 0.153 | 0.176 | 0.35 | 0.10 | 0.070 | 0.109 | -0.0065 |
| ss_lowrc_hot | 0.147 | 0.147 | 0.59 | 0.33 | 0.062 | 0.096 | -0.0056 |

The transistors' own smallest step in the same runs is 0.100 to 0.126 dB. Over 2.0 to 2.9 GHz at
codes 0, 15 and 31 the S21 magnitude error is 0.15 to 0.19 dB and the S21 phase error 1.05 to
1.56 deg. The S11 vector difference there is -32.4 dB at ff_cold (-34.1 dB before), where the bound
holds the LNA's gate and the buffer's source at zero conductance, and -37.8 to -41.1 dB at the
other corners.

### Transient of the committed cards
`tests/test_model_transient.py` runs each committed card at codes 0 and 31 in a 500 ns ngspice
transient with 50 ohm at each port and a 1 mV tone at 2.44 GHz behind the input's 50 ohm, with the
kit's init in the run folder. Growth is judged on the peak of \|v(rfin)\| and of \|v(rfout)\| over
the last 100 ns against the 100 ns before: a settled tone repeats its peak, and the test fails when
either peak rises by more than 1%. It also fails when the tone at RFOUT over its last 200 periods
differs by more than 1% from an ac run of the same deck, so a dead or unsettled output cannot pass.

On the cards of 39b3b20 the test failed at tt, ff_cold and ss_lowrc_hot at both codes, with RFIN's
peak 236 times higher in the last window at tt and code 31, and passed at ss_hot and ss_cold, where the LNA's
gate conductance was positive. The tt card of 39b3b20 is kept as `tests/cases/model_active_tt.spice`,
on which the test must find growth at RFIN. On the cards of commit fad77b8, run by hand through the
test's own functions, every peak repeats to the printed digit at both ports, and the settled tone
lies within 0.4% of the ac run at every corner and code.

### Committed cards against a fresh fit
`make model-cards` now runs the model bench at the five locked corners and copies their cards into
`model/`, one command. `make model-cards-check`, which `make test` runs after the release run,
simulates each committed card and the release run's fresh card in the model bench's own deck at
all 32 codes, and fails on any code whose S21 differs by more than 0.05 dB or 0.2 deg anywhere in
2.40 to 2.48 GHz, or on a value that is in one card only. In a test, the tt card with fifteen values
moved by 0.95% (gt1, gt2, the LNA's gm and transfer, the buffer's gm and load, gtop1, gm1, VGA1's Mc
share and gtop2) differs at every one of the 32 codes, by 0.16 to 0.18 dB.

### Planted step fault
`tests/faults/model_g0_g1_exchanged.patch` makes the model read G0 as VGA1's two-unit bit and G1 as
its one-unit bit. It is named twice in `signoff/aquastep.toml`, on model_step_error and on
model_step_min. Run with `signoff run signoff/aquastep.toml --only faults -j 2 --out
build/signoff/faults` on 2026-12-20 on commit 60a0e80 (21 minutes, faults check 5 of 5), the patch
gave:

| Corner | Step error (dB) | Smallest step (dB) | Gain error at 2.44 GHz (dB) |
|---|---|---|---|
| tt | 0.256 | -0.125 | 0.212 |
| ss_hot | 0.231 | -0.112 | 0.183 |
| ss_cold | 0.218 | -0.106 | 0.182 |
| ff_cold | 0.293 | -0.146 | 0.278 |
| ss_lowrc_hot | 0.246 | -0.123 | 0.257 |

Its gain error stays within the 0.5 dB row, so only the step rows catch it. The same run caught the
other faults: both coils at ten times their values failed phase_spread (27.9 to 34.7 deg) and
model_phase_spread (27.6 to 34.6 deg), and the frozen code failed model_gain_error (18.1 to
18.8 dB). Its clean copy met every row, and the stretch row phase_spread_stretch read 3.36 deg at
ss_lowrc_hot against its 3 deg, as before. Compared by hand with the functions of
`make model-cards-check`, the cards that the clean copy fitted agree with the committed ones in S21
to 1e-15 dB.

Open points:
- The switch share above 1 in VGA1's stage deck is not understood.
- The reflection row holds by 0.006 dB at tt and ss_lowrc_hot. Its worst point is at 0.1 GHz, where
  the model's input is nearly lossless.

### VGA1's phase steps on the final cores
On the final cores (VGA1 units 12 um as two 6 um fingers, LM1 0.6 nH) every model row still held,
but the model's phase fell by about 0.2 deg a code inside every group of four codes, where the
transistors' barely moved. We now fit each stage node by node. The stage deck of each stage runs
every code four times: from port 1, then with 1 A into the output net, into node A and into node S,
one at a time. At each frequency the four runs give the current into the core at A, at S and at its
output as coefficients on the gate, A, S and output voltages, and every stage value is fitted from
those coefficients. The kappa search and the Gauss-Newton steps are gone. The model bench prints
`vga1_stage_gain_error_db` and `vga1_stage_phase_error_deg` (and the same for VGA2): the largest
difference over 2.0 to 2.9 GHz between the fitted stage and its deck of any code's output current
against the highest code, with the deck's own gate and output voltages.

Failures met and fixed:
- **No path from the output to A and S.** Seen: in the before run below the old fit held VGA1's
  node-A capacitance (ca1) at its bound of zero at all five corners, gave the transconductor a phase
  of -3.8 to -6.7 deg and set kappa to 0.88 to 0.92. Compared by hand with the fit of ba26b8b on
  that run's records, VGA1's output current against code 3 was 0.99 to 1.27 deg off its stage deck
  (VGA2 0.22 to 0.29 deg). Cause: with two runs a code the fit could not tell the transconductor
  from A's own admittance and the output's pull on A, and the model pulled on A and S only through a
  conductance. The extracted VGA1 holds 11.0 fF from A to the output and 3.4 fF from S to it. The
  four runs at tt read the output's pull on A as 3.08 mS with 15.9 fF, and on S as 3.4 fF at code 0.
  The output swings 3.7 times the gate, so the 15.9 fF alone puts about 0.9 mS in quadrature on A's
  38.4 mS, near 1.3 deg. Read from the four runs, ca1 is 159 fF at tt, and node A's conductance per
  Mc or Md unit is 0.98 to 0.99 of a switch unit's. Fix: capacitors `cao` and `cso` from A and S to
  the output, bounded at zero, and Mc's own pull `rhoc`, which at tt is 0.091 against the switches'
  0.068.
- **Every VGA1 step 0.010 to 0.019 dB low.** Seen: with the node fit alone (run `model_try1` below),
  the step error was 0.079 dB at tt, at the carry from code 15 to 16. Cause: node A's level rises as
  more units share the transconductor's current, and the transconductance rises with it, 0.5% from
  code 0 to 3 in VGA1 and 3.3% from code 0 to 7 in VGA2 at tt. The old kappa had taken this up. Fix:
  the transconductance goes as (units conducting) ** `gamma`, fitted over every code.
- **VGA2's steps with Mc and Md on one law.** Seen: with gamma added and refitted by hand on the
  records of `model_try1`, VGA2's output current against code 7 was up to 0.18 dB off its deck, with
  a largest step error of 0.071 dB at tt. Cause: Mc's share of A's conductance falls 2.5% from code
  0 to 7, and one law with one ratio for Mc and Md cannot follow it. A's conductance also holds the
  transconductor's own output conductance, and Md drains into the dump's branch, not the output.
  Fix: node A cannot tell Mc from the rest of its load, so Mc is taken from its current at the
  output with the switch units' share (the same device into the same net), and Md with the rest of
  A's load. Each follows a power law of its own (`gctop`, `betac`, `gdtop`, `betad`), which replace
  kappa. Md's fitted share at the dump's branch is then 0.58 to 0.73 in VGA1 and 0.86 to 0.93 in
  VGA2, since its conductance carries that rest.

The printed unit capacitance at S was 12.0 fF against 7.0 fF at the operating point. Those two did
not measure the same thing: the fitted figure spread node S's empty capacitance (the off units'
junctions and S's wiring) over VGA1's three switch units, and the operating point added the junction
to Mc's source capacitance. The bench now prints what an on switch unit adds at S against the Mc
copy's `css`, 3.95 fF against 4.27 fF at tt.

Run with `signoff sim signoff/aquastep.toml model --corner tt,ss_hot,ss_cold,ff_cold,ss_lowrc_hot -j 2
--out build/signoff/model_before` on 2026-12-20 on commit ba26b8b (before), and the same command
without `--out` on commit 8eadef0 (after). `make model-cards` on commit ca1a95a gave the same figures
and wrote the committed cards. `model_try1` is `--corner tt --out build/signoff/model_try1` on the
working tree of branch model2 on ba26b8b with the node fit and the common law.

| Corner | Spread error (deg) | Phase error (deg) | Gain error at 2.44 GHz (dB) | Gain error over the band (dB) | Step error (dB) | S21 phase error, 2.0 to 2.9 GHz (deg) | VGA1 stage phase error (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0.88 to 0.20 | 0.79 to 0.24 | 0.178 to 0.085 | 0.235 to 0.085 | 0.039 to 0.041 | 3.27 to 1.56 | 1.10 to 0.09 |
| ss_hot | 1.01 to 0.25 | 0.86 to 0.30 | 0.063 to 0.034 | 0.104 to 0.046 | 0.027 to 0.036 | 2.66 to 1.43 | 1.08 to 0.14 |
| ss_cold | 1.02 to 0.11 | 0.81 to 0.34 | 0.068 to 0.041 | 0.110 to 0.054 | 0.028 to 0.039 | 2.68 to 1.38 | 0.99 to 0.17 |
| ff_cold | 0.18 to 0.15 | 0.53 to 0.24 | 0.320 to 0.048 | 0.341 to 0.079 | 0.065 to 0.041 | 3.99 to 1.70 | 1.08 to 0.08 |
| ss_lowrc_hot | 0.31 to 0.21 | 0.86 to 0.25 | 0.309 to 0.043 | 0.320 to 0.054 | 0.045 to 0.039 | 3.27 to 1.52 | 1.27 to 0.08 |

The VGA1 stage phase error before was compared by hand with the fit of ba26b8b on the before run's
records, and after it is the bench's own `vga1_stage_phase_error_deg`.

`model_try1` read 0.40 deg of spread error, 0.34 deg of phase error and 0.079 dB of step error at
tt. The model's smallest step is 0.084 to 0.106 dB after, its largest reflection unchanged at
-0.0056 to -0.0189 dB, and the S21 magnitude error over 2.0 to 2.9 GHz 0.07 to 0.14 dB (0.29 to
0.34 dB before). Values at their bound of zero in the new cards: gg_lna, gs_buf and gload at tt,
gg_lna, gs_buf and c_out_unit1 at ff_cold, gg_lna and gload at ss_lowrc_hot, none at ss_hot and
ss_cold. ca1 is 144 to 172 fF.

The planted faults are still caught. Run with `signoff run signoff/aquastep.toml --only faults -j 2
--out build/signoff/faults` on 2026-12-20 on commit 8eadef0 (23 minutes, faults check 5 of 5):

| Fault | Row that caught it | Figure over the five corners |
|---|---|---|
| both coils at ten times their values, IP | phase_spread | 17.1 to 24.7 deg |
| the same, model refitted | model_phase_spread | 17.2 to 24.8 deg |
| model code frozen at 31 | model_gain_error | 18.0 to 18.8 dB |
| model reads G0 and G1 exchanged | model_step_error | 0.200 to 0.274 dB |
| the same | model_step_min | -0.143 to -0.101 dB |

Its clean copy met all 26 rows of the specification, the model rows with the figures above.

Open points:
- VGA2 codes 1 to 3 (IP codes 4 to 15) read about 0.2 deg below the transistors at tt. VGA2's switch
  conductance strays up to 0.7% from its power law, and the largest stage phase error is now VGA2's,
  0.20 to 0.28 deg.
- The step error is 0.002 to 0.012 dB larger than before at tt, ss_hot and ss_cold, and smaller at
  ff_cold and ss_lowrc_hot.
- Mc's share at the output is taken as the switch units'. Only their product with Mc's conductance is
  seen, so this places the difference in Md's share rather than in Mc's.

## Drawn cores fit for silicon

The cores were reworked so that they survive their currents and their substrate: every bus, riser
and via sized from a table of DC currents against the kit's limits, a continuous tap ring with a
metal return from every MIM bottom plate, and every unit in a two-finger strip of the same diffusion
context. The notes below were run on 2026-12-20 on the reworked cores.

### Current density of the drawn cores (`make current-density`, 2026-12-20)
The layout script sizes every bus, riser and via from its table of DC currents with 20% of headroom,
against the average limits at a 90 C junction that it reads from the kit's technology LEF. The run
takes each conductor's current from the chain's operating point on the schematics
(`signoff sim signoff/aquastep.toml currents --schematic`) at the five locked corners and codes 0
and 31. Cuts are counted in the GDS. Every conductor is within its limit, and no current in the
layout's table lies below the simulated worst. Each line is the most loaded piece of its kind.

| Core | Conductor | Current (mA) | Worst at | Size | Density | Limit |
|---|---|---|---|---|---|---|
| VGA1 | out bus, metal2 | 3.13 | ss_lowrc_hot, code 31 | 1.35 um | 2.32 mA/um | 2.8 mA/um |
| VGA1 | A bus, metal2 | 3.37 | ss_lowrc_hot, code 31 | 1.46 um | 2.31 mA/um | 2.8 mA/um |
| VGA1 | vss bar, metal1 | 3.54 | ss_lowrc_hot, code 31 | 1.53 um | 2.31 mA/um | 2.8 mA/um |
| VGA1 | A riser, metal1 (two units) | 0.61 | ss_lowrc_hot, code 0 | 0.27 um | 2.25 mA/um | 2.8 mA/um |
| VGA1 | out riser, via1 and mcon | 0.30 | ss_lowrc_hot, code 0 | 2 cuts each | 0.152 mA/cut | 0.29 and 0.36 mA/cut |
| VGA1 | A riser, via1 | 0.61 | ss_lowrc_hot, code 0 | 4 cuts | 0.152 mA/cut | 0.29 mA/cut |
| VGA1 | vdump riser, via1 and mcon | 0.30 | ss_lowrc_hot, code 0 | 2 cuts each | 0.152 mA/cut | 0.29 and 0.36 mA/cut |
| VGA2 | vdump bus, metal2 | 2.88 | ss_lowrc_hot, code 0 | 1.25 um | 2.31 mA/um | 2.8 mA/um |
| VGA2 | A bus, metal2 | 3.29 | ss_lowrc_hot, code 31 | 1.42 um | 2.32 mA/um | 2.8 mA/um |
| VGA2 | out bus, metal2 | 1.83 | ss_lowrc_hot, code 31 | 0.80 um | 2.29 mA/um | 2.8 mA/um |
| VGA2 | vss bar, metal1 | 3.46 | ss_lowrc_hot, code 31 | 1.50 um | 2.31 mA/um | 2.8 mA/um |
| VGA2 | A riser, via1 and mcon | 0.26 | ss_lowrc_hot, code 0 | 4 cuts each | 0.065 mA/cut | 0.29 and 0.36 mA/cut |
| VGA2 | out riser, via1 and mcon | 0.13 | ss_lowrc_hot, code 0 | 1 cut each | 0.129 mA/cut | 0.29 and 0.36 mA/cut |
| both | transconductor column, via1 | 0.34 | ss_lowrc_hot, code 31 | 6 cuts | 0.056 mA/cut | 0.29 mA/cut |

ss_lowrc_hot is the worst corner for nearly every conductor, because the reference runs about 40%
high there. The widths are those the script records as it draws, and the check takes them from its
record rather than measuring them on the GDS. The transconductor's source current is judged on the
0.26 um metal2 at each column's via, although the inner columns now drop into one plate.

### Currents carried on li
The kit's LEF gives no limit for li1 or licon, so li runs are kept short. These DC currents still
cross li, at the worst corner of the run above:
- every unit's drain runs on li from its licons to the mcons at one end of its column: up to 6 um of
  li carrying 0.30 mA in VGA1 (out at the top, vdump at the bottom) and 1.7 um carrying 0.13 mA in
  VGA2;
- every source column crosses li only between its licons and the mcons beside them along the strip,
  0.61 mA per column at most in VGA1 and 0.26 mA in VGA2;
- the transconductor and the replica carry their currents on the generator's li under metal1 that
  covers each finger, with mcons along its whole width.
The tap ring, the dummies and the gate lines carry no DC current.

### Drawn cores: layout rules met while sizing the conductors
- Seen: DRC of the sized cores (`signoff run`, 2026-12-20) failed met1.2 where a VGA1 source riser
  passed a vdump via, LU.2 at the far end of VGA1's row, and met2.3b and m2.3ab at the
  transconductor's new source plate.
- Cause: a 0.27 um riser passed a via1 whose metal1 is 0.36 um wide at the 0.44 um pitch. VGA1's row
  grew by four strips, so its right end lay more than 15 um from the ring. Metal2 wider than 3 um
  needs 0.28 um to other metal2, and the plate lay 0.21 um from the input strap.
- Fix: a bus via keeps its metal1 to the cut's width and takes the wider enclosure at its ends. A
  p-tap beside the right dummy is tied to the dummy's plate. The plate covers the inner source
  columns, and the two end columns keep straps of their own.

### Drawn cores: partner fingers refused by LVS
- Seen: in the first two-finger row, a unit with no partner of its own group shared its source with
  a dummy finger whose diffusions were both on that source and whose gate pad was bridged to the
  unit's. `signoff run signoff/vga1.toml` (2026-12-20) failed LVS with "nfet_01v8_lvt: 7 in the
  layout, 4 in the schematic", the dummies' gates sitting on cas, g0i and g1i.
- Cause: LVS drops a dummy only when all its terminals are on one net. The dummy's gate cannot go to
  vss instead, because at the 0.44 um shared pitch a separate gate's end cap lies 0.20 um from the
  unit's gate pad (poly spacing 0.21 um), and the schematic does not list dummies.
- Fix: VGA2 pairs every unit with one of the same gate and source, its two Mc units with two Md
  units in the two centre strips. In VGA1 both G1 units, G0 and Md stand alone, each with its drain
  diffusion drawn on to the strip's length, so their sa and sb equal every other unit's (0.29 and
  0.73 um, measured on the GDS by `make stress`). Not met: these four units have no gate finger beside
  their drain, so their poly context still differs from that of the paired units.

### Drawn cores: every VGA1 unit in a strip of its own
This note supersedes "Drawn cores: partner fingers refused by LVS".
- Seen: in VGA1's row both G1 units, G0 and Md had no partner, so no gate finger stood beside their
  drain, while the Mc units sat in two-unit strips. Every finger of the row therefore did not share
  one diffusion context, although sa and sb were equal.
- Cause: a 6 um unit was one finger, and a strip pairs two fingers of one gate and source. With a
  single G0 and a single Md there is no second unit to pair them with, and a dummy partner cannot be
  drawn, for the reasons given in the superseded note.
- Fix: every VGA1 unit keeps W = 6 um, L = 0.15 um lvt, and is drawn as its own strip of two 3 um
  fingers sharing its source, with its drains outside (drain, gate, source, gate, drain). The 14
  strips are a diffusion gap apart, so every finger has a gate on its source side and faces another
  strip's drain or an end dummy on its drain side. The order is unchanged (Mc 4, G1, Md, Mc 2, G0,
  G1, Mc 4), and Mc and G1 stay centred on the row. In the schematic Mc becomes W = 60, nf = 20 and
  Md, Mg0_0, Mg1_0 and Mg1_1 become W = 6, nf = 2. The row is 21.3 um long instead of 14.1 um and
  the core 85.89 by 49.57 um instead of 52.80 um. The right tap's contact length is now taken from
  a whole number of cut pitches, because the 2.6 um contact of a 3 um finger broke licon.7.
  VGA2's extracted netlist and GDS come out the same as before.

Runs of 2026-12-20 on the final layout:
- `signoff run signoff/vga1.toml` and `signoff run signoff/vga2.toml` end in SIGNOFF PASS, and both
  of VGA2's planted faults are caught by LVS.
- `make stress` measures sa = 0.29 um and sb = 0.73 um on all 28 unit fingers of VGA1 and all 52 of
  VGA2. At tt the stress model moves VGA1's gain by -0.042 dB and each fine step by +0.1% to +0.2%.
- `make current-density` finds every conductor within its limit. The VGA1 risers of the current
  table now carry one unit's two fingers on a source column and one finger on a drain column.

| VGA1 stage spread (deg) | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|
| one-finger units (stage spread note) | 0.644 | 0.627 | 0.460 | 0.588 | 0.982 |
| two-finger strips | 0.630 | 0.618 | 0.459 | 0.568 | 0.989 |

| sp bench, `signoff sim ... sp --samples 0` | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|
| gain, before (dB) | 20.200 | 14.416 | 13.739 | 27.400 | 21.157 |
| gain, after (dB) | 20.194 | 14.457 | 13.738 | 27.263 | 21.134 |
| smallest step, before (dB) | 0.1114 | 0.1045 | 0.0986 | 0.1282 | 0.1040 |
| smallest step, after (dB) | 0.1112 | 0.1051 | 0.0991 | 0.1267 | 0.1048 |
| phase spread, before (deg) | 2.730 | 2.960 | 3.174 | 2.276 | 2.806 |
| phase spread, after (deg) | 2.706 | 2.943 | 3.167 | 2.278 | 2.818 |

S11 and S22 move by 0.003 dB or less. The smallest step with pin skew reads 0.1092 dB at ss_cold,
against 0.1085 dB before. The phase_spread_stretch row is still missed at ss_cold (3.167 deg against
at most 3), as it was before the change.

Open: Md and G0 are single units and stay 1.5 strips either side of the centre, so a linear gradient
still acts on them. The current-density check counts each VGA1 switch instance's whole current on
one finger, so it overstates the switch risers by a factor of two (0.471 mA on an S column that
carries 0.236 mA). The schematic's ad and as formulas assume sources outside, while the strips put
the drains outside; only the schematic-level runs see that difference.

### Drawn cores: li on VGA2's source columns
- Seen: in the RC design run (`make rc`, 2026-12-20), VGA2's stage at tt read 5.80 dB and a spread
  of 2.83 deg, against 6.89 dB and 1.01 deg on the capacitance-only view. Shorting the wire
  resistance of S alone gave back 0.74 dB, and of vss 0.57 dB.
- Cause: the 1.2 um units had li alone on their sources, with one mcon below the strip, which puts
  tens of ohms in series with every switch's source. S is the switches' common-gate input, so the
  resistance changes the switch branch's conductance and moves the compensation null.
- Fix: every source column keeps metal1 up the whole strip with mcons along it, as VGA1's did. The
  RC view then reads 6.23 dB and 0.99 deg at tt. The metal1 moves VGA2's capacitance-only spread at
  the corners (see the stage-spread note below), so LM2 must be swept again on these cores.

### Drawn cores: the planted layout fault stopped building
- Seen: `signoff run signoff/vga2.toml` (2026-12-20) reported that the build of
  vga_dump_source_on_s failed, which is no catch, because the layout script refused strip {md mc}.
- Cause: the script refused a strip whose two units have different sources, and the patch moves
  Md's source to S while VGA2's centre strips pair Md with Mc.
- Fix: the script checks only that a strip's units share a gate, which the bridged pads need, and
  the shared column takes the source of the strip's first unit. LVS judges the nets and catches the
  patch again. The patch itself is unchanged.

### Stress run (`make stress`, 2026-12-20)
The kit's extraction passes no sa or sb, so the stress model is off in the signed-off netlists.
`tools/stress_netlist.py` measures every unit gate's distance to both ends of its diffusion strip on
the GDS, finds 0.29 and 0.73 um for all 14 units of VGA1 and all 52 of VGA2, and writes a copy of
`signoff extract`'s netlist with those values on every unit. The stage bench then runs on the copy
(`benches/vga_stress.toml`) and on the signed-off view at tt.

| Stage, tt | Signed-off | With sa and sb | Change |
|---|---|---|---|
| VGA1 gain at code 3 (dB) | 21.484 | 21.440 | -0.044 |
| VGA1 steps at 2.44 GHz (dB) | 0.1538, 0.1297, 0.1155 | 0.1541, 0.1300, 0.1157 | +0.2% each |
| VGA1 phase spread (deg) | 0.644 | 0.649 | +0.005 |
| VGA2 gain at code 7 (dB) | 6.893 | 6.854 | -0.039 |
| VGA2 steps at 2.44 GHz (dB) | 8.696 falling to 0.620 | 8.699 falling to 0.621 | 0.0 to +0.1% |
| VGA2 phase spread (deg) | 1.056 | 1.027 | -0.028 |

With one diffusion context for every unit the stress model lowers every unit's current drive alike
(18% less drain current for one 6 um lvt unit at sa 0.29 and sb 0.73 um in a plain ngspice deck at tt,
VGS 0.7 V and VDS 1.0 V, 2026-12-20), and the transconductor sets
the current, so the steps move by 0.2% or less. The units' gates are contacted at one end only, and
no simulation holds their poly resistance.

### RC run (`make rc`, 2026-12-20)
Each core is extracted with wire resistance (`benches/vga_rc.toml`, a design run; the signed-off
view stays capacitance only), and the stage bench runs on it at tt. `tools/rc_short.py` then writes
copies with the wire resistance of one net set to 1 mohm, and the bench runs on each
(`benches/vga_rc_short.toml`). With every net shorted both cores return the capacitance-only
figures to 0.001 dB and 0.001 deg, so the difference is wire resistance alone. The first RC run of
the reworked VGA1 reproduced the earlier loss: 20.70 against 21.51 dB, and a spread of 0.90 against
0.64 deg.

| Run at tt | VGA1 gain (dB) | VGA1 spread (deg) | VGA2 gain (dB) | VGA2 spread (deg) |
|---|---|---|---|---|
| capacitance only (signed-off) | 21.484 | 0.644 | 6.893 | 1.056 |
| RC | 20.972 | 0.889 | 6.226 | 0.986 |
| RC, vss shorted | 21.206 | 0.840 | 6.431 | 0.883 |
| RC, in shorted | 21.154 | 0.854 | 6.437 | 0.872 |
| RC, A shorted | 21.088 | 0.749 | 5.997 | 0.881 |
| RC, S shorted | 20.995 | 0.920 | 6.718 | 1.087 |
| RC, cas shorted | 20.936 | 0.350 | 6.223 | 1.031 |
| RC, g0i or g2i shorted | 20.972 | 1.045 | 6.226 | 0.825 |
| RC, g1i or g3i shorted | 20.972 | 1.206 | 6.226 | 1.046 |
| RC, g4i shorted | | | 6.226 | 1.150 |
| RC, out, vdump, ib shorted one at a time | 20.94 to 21.00 | 0.886 to 0.898 | 6.19 to 6.26 | 0.94 to 0.99 |

Where the loss is:
- VGA1 loses 0.51 dB, of which vss carries 0.23 dB, the transconductor's gate (in) 0.18 dB and A
  0.12 dB. From the vss port, the transconductor's sources sit about 2.1 ohm away and its body about
  50 ohm away in the extracted mesh, which is a source degeneration of about 0.06 at its
  transconductance.
- VGA2 loses 0.67 dB, of which S carries 0.49 dB, vss 0.20 dB and in 0.21 dB. Shorting A lowers
  VGA2's gain by 0.23 dB, because A's resistance toward the dump units at the row's ends sends a
  little more of the signal to the cascodes.
- VGA1's spread rises by 0.25 deg. The cascode gate's resistance (cas) raises it by 0.54 deg, and the
  resistance of the pin gate lines lowers it by 0.16 to 0.32 deg. The unit gates are contacted at
  their top end only, 6 um of poly in VGA1, and the models hold no gate resistance.

What was done, each change checked by the RC run of the same day:
- the transconductor's gate pads are joined by a poly bar on both rows, so that every finger is
  driven from both ends (VGA1 loss from 0.81 to 0.66 dB together with the next item);
- the inner source columns drop into one metal2 plate that lands on the vss bar along its width;
- the vss pin sits on the bar under the transconductor, where the plate lands (VGA1 loss 0.51 dB);
- every source column keeps metal1 up its strip (see the note on li on VGA2's source columns).

Accepted: the rest of the loss, 0.51 dB in VGA1 and 0.67 dB in VGA2, and VGA1's 0.25 deg. The A
and S buses are fed from the core's left edge, where the coil's wires land, so S's resistance in
VGA2 grows toward the row's far end. A feed at the buses' centre or a wider S bus would recover most
of the 0.49 dB, but both move the capacitance at S on which LM2 is tuned, so neither was drawn.
Contacting the unit gates at both ends would need a second pad row under the strips, where the
source risers drop. Both remain open for the next drawing.

`make rc` was run again on 2026-12-20 on commit 6c74fd5, on the final cores (VGA1 in strips of its
own) with LM1 = 1.4 nH and LM2 = 0.575 nH, at tt:

| Run at tt | VGA1 gain (dB) | VGA1 spread (deg) | VGA2 gain (dB) | VGA2 spread (deg) |
|---|---|---|---|---|
| capacitance only (signed-off) | 21.481 | 0.586 | 6.890 | 0.966 |
| RC | 20.986 | 0.816 | 6.223 | 1.570 |
| RC, vss shorted | 21.209 | 0.788 | 6.427 | 1.458 |
| RC, in shorted | 21.171 | 0.786 | 6.433 | 1.446 |
| RC, A shorted | 21.067 | 0.668 | 5.995 | 1.064 |
| RC, S shorted | 21.023 | 0.867 | 6.714 | 1.695 |
| RC, cas shorted | 20.968 | 0.635 | 6.219 | 1.574 |

The losses are as before (0.50 dB in VGA1, 0.67 dB in VGA2). VGA2's spread is new: with LM2 at
0.575 nH the RC view reads 1.57 deg against 0.97 deg on the signed-off view, where at 0.75 nH the two
agreed. Shorting A's resistance alone gives back most of it (1.06 deg), so the resistance of VGA2's
A bus between the core's edge and the row moves the null that LM2 was chosen for on the
capacitance-only view. Not done here: the coils are still chosen on the capacitance-only view, which
is the signed-off one. A feed of A and S at the row's centre, or LM2 chosen on the RC view, is left
for the rework of the compensation.

### Stage spread after the rework for silicon (`signoff run`, 2026-12-20)
The reworked cores have buses and risers sized from the current table, two-finger strips, a
continuous metal1 tap ring (the generator's metal1 stops short of every corner), and a metal3
return from every MIM bottom plate: each plate's own strap joins a bar over the plates, a spine down
the ring's right side and a bar along the bottom, which lands on the vss bar at both ends. A
connectivity probe of the GDS on metal1 to metal3 and their vias alone, without li, finds every
bottom plate on the vss bar's net. Both `signoff run signoff/vga1.toml` and
`signoff run signoff/vga2.toml` end in SIGNOFF PASS, with both planted faults caught. The stage
row's spread in degrees, on the capacitance-only view:

| Core | View | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|---|
| VGA1 | cores before the rework | 0.660 | 0.649 | 0.478 | 0.595 | 1.005 |
| VGA1 | reworked | 0.644 | 0.627 | 0.460 | 0.588 | 0.982 |
| VGA2 | cores before the rework | 0.937 | 0.997 | 0.630 | 0.798 | 3.369 |
| VGA2 | reworked | 1.056 | 1.632 | 1.779 | 1.520 | 2.116 |

The cores before the rework were run from a clean export of the last commit. VGA1 hardly moves.
VGA2's spread moved once its source columns took metal1 (before that step it read 1.005, 1.026,
0.587, 0.754 and 3.435 deg), because the metal1 adds capacitance at S and A beside the out columns
and so moves the null that LM2 was chosen for. LM2 has not been swept again on these cores. In the
RC view, VGA2 reads 0.99, 1.44, 1.37, 0.49 and 3.06 deg at the same five corners.

## Fifth corner and crossed corners

The fifth locked corner, ss_lowrc_hot (ss, 1.7 V, 85 C, low R and C), pairs slow FETs with the low
resistor corner, where the reference runs highest. The notes below were run on 2026-12-20.

### Start-up guard blind at ss_lowrc_hot
- Seen: `signoff sim signoff/aquastep.toml sp startup --corner ss_lowrc_hot --samples 0` of
  2026-12-20 printed no start-up figure. The reference ended at 136.49 uA, 36% above the 100 uA
  design value, outside the guard's 30% window.
- Cause: the core runs near weak inversion, so its current goes as T/R. The low resistor corner at
  85 C lifts it well past any fixed window around the tt value, although the reference is healthy.
- Fix: the start-up deck carries a copy of the reference resistor (res_high_po, W 1 um, L 0.6 um) fed
  100 uA, and writes its voltage, its current and the circuit temperature. `meas/startup.py` takes R
  from them and expects I = n VT ln(K) / R with K = 4 and n = 1.6 (the tt run reads 1.62). The
  window is now 20% of that expected current. A test checks that the copy keeps the schematic's
  device and geometry.

The ratio of the final reference current to the expected one, from `signoff sim
benches/cross_corners.toml startup` over the 61 corners of `make cross-corners`, both ramps, on
2026-12-20 (the two ramps gave the same ratio at every corner):

| Corner | R read (ohm) | Reference (uA) | Actual over expected |
|---|---|---|---|
| tt | 574.6 | 100.97 | 1.011 |
| ss_hot | 653.9 | 99.48 | 0.950 |
| ss_cold | 634.7 | 72.13 | 1.027 |
| ff_cold | 494.9 | 101.17 | 1.123 |
| ss_lowrc_hot | 499.3 | 136.49 | 0.995 |

Over all 61 corners the ratio lies between 0.945 (sf, high R and C, 85 C, 1.7 V) and 1.129 (fs, low
R and C, -40 C, 1.9 V). It rises with the supply by about 4% from 1.7 to 1.9 V and falls with
temperature, because the core leaves weak inversion as VT shrinks. A 20% window keeps 7 points of
margin at the worst corner, and a 15% window would keep only 2, so we stopped at 20%. Every one of
the 122 runs printed settle_us, the largest being 0.0025 us at ss_cold with the 1 us ramp.

### Every bench at ss_lowrc_hot
`signoff sim signoff/aquastep.toml` with sp, stab, noise, loop, tran and startup at ss_lowrc_hot
(`--samples 0`), and `signoff sim` of the stage bench in `signoff/vga1.toml` and `signoff/vga2.toml`,
on 2026-12-20 on the final cores with LM1 = 1.4 nH and LM2 = 0.575 nH. The model bench was not run
here, and power and the 32-code transient are rows at tt alone.

| Row | Limit | ss_lowrc_hot |
|---|---|---|
| gain_max | at least 10 dB | 21.13 dB |
| gain_range | at least 12 dB | 18.48 dB |
| gain_step | at least 0.01 dB | 0.106 dB |
| gain_step_pin_skew | at least 0.01 dB | 0.112 dB |
| phase_spread | at most 6 deg | 3.36 deg |
| phase_spread_stretch | at most 3 deg | 3.36 deg, missed |
| s11 | at most -10 dB | -17.6 dB |
| s22 | at most -10 dB | -18.2 dB |
| noise_figure | at most 5.5 dB | 3.11 dB |
| rollet_k | above 1 | 1569 |
| rollet_delta | below 1 | 0.846 |
| reference_loop | at most 0.9 | 0.515 |
| startup, 1 us and 100 us ramps | at most 5 us | 0 us (reference at 0.995 of its equation) |
| function | at least 10 dB | 21.16 dB |
| stage_phase_spread, VGA1 | at most 6 deg | 0.96 deg |
| stage_phase_spread, VGA2 | at most 6 deg | 2.82 deg |

The IP draws 16.7 mA at its operating point there, 25% above the 13.3 mA budget and inside the
supply guard's window. Every row holds except the stretch, which is printed only. Before the cores
were redrawn and LM changed, the same benches gave the same picture (3.57 deg of spread, 3.11 dB of
noise figure, 21.19 dB of transient gain, 3.37 deg on VGA2's stage bench), apart from start-up,
which printed nothing until the guard followed the resistor.

### LM sweep on the final cores (`make lm-sweep`, both supply ends)
`make lm-sweep JOBS=2` of 2026-12-20, on the cores of the final `layout/vga.tcl` (VGA1 in two-finger
strips, metal1 on VGA2's source columns). The uncompensated bench with LM1 and LM2 set ran at the five
locked corners and the 56 crossed points of `benches/cross_corners.toml`, 61 corners in all. A coarse
grid came first, then LM2 in 25 pH steps about the coarse grid's best pair. Worst phase spread over
the 61 corners:

| LM1 (nH) | LM2 (nH) | Worst (deg) | Where |
|---|---|---|---|
| 0.6 | 0.5 | 3.797 | ss, low R and C, 85 C, 1.9 V |
| 0.6 | 0.7 | 4.346 | ff, high R and C, -40 C, 1.9 V |
| 0.6 | 0.9 | 5.486 | ff, high R and C, -40 C, 1.9 V |
| 0.6 | 1.1 | 6.621 | ff, high R and C, -40 C, 1.9 V |
| 1.0 | 0.5 | 3.768 | ss, low R and C, 85 C, 1.9 V |
| 1.0 | 0.7 | 4.273 | ff, high R and C, -40 C, 1.9 V |
| 1.0 | 0.9 | 5.413 | ff, high R and C, -40 C, 1.9 V |
| 1.0 | 1.1 | 6.548 | ff, high R and C, -40 C, 1.9 V |
| 1.4 | 0.4 | 4.075 | ss, low R and C, 85 C, 1.9 V |
| 1.4 | 0.45 | 3.908 | ss, low R and C, 85 C, 1.9 V |
| 1.4 | 0.5 | 3.741 | ss, low R and C, 85 C, 1.9 V |
| 1.4 | 0.525 | 3.657 | ss, low R and C, 85 C, 1.9 V |
| 1.4 | 0.55 | 3.573 | ss, low R and C, 85 C, 1.9 V |
| 1.4 | 0.575 | 3.526 | ff, high R and C, -40 C, 1.9 V |
| 1.4 | 0.6 | 3.669 | ff, high R and C, -40 C, 1.9 V |
| 1.4 | 0.7 | 4.241 | ff, high R and C, -40 C, 1.9 V |
| 1.4 | 0.9 | 5.381 | ff, high R and C, -40 C, 1.9 V |
| 1.4 | 1.1 | 6.515 | ff, high R and C, -40 C, 1.9 V |

The 0.425, 0.475 nH lines are left out; they lie on the same straight run as their neighbours. We
chose LM1 = 1.4 nH and LM2 = 0.575 nH, set in `spice/lm.spice`, with a worst case of 3.53 deg.

- The two ends of the null are the same two crossed points as on the first drawing, both at 1.9 V:
  ss FETs with low R and C at 85 C want a larger LM2, ff FETs with high R and C at -40 C a smaller
  one. The 1.9 V end is worse than 1.7 V at both, by 0.13 and 0.24 deg.
- The redrawn cores moved the null down, from 0.75 nH to 0.575 nH. At the old pair (1.0 and
  0.75 nH) the worst case on these cores would lie between the 0.7 and 0.9 nH lines, near 4.6 deg.
- LM1 lowers the worst case by about 0.03 deg for each 0.4 nH, so it matters little. We took the
  largest value of the grid because the rule is the smallest worst case, and kept it there rather
  than extend the grid.
- At the chosen pair the locked corners read 2.06 (tt), 2.58 (ss_hot), 2.52 (ss_cold), 1.31
  (ff_cold) and 3.36 deg (ss_lowrc_hot). The 3 degree stretch is therefore missed at ss_lowrc_hot
  and at six crossed points. LM2 = 0.7 nH would hold every locked corner under 3 deg (2.98 deg at
  ss_lowrc_hot) but leave 4.27 deg at the ff crossed point, so the stretch is not met by LM alone.
- The sweep took 36 minutes with 2 jobs (20 minutes for the 732 coarse runs, 14 for the 488 fine
  ones). With the target's 4 jobs it should take about 18 minutes on an idle machine. That was not
  run.

### Crossed corners at both supply ends (`make cross-corners`)
`benches/cross_corners.toml` now holds every FET corner (tt, ss, ff, sf and fs) with every R and C
corner, at -40 and 85 C and at 1.7 and 1.9 V, less the four points that are locked corners already.
With the five locked corners that makes 61 corners. `make cross-corners JOBS=2` of 2026-12-20, on
the final cores with LM1 = 1.4 nH and LM2 = 0.575 nH, prints the whole table with each corner's FET
corner, R and C, temperature and supply. The worst of each row:

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain_max | at least 10 dB | 13.67 dB | fs, high R and C, 85 C, 1.7 V |
| gain_range | at least 12 dB | 18.12 dB | ss, high R and C, -40 C, 1.9 V |
| gain_step | at least 0.01 dB | 0.097 dB | ss, low R and C, -40 C, 1.9 V |
| gain_step_pin_skew | at least 0.01 dB | 0.105 dB | ss, low R and C, -40 C, 1.9 V |
| phase_spread | at most 6 deg | 3.53 deg | ff, high R and C, -40 C, 1.9 V |
| s11 | at most -10 dB | -15.2 dB | ff_cold |
| s22 | at most -10 dB | -14.3 dB | ss_hot |

Every row of the specification holds at all 61 corners. The 3 degree stretch is missed at seven:

| Corner | FET | R and C | Temp (C) | VDD (V) | Spread (deg) |
|---|---|---|---|---|---|
| ff_rchigh_cold_1v9 | ff | high | -40 | 1.9 | 3.53 |
| ss_rclow_hot_1v9 | ss | low | 85 | 1.9 | 3.49 |
| ss_lowrc_hot | ss | low | 85 | 1.7 | 3.36 |
| ff_rchigh_cold_1v7 | ff | high | -40 | 1.7 | 3.29 |
| ff_rchigh_hot_1v9 | ff | high | 85 | 1.9 | 3.21 |
| ff_rchigh_hot_1v7 | ff | high | 85 | 1.7 | 3.08 |
| sf_rchigh_cold_1v9 | sf | high | -40 | 1.9 | 3.07 |

The higher supply widens the spread at both ends of the null by 0.1 to 0.25 deg. The sf and fs
points lie between the ss and ff ones, but they follow the PMOS corner more than the NMOS one: at
high R and C, -40 C and 1.9 V the spread reads 3.53 deg (ff), 3.07 (sf), 2.85 (tt), 2.64 (fs) and
2.59 deg (ss), and at low R and C, 85 C and 1.9 V it reads 3.49 deg (ss), 2.84 (fs), 2.65 (tt),
2.45 (sf) and 1.47 deg (ff). The reference's PMOS mirrors set every stage's current, which may
explain it; this was not followed further.

### Each block alone at the crossed corners
The shortest bench of each block ran once at the same 61 corners on 2026-12-20, on the final cores
with the new LM values. The stage benches ran from a configuration kept in build/ that includes
`signoff/vga1.toml` or `signoff/vga2.toml` and the corners of `benches/cross_corners.toml`; it is
not part of the project.

| Block | Bench | Result over the 61 corners |
|---|---|---|
| IP | sp | every row holds (table above) |
| reference | startup, both ramps | every run prints, settle_us at most 0.0025 us, reference at 0.945 to 1.129 of its equation |
| VGA1 | stage | stage_phase_spread 0.22 to 1.00 deg, smallest step 0.100 dB |
| VGA2 | stage | stage_phase_spread 0.49 to 2.82 deg, smallest step 0.601 dB |

No block stops working at any corner. The supply guards come close at one corner, ff with low R and
C at 85 C and 1.9 V: the IP draws 19.20 mA against the 19.95 mA top of its window (1.5 times
13.3 mA), and VGA1's stage bench 14.59 mA against 14.70 mA. A little more current there would make
those benches print no figure. We leave the windows as they are and record the margin here.

## Cores fed at their centre

Both cores were drawn again to answer the design review's findings on the fit for silicon (Design
review of the Aquastep plan, section "Review of the fit for silicon", V4 to V6 and its lesser
remarks). The notes below supersede the stress run and the RC run under "Drawn cores fit for
silicon" for today's drawing. Every run named here was made on 2026-12-20 on the working tree of
branch cores on 39b3b20. "End-fed" names the drawing of 39b3b20, run from a clean export of it with
today's `make rc` target and comparison script.

### What was drawn
- The transconductor and its replica share one row of 25 fingers of 5/0.15 um in one diffusion:
  an end dummy, ten transconductor fingers, a dummy with every terminal on vss, the replica, an off
  dummy, ten transconductor fingers and an end dummy. The replica sits at the row's centre, which
  is also the transconductor's centroid, and keeps the schematic's 20:1 ratio. The off dummy closes
  the replica's drain column, with its drain on ib and its gate and source on vss. LVS sees it as a real
  device, so both schematics gained `Mroff` (W 5 um, L 0.15 um, off) and nothing else.
- The row sits under the unit row's centre, with a p-tap strip beyond each end dummy. Every
  transconductor finger is contacted at both ends except the four next to a dummy's pad, its gate
  runs on one metal1 bar over the dummies' pads from the input's strap on the left and on metal3
  over its free source columns, and ib leaves on metal3 under the row to a strap right of it.
- The sources drop into one metal2 plate that lands on the vss bar along the row, and the vss port
  is on that plate on metal2, so every port but A and S is now on metal2.
- A and S are fed at the row's centre. Each bus spans its own columns on metal2 with metal3 along
  its whole length, and a metal4 strap of the bus's width runs from the port on the left edge to a
  via3 array at the centre. The A and S ports are therefore on metal4. Both buses are 2.0 um wide.
  vdump and out stay fed from the left edge.
- The cascode gate's track is 1.0 um wide with metal3 along it.
- VGA1's row is, by strips, Mc 4, G1, {Md, Mc}, G0, Mc, {Mc, Md}, G1, Mc 4. Md is split into two
  3 um fingers, each paired with half of an Mc unit in a strip either side of the centre, as VGA2
  pairs them. G0 stays one whole strip beside the centre. The stage table now names a strip's two
  fingers when they belong to different groups, and checks every group's finger count against its
  unit count, so a new count or width in the table draws without other edits.
- The cores are 85.89 by 52.06 um (VGA1) and 112.15 by 51.33 um (VGA2). Their pictures in
  `doc/img` were drawn again by `make layout-png`.

A replica four fingers from the row's end would match the mean of the transconductor's stress to
0.1% (a plain ngspice deck of the kit's model at tt with the drain at 0.9 V, not kept), but it would
sit about 3 um off the transconductor's centroid, so we kept the centre.

### Failures met and fixed
- Seen: in the first centre-fed drawing, `make rc` read the transconductor's gate (in) and vss
  costing 0.45 and 0.43 dB of VGA1's gain in the RC view, against 0.19 and 0.22 dB end-fed.
  Cause for the gate: it reached each half through one via1 and one via2 cut. Fix: the metal1 gate
  bar over the dummies' pads, a via stack over every free source column and the second contacts,
  after which the gate costs 0.33 dB. Not fixed: vss still costs 0.43 dB. Joining the two source
  plates under one port across the row did not move it, and we have not found where it lies.
- Seen: the second contacts on the transconductor's gate broke met1.2 64 times in each core. Cause:
  the kit's mcon helper paints its own metal1 enclosure, which came within 0.13 um of the source
  columns. Fix: the extra mcons are painted alone inside the gate's metal1 bar.
- Seen: the planted dump-source fault's text said every dump unit sat on S. Cause: a strip's shared
  column takes the source of its first finger, so in a {Mc, Md} strip the dump finger stays on A.
  Fix: the text now says that every strip that begins with a dump finger moves to S. Both planted
  faults were rebased onto the new files and are still caught by LVS.
- Seen: Magic's extraction of 30 um of 2 um metal3 over field reads 3.37 fF, where the wire
  estimate said 2.5 fF for the same wire. The A and S wires now leave the core on metal4, so the
  estimate was made again for 30 um of 2 um metal4 over field, which Magic's extraction of such a
  wire alone reads as 2.85 fF (ext2spice with cthresh 0). The floorplan's lengths are as
  before, because the ports stay on the left edge.

### Stress run (`make stress`)
`tools/stress_netlist.py` measures every gate's distance to both ends of its diffusion on the GDS
and writes a copy of the extracted netlist with sa and sb on every transistor that carries current.
The layout script records which device each finger belongs to, and the tool finds each extracted
transistor's device from its nets. Every unit finger of both cores measures 0.29 and 0.73 um. The
transconductor's fingers measure 0.79 to 5.11 um to their nearer end and 7.03 to 11.35 um to their
farther end, and the replica 6.07 um to both. The dummies whose terminals are all on vss carry no
current and keep their extracted lines. The stage bench runs on both views at tt, and a mirror
bench (`benches/vga1_mirror.sp`, `benches/vga2_mirror.sp`) reads the transconductor's DC current
as the core's vss current less its ib current, at the stage's highest code and at every locked
corner.

| Stage, tt | Signed-off | With sa and sb | Change |
|---|---|---|---|
| VGA1 stage bench supply (mA) | 9.658 | 9.604 | -0.054 |
| VGA1 transconductor (mA) | 2.694 | 2.639 | -2.0% |
| VGA1 transconductor over replica | 21.42 | 20.97 | -2.1% |
| VGA1 gain at code 3 (dB) | 21.346 | 21.248 | -0.098 |
| VGA1 steps at 2.44 GHz (dB) | 0.1568, 0.1330, 0.1188 | 0.1566, 0.1329, 0.1186 | -0.1% each |
| VGA1 phase spread (deg) | 0.630 | 0.631 | +0.001 |
| VGA2 stage bench supply (mA) | 9.209 | 9.160 | -0.049 |
| VGA2 transconductor (mA) | 2.626 | 2.574 | -2.0% |
| VGA2 transconductor over replica | 20.88 | 20.46 | -2.0% |
| VGA2 gain at code 7 (dB) | 6.775 | 6.678 | -0.097 |
| VGA2 steps at 2.44 GHz (dB) | 8.703 falling to 0.624 | 8.704 falling to 0.624 | 0.0% |
| VGA2 phase spread (deg) | 1.161 | 1.202 | +0.042 |

Each code's phase against the reference code moves by at most 0.002 deg in VGA1 and 0.062 deg in
VGA2 (code 0). The transconductor's current with sa and sb over its signed-off current is 0.980,
0.980, 0.972, 0.978 and 0.983 in VGA1 and 0.980, 0.980, 0.973, 0.979 and 0.983 in VGA2 at tt,
ss_hot, ss_cold, ff_cold and ss_lowrc_hot. The mirror ratio with stress therefore lies within 1.7 to
2.8% of the signed-off one, where the review found the lone replica 43 to 45% above it. The ratio
itself reads 21.4 in VGA1 and 20.9 in VGA2 rather than 20 at tt in both views, because the
transconductor's drain sits 0.13 and 0.08 V above the replica's (VGA1 reads 26.3 at ff_cold, with
0.31 V).

### RC run (`make rc`)
`make rc` runs the stage bench on the capacitance-only view and on the view extracted with wire
resistance at the five locked corners, and takes each code's phase against the reference code at
every frequency of the band, RC less capacitance-only. The table gives the largest magnitude, in
degrees, always at code 0. "Contacts shorted" is the RC view with every wire resistor that ends on a
transistor's source or drain set to 1 mohm, written by `tools/rc_short.py`.

| Core | Drawing | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|---|
| VGA1 | end-fed | 0.230 | 0.229 | 0.213 | 0.247 | 0.274 |
| VGA1 | attempt 1 | 0.221 | 0.231 | 0.220 | 0.278 | 0.275 |
| VGA1 | attempt 2 | 0.201 | 0.213 | 0.203 | 0.252 | 0.258 |
| VGA1 | attempt 3, today's | 0.197 | 0.205 | 0.196 | 0.244 | 0.249 |
| VGA1 | end-fed, contacts shorted | 0.061 | 0.067 | 0.060 | 0.083 | 0.083 |
| VGA1 | today's, contacts shorted | 0.054 | 0.075 | 0.063 | 0.081 | 0.103 |
| VGA2 | end-fed | 0.747 | 0.614 | 0.600 | 1.111 | 0.908 |
| VGA2 | attempt 1 | 0.980 | 0.823 | 0.829 | 1.426 | 1.189 |
| VGA2 | attempt 2 | 1.023 | 0.871 | 0.883 | 1.444 | 1.222 |
| VGA2 | attempt 3, today's | 0.985 | 0.822 | 0.843 | 1.393 | 1.174 |
| VGA2 | end-fed, contacts shorted | 0.191 | 0.203 | 0.173 | 0.275 | 0.266 |
| VGA2 | today's, contacts shorted | 0.201 | 0.266 | 0.215 | 0.278 | 0.311 |

The attempts:
1. A and S fed at the row's centre on metal3 straps from the left edge, with the transconductor
   and replica row, the taps and VGA1's split Md. Worst: VGA2 1.426 deg at ff_cold.
2. One vss plate with its port across the row, the gate bar over the dummies' pads, metal3 along
   the A and S buses with metal4 straps to the centre, 2.0 um buses and a 1.0 um cascode track
   with metal3 along it. Worst: VGA2 1.444 deg at ff_cold.
3. A second contact at the bare end of every transconductor finger. Worst: VGA2 1.392 deg at
   ff_cold, 1.393 deg after the metal4 wire estimate. This drawing stands.

The target of 0.3 deg is met in VGA1 (0.249 deg at ss_lowrc_hot) and missed in VGA2 (1.393 deg at
ff_cold).

Cause, net by net. At tt the one-net trace of VGA2 reads 0.985 deg with nothing shorted, 0.439 with
A shorted, 0.721 with in, 0.730 with vss, 0.775 with cas and 0.814 with out, and 1.205 with S
shorted. Those figures include each net's contacts. With only the contacts shorted it reads 0.201
deg, and the end-fed drawing 0.191 deg, so the bus resistance that the centre feed removes was never
the cause. The RC view puts each finger's contacts in series with its terminal, 185 ohm for each
licon on diffusion in the kit's Magic technology, which makes about 150 ohm between a 1.2 um unit's
source column and each of its fingers. Shorting the contacts of one net at a time by hand on the
same RC netlist at ff_cold put most of it on A (1.392 to 0.743 deg, the cascodes' sources) and vss
(to 1.008 deg, the transconductor's sources). That resistance degenerates every cascode alike, so
node A's conductance falls against its capacitance, most at code 0 where only Mc and Md conduct,
and we expect the effect to grow with the capacitance at A. The C-only netlists hold 52.0 fF of
wiring at A and 24.0 fF at S against 41.2 and 17.5 fF end-fed, and 6.5 fF from A to in against
3.3 fF. We take that to be why today's drawing reads more than the end-fed one although its routing
resistance is lower, but we have not shown it by a run.

Note that the kit's nfet_01v8_lvt model already carries rdsw = 103.65 ohm um of source and drain
resistance, so the RC view may count part of the contacts twice; we have not settled this. Not done: a drawing with less capacitance at A and S (narrower buses, no metal4 over
them, the gate feed further from A), which this analysis points to, because three attempts were
spent. LM was not chosen on the RC view.

### Current density (`make current-density`)
The run takes each conductor's current from the chain's operating point on the schematics at the
five locked corners and codes 0 and 31, and also scales every core device's current by the
transconductor's stressed over signed-off current from the mirror runs, keeping the replica's. The
signed-off view sets every worst, because the stressed transconductor runs 1.7 to 2.8% lower. Every
conductor is within its limit and below the layout's table. The most loaded lines:

| Core | Conductor | Current (mA) | Worst at | Size | Density | Limit |
|---|---|---|---|---|---|---|
| VGA1 | out bus, metal2 | 3.118 | ss_lowrc_hot, code 31 | 1.35 um | 2.309 mA/um | 2.8 mA/um |
| VGA1 | vss bar, metal1 | 3.529 | ss_lowrc_hot, code 31 | 1.53 um | 2.307 mA/um | 2.8 mA/um |
| VGA1 | A bus, metal2 | 3.360 | ss_lowrc_hot, code 31 | 2.00 um | 1.680 mA/um | 2.8 mA/um |
| VGA1 | out and vdump risers, via1 | 0.152 | ss_lowrc_hot, code 0 | 1 cut | 0.152 mA/cut | 0.29 mA/cut |
| VGA2 | vss bar, metal1 | 3.459 | ss_lowrc_hot, code 31 | 1.50 um | 2.306 mA/um | 2.8 mA/um |
| VGA2 | vdump bus, metal2 | 2.882 | ss_lowrc_hot, code 0 | 1.25 um | 2.306 mA/um | 2.8 mA/um |
| VGA2 | out bus, metal2 | 1.830 | ss_lowrc_hot, code 31 | 0.80 um | 2.288 mA/um | 2.8 mA/um |
| VGA2 | A and S metal4 straps | 1.706 | ff_cold, code 31 | 2.00 um | 0.853 mA/um | 6.8 mA/um |
| both | transconductor drain column, via1 | 0.336 | ss_lowrc_hot, code 31 | 6 cuts | 0.056 mA/cut | 0.29 mA/cut |

### G0's gradient error
G0's two fingers sit 0.725 um left of the centroid of VGA1's unit fingers, which is also the row's
centre (measured on the layout's finger record), against 2.175 um in the end-fed row. Md is now
centred and Mc's centroid lies 0.072 um right of the centre. Under a linear threshold gradient g
along the row, G0's threshold differs from the row's mean by 0.725 um times g, and its current by
gm/Id times that. One 6 um unit at its code-31 current of 0.189 mA (the chain's operating point at
tt from `make current-density`) has gm/Id = 10.8 per volt with its drawn sa and sb (a plain ngspice
operating point at tt, not kept). G0's share therefore moves by 0.0078% for each mV per 100 um of
gradient. G0's step (0.157 dB at 2.44 GHz) scales with its share, so it moves by about 1.2e-5 dB
for each mV per 100 um, a third of what the end-fed row gave. No figure for the process's gradient
is on this machine, so the estimate is given per unit of gradient.

### Stage spread (`signoff run`)
`signoff run signoff/vga1.toml` and `signoff run signoff/vga2.toml` end in SIGNOFF PASS, DRC and
LVS clean, and both planted faults of VGA2's configuration are caught by LVS. The stage row's
spread in degrees on the signed-off view:

| Core | Drawing | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|---|
| VGA1 | end-fed | 0.586 | 0.592 | 0.426 | 0.491 | 0.964 |
| VGA1 | today's | 0.630 | 0.626 | 0.456 | 0.537 | 1.031 |
| VGA2 | end-fed | 0.966 | 1.363 | 1.296 | 0.491 | 2.821 |
| VGA2 | today's | 1.161 | 1.411 | 1.310 | 0.385 | 3.107 |

The end-fed rows come from the capacitance-only runs of the end-fed `make rc`, with the 2.5 fF
wire estimate. The coils were not swept again on these cores. `signoff sim signoff/aquastep.toml sp
--corner tt --samples 0` reads 19.94 dB at code 31, a range of 18.52 dB, a smallest step of
0.115 dB, a spread of 2.10 deg, S11 of -23.5 dB and S22 of -18.4 dB.

## Compensation over the crossed corners

Each VGA stage's coil LM joins S to A, and its null balances the units' conductance against the
capacitance at S and A. With LM alone the worst spread over the 61 corners of `make cross-corners`
was 3.53 deg (LM1 = 1.4 nH, LM2 = 0.575 nH, "LM sweep on the final cores"), against the 3 degree
stretch. The two ends of the null were ss FETs with low R and C at 85 C and 1.9 V
(ss_rclow_hot_1v9) and ff FETs with high R and C at -40 C and 1.9 V (ff_rchigh_cold_1v9). The
attempts below were made on the end-fed cores. The third stands: 12 um VGA1 units and 1.4 um VGA2
units, which there held the spread to 2.94 deg at every one of the 61 corners with LM1 = 0.4 nH and
LM2 = 0.375 nH. On the cores fed at their centre the coils were chosen again, LM1 = 0.6 nH and
LM2 = 0.4 nH, and the worst point reads 3.07 deg ("Final cores and coils").

Every run below was made on 2026-12-20 from the working tree of branch comp on 39b3b20. Runs named
as kept in build/ used a configuration there that includes `signoff/vga1.toml`, `signoff/vga2.toml`
or `benches/cross_corners.toml` and the 61 corners. An attempt that had not been applied to the
project was simulated from copies of the netlists and of the stage table of `layout/vga.tcl` in
build/, drawn by the same script. These configurations are not part of the project.

### Diagnosis
The operating point of one unit of each kind at code 31, read on the schematics (`signoff sim ...
op --schematic` of a deck kept in build/ that instantiates the IP as the sp bench does):

| At code 31, before the change | tt | ss_rclow_hot_1v9 | ff_rchigh_cold_1v9 |
|---|---|---|---|
| Reference current into each VGA's replica (uA) | 125.7 | 176.2 | 91.8 |
| VGA2 transconductor current (mA) | 2.61 | 3.60 | 2.34 |
| VGA2 switch unit current (uA) | 49.7 | 66.6 | 47.0 |
| VGA2 switch unit VGS - VTH (V) and gm/ID (1/V) | 0.20, 8.5 | 0.29, 6.1 | 0.14, 10.5 |
| VGA2 switch unit g = gm + gmbs + gds (mS) | 0.478 | 0.455 | 0.557 |
| VGA2 switch unit C at its source, css + capbs (fF) | 0.91 | 0.99 | 0.81 |
| VGA2 switch unit g^2/C (mS^2/fF) | 0.252 | 0.208 | 0.382 |
| VGA2 Mc and Md unit g (mS) | 0.480, 0.482 | 0.460, 0.465 | 0.545, 0.536 |
| VGA1 unit g (mS) and C (fF) | 2.30, 4.53 | 2.22, 4.89 | 2.71, 4.12 |
| VGA2 transconductor drain junction capbd (fF) | 27.9 | 32.4 | 21.9 |
| Node A2 (V) | 0.91 | 0.90 | 1.06 |

The units do not follow the reference. From ff_rchigh_cold_1v9 to ss_rclow_hot_1v9 the reference
rises by 92% and a VGA2 unit's current by 42%, yet its conductance falls by 18%. The units sit in
strong inversion near velocity saturation (VGS - VTH of 0.14 to 0.29 V), so g follows mobility and
barely follows current. Their source capacitance rises by 22% at the slow, hot end, mostly in the
junction. g^2/C therefore falls 1.8 times from one end to the other in both stages, and the
transconductor's drain junction moves 1.5 times the same way.

VGA2 carries the motion. Swept alone on the extracted cores (stage benches from configurations kept
in build/, `--at lm2=0.2n,...,1.4n` and `--at lm1=0.2n,...,6n`), VGA2's smallest spread lies at
LM2 = 0.2 nH or below at ff_rchigh_cold_1v9 (1.03 deg), 0.6 nH at tt (0.88 deg) and 1.2 nH at
ss_rclow_hot_1v9 (0.72 deg). VGA1's spread moves by at most 0.27 deg over LM1 from 0.2 to 6 nH at
these three corners (0.94 to 1.15 deg at ss_rclow_hot_1v9). VGA1 has one dump unit, and the coil's
term grows with the units that leave A, so LM1 can do little there.

The null moves six times or more, far more than g^2/C alone explains. Code 0 sets VGA2's spread.
Read against code 7 with LM2 at 1 pH (node probes in a copy of VGA2's stage deck kept in build/),
code 0 lags at the output by 4.84 deg at ss_rclow_hot_1v9, 2.98 deg at tt and 1.10 deg at
ff_rchigh_cold_1v9.

| Code 0 against code 7, LM2 = 1 pH (deg) | tt | ss_rclow_hot_1v9 | ff_rchigh_cold_1v9 |
|---|---|---|---|
| VGA2's gate (Miller term on VGA1's tank) | -1.29 | -1.73 | -0.81 |
| node A against VGA2's gate | -3.49 | -4.48 | -2.61 |
| output against node A | +1.80 | +1.37 | +2.32 |
| LM2 from 1 pH to 0.575 nH, at the output | +2.68 | +2.42 | +3.24 |

The Miller term at VGA2's gate and node A's own term move by 2.1 and 1.7 times between the ends.
On the extracted core the output also leads node A by about 2.3 deg more than on the schematic, at
all three corners alike. We take it to be the out-to-S coupling left inside the units, which was not
separated further. It acts as a fixed part of the compensation and cancels about two thirds of the
schematic's lag at ff_rchigh_cold_1v9, whose null then falls near zero, but only about a third at
ss_rclow_hot_1v9.

### Attempts

| Attempt | LM1, LM2 (nH) | Worst of 61 corners | Other rows |
|---|---|---|---|
| none (start) | 1.4, 0.575 | 3.53 deg, ff_rchigh_cold_1v9 | all hold |
| 1. VGA2 bias 30% higher | 2.5, 0.525 | 3.59 deg, ss_rclow_hot_1v9 (60 corners) | no figure at ff_rclow_hot_1v9 |
| 2a. VGA2 units 2.4 um | 2.5, 0.1 | 2.73 deg, ss_rclow_hot_1v9 | pin-skew step -0.50 dB at ss_cold, coils at 1 and 0.17 nH |
| 2b. VGA2 units 2.0 um, VGA1 units 10 um | 1.0, 0.17 | 2.54 deg, ff_rchigh_hot_1v7 | pin-skew step -0.24 dB at ss_cold |
| 3. VGA2 units 1.4 um, VGA1 units 12 um | 0.4, 0.375 | 2.94 deg, ss_rclow_hot_1v9 | all hold |

Attempt 1 raised VGA2's current to test whether g follows the bias. The output device of the
reference that feeds VGA2 (M7) went from W = 25 to 32.5 um. The coils were narrowed at eight hard
corners and the best pair run over all 61 (uncomp bench, configuration kept in build/). The spread
did not improve, which agrees with the diagnosis, since more current raises the units' conductance
little. The IP then draws 19.96 mA at ff_rclow_hot_1v9, above the top of its 19.95 mA window, so
that corner prints no figure, and 13.68 mA at tt. Rejected.

Attempt 2 lowered the units' current density by their width at the same current. The
transconductor's capacitance, the most corner-dependent part at A, then weighs less against the
units' conductance. On VGA2's schematic stage bench the worst spread over seven hard corners, at the
best LM2 of each grid, fell from 3.58 deg with 1.2 um units to 1.81 deg with 3.6 um units, and rose
with narrower units. On the extracted cores, 2.4 um VGA2 units (2a) gave 2.73 deg over the 61 corners,
and 10 um VGA1 units with 2.0 um VGA2 units (2b) gave 2.54 deg. The second figure comes from the
uncomp bench over the 61 corners with LM1 = 1 nH and LM2 = 0.16 to 0.18 nH, run from the working
tree with those widths applied. Both broke the pin-skew row. With G3 to G0 at VDD + 20 mV and G4 at
VDD - 20 mV, a wider unit runs at a higher gm/ID, so the skew takes more current from G4 and the
step from code 15 to 16 falls below zero. Attempt 2b missed the row at 20 of the 61
corners (-0.39 dB at fs_rchigh_cold_1v7, `make cross-corners JOBS=3`) and at ss_cold. Both also
moved LM2 down to 0.1 to 0.17 nH, where the inductance of the wires to the coil, which no bench
holds, would be a sizeable part of LM2. Rejected.

Attempt 3 widens VGA1's units only as far as the phase needs and VGA2's only as far as the pin skew
allows. VGA1's width barely moves the pin-skew step (0.104 against 0.109 dB at ss_cold with 10 um
VGA1 units). VGA2's width was set from the pin-skew step at four cold corners with high R and C
(sp bench with the row's skew, coils at 1 and 0.17 nH, configurations kept in build/):

| VGA2 unit width (um) | 1.2 | 1.4 | 1.6 | 2.0 | 2.4 |
|---|---|---|---|---|---|
| smallest pin-skew step (dB) | 0.109 | 0.026 | -0.119 | -0.399 | -0.657 |

With 1.4 um VGA2 units, VGA1 at 8, 10, 12 and 14 um gave 3.18, 2.99, 2.94 and 2.98 deg at the best
point of a coarse coil grid over the six hardest corners. We took 12 um. The coils were narrowed on
those six corners with LM1 at 0.25, 0.4 and 0.55 nH and LM2 from 0.36 to 0.39 nH in 10 pH steps
(`signoff sim benches/cross_corners.toml uncomp`), and confirmed over all 61 with LM1 = 0.4 nH and
LM2 = 0.37, 0.375 and 0.38 nH (2.96, 2.94 and 2.97 deg). At 0.375 nH the two ends balance,
ss_rclow_hot_1v9 at 2.936 deg and ff_rchigh_cold_1v9 at 2.933 deg. The operating point of the new
units at those two corners gives a VGA1 unit g of 3.28 and 3.65 mS, so its ratio between the ends
went from 0.82 to 0.90. VGA2's 1.4 um unit keeps the ratio of the 1.2 um unit (0.82).

### The change in the project
- `layout/vga.tcl`, stage table: VGA1 unit 12.0 um (two 6 um fingers), VGA2 unit 1.4 um. Unit
  counts, fingers and the row order are unchanged.
- `xschem/vga1.sch`: Mc W = 120, nf = 20; Md, Mg0_0, Mg1_0 and Mg1_1 W = 12, nf = 2.
- `xschem/vga2.sch`: Mc W = 2.8, nf = 2; Md W = 30.8, nf = 22; every switch unit W = 1.4.
- `spice/lm.spice`: LM1 = 0.4 nH, LM2 = 0.375 nH on the end-fed cores, since chosen again on the
  cores fed at their centre (0.6 nH and 0.4 nH).

`signoff run signoff/vga1.toml` and `signoff run signoff/vga2.toml` end in SIGNOFF PASS, DRC and LVS
included, and both of VGA2's planted faults are caught. The cores measure 4515 um^2 (VGA1) and
5495 um^2 (VGA2).

### Rows with the change

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|---|
| gain_max (dB) | at least 10 | 20.15 | 14.18 | 13.48 | 27.97 | 21.53 |
| gain_range (dB) | at least 12 | 18.28 | 18.08 | 17.97 | 18.66 | 18.32 |
| gain_step (dB) | at least 0.01 | 0.099 | 0.087 | 0.086 | 0.113 | 0.090 |
| gain_step_pin_skew (dB) | at least 0.01 | 0.112 | 0.098 | 0.101 | 0.129 | 0.099 |
| phase_spread (deg) | at most 6, stretch 3 | 1.63 | 2.11 | 2.11 | 1.57 | 2.83 |
| phase_spread before, release run of bbe9357 (deg) | | 2.06 | 2.58 | 2.52 | 1.31 | 3.36 |
| noise_figure (dB) | at most 5.5 | 2.89 | 4.27 | 3.19 | 1.81 | 3.11 |
| s11 (dB) | at most -10 | -23.4 | -17.0 | -16.6 | -15.2 | -17.6 |
| s22 (dB) | at most -10 | -18.4 | -14.3 | -16.4 | -19.0 | -18.2 |
| rollet_k | above 1 | 1213 | 4259 | 3795 | 291 | 1536 |
| rollet_delta | below 1 | 0.809 | 0.755 | 0.767 | 0.859 | 0.846 |
| IP supply at the operating point (mA) | 6.65 to 19.95 | 13.22 | 12.54 | 9.04 | 15.01 | 16.80 |
| stage_phase_spread, VGA1 (deg) | at most 6 | 0.21 | 0.11 | 0.06 | 0.33 | 0.48 |
| stage_phase_spread, VGA2 (deg) | at most 6 | 1.14 | 1.32 | 1.17 | 0.44 | 2.76 |
| VGA2's smallest step less VGA1's range (dB) | at least 0.1 | 0.256 | 0.296 | 0.295 | 0.224 | 0.282 |

From `signoff sim signoff/aquastep.toml sp noise stab --corner tt,ss_hot,ss_cold,ff_cold,ss_lowrc_hot
--samples 0 -j 3` and `signoff sim signoff/vga1.toml stage` and `signoff/vga2.toml stage` at the
same corners. Every row holds, and the stretch is met at all five. Further runs of the same tree:
- Power at tt (`signoff sim signoff/aquastep.toml power --corner tt --samples 0`) is 24.06 mW,
  against 23.86 mW before. The wider units raise node A, and the transconductors then draw more
  (3% in VGA1 and 1% in VGA2 at tt).
- Mismatch at tt (`sp --corner tt --samples 30`) gives gain_step_mismatch 0.091 dB,
  phase_spread_mismatch 1.98 deg and gain_step_pin_skew_mismatch 0.105 dB.
- The uncompensated spread at tt (both coils at 1 pH) is 2.48 deg, against 3.49 deg before.
- `make cross-corners JOBS=3` holds every row at all 61 corners. gain_max is lowest at
  fs_rchigh_hot_1v7 (13.45 dB, 13.67 before), gain_step at ss_cold (0.086 dB, 0.097 before) and
  the pin-skew step at fs_rchigh_cold_1v7 (0.043 dB, 0.105 before). The IP draws 19.50 mA at
  ff_rclow_hot_1v9 (19.20 before).
- The stage benches over the 61 corners (configurations kept in build/) read 0.06 to 0.50 deg for
  VGA1 over 60 corners and 0.44 to 2.77 deg for VGA2, and VGA2's smallest step lies at least
  0.214 dB above VGA1's range. VGA1's stage bench draws 14.77 mA at ff_rclow_hot_1v9, above its
  14.70 mA window, so that corner prints no stage figure.
- `make design-run` finds every pin's MIM at least 64.9 times the gate capacitance of its units at
  code 31 (smallest on G1).
- `make rc` at tt reads 0.36 deg for VGA1 and 1.68 deg for VGA2 in the RC view, against 0.21 and
  1.14 deg on the capacitance-only view. The gap in VGA2 (0.54 deg) is the one the design review's
  V5 describes, and the coils are still chosen on the capacitance-only view.
- `make current-density` finds every conductor within the kit's limits (at most 2.36 mA/um on metal
  and 0.16 mA per cut), but the worst simulated currents now lie up to 1.5% above the layout's DC
  current table (VGA1's vss bar at 3.60 mA against 3.55 mA, VGA2's A bus at 3.32 mA against
  3.30 mA), so the target fails until that table is raised.

The items below were open on the end-fed cores and were then done on the final cores (next
section). Not run with the change: the start-up, loop, tran, tran_codes, linearity and model benches, noise
and stability at the crossed corners, mismatch away from tt, and the faults check of
`signoff/aquastep.toml`. The coil fault's patch still carries the old coil values and no longer
applies. With both coils at ten times the new values the uncompensated bench reads 15.6 to 23.1 deg
at the five corners, so a patch rebased to them would still fail phase_spread. The committed model
cards were fitted on the old cores and coils. The stage benches' copies of the neighbouring stage
(the VGA1 copy in VGA2's bench, the VGA2 copy in VGA1's bench) still hold the old unit widths.

The margin to the stretch is small, 0.06 deg at ss_rclow_hot_1v9 and ff_rchigh_cold_1v9. A VGA2
unit wider than 1.4 um would buy more phase but loses the pin-skew row first, so the next step on
this cause is a pin tolerance that allows a lower current density in VGA2, or a bias that holds
the units' conductance without raising the IP's current at ff_rclow_hot_1v9.

## Final cores and coils

The final cores are the drawing of "Cores fed at their centre" with the units of the third
compensation attempt: 12 um VGA1 units drawn as two 6 um fingers and 1.4 um VGA2 units. VGA1's core
grew to 85.89 by 55.10 um and VGA2's to 112.15 by 51.54 um. The stage benches' copies of the
neighbouring stage were given the same widths, and the layout's DC current table was raised to the
worst currents of `make current-density` on these cores. The runs below were made on 2026-12-20 on
the circuits of commit 1fa028e, which the release run of commit a9597c0 carries unchanged.

### Failures met and fixed
- Seen: after the units were widened, the stage benches still drove each core from copies of its
  neighbour with 6 um VGA1 and 1.2 um VGA2 units, and VGA1's copy in VGA2's bench had held nf = 10
  against the schematic's nf = 20 since before. Cause: the copies are kit-device lines written by
  hand in `benches/stage_vga1_copy.inc` and `benches/stage_vga2_copy.inc`. Fix: both copies carry
  the schematics' widths and finger counts.
- Seen: `make current-density` failed on the widened cores, with simulated currents up to 1.5% above
  the layout's DC current table (VGA1's vss bar at 3.60 mA against 3.55 mA). Cause: the wider units
  raise node A, and the transconductors then draw 1 to 3% more. Fix: the table was raised to the
  new worst currents and the cores drawn again; every conductor is within its limit.
- Seen: `make cross-blocks` stopped on VGA1's stage bench with "no value for stage_phase_spread",
  although 60 of its 61 runs had printed. Cause: signoff writes a row's values only when every run of
  it gave one, and one crossed point printed no figure (its supply guard). Fix: the table of the
  stage runs is read from each run's own printed figures (`tools/sweep_table.py --posts`), a run that
  printed none is listed with its last line, and the target fails after printing the table.
- Seen: the fine pass of `make lm-sweep` stepped LM2 alone, while on these cores LM1 moves the two
  ends of the null against each other by a few hundredths of a degree. Fix: the fine grid steps LM1
  by 0.2 nH either side as well, and includes the coarse grid's LM2.

### LM sweep on the final cores (`make lm-sweep`)
`make lm-sweep JOBS=6` ran the uncompensated bench with LM1 and LM2 set over the 61 corners, on a
coarse grid of LM1 at 0.2, 0.4 and 0.8 nH and LM2 from 0.2 to 0.6 nH. The fine pass was then run again
with the fine grid of commit 1fa028e, which steps LM1 by 0.2 nH either side of the coarse grid's
best pair as well as LM2 in 25 pH steps, because LM1 now trades the two ends of the null by a few
hundredths of a degree. The RC view of the IP (`benches/aquastep_rc.toml`, the uncompensated bench
with both cores extracted with wire resistance) ran at the five locked corners for the pairs near
the best.

| LM1 (nH) | LM2 (nH) | Worst of 61, capacitance only (deg) | Where | Worst of the locked corners, RC view (deg) |
|---|---|---|---|---|
| 0.4 | 0.375 | 3.180 | ss_rclow_hot_1v9 | |
| 0.4 | 0.4 | 3.083 | ss_rclow_hot_1v9 | 3.43 at ss_lowrc_hot |
| 0.4 | 0.425 | 3.169 | ff_rchigh_cold_1v9 | 3.34 at ss_lowrc_hot |
| 0.4 | 0.45 | 3.330 | ff_rchigh_cold_1v9 | 3.25 at ss_lowrc_hot |
| 0.4 | 0.5 | 3.652 | ff_rchigh_cold_1v9 | 3.07 at ss_lowrc_hot |
| 0.6 | 0.375 | 3.144 | ss_rclow_hot_1v9 | |
| 0.6 | 0.4 | 3.068 | ff_rchigh_cold_1v9 | 3.40 at ss_lowrc_hot |
| 0.6 | 0.425 | 3.229 | ff_rchigh_cold_1v9 | 3.31 at ss_lowrc_hot |
| 0.6 | 0.5 | 3.712 | ff_rchigh_cold_1v9 | 3.04 at ss_lowrc_hot |
| 0.8 | 0.4 | 3.127 | ff_rchigh_cold_1v9 | |

No pair holds both views within 3 deg. The RC view wants a larger LM2 at ss_lowrc_hot, because the
diffusion contacts that only it holds degenerate every unit and lower its conductance, and LM2 above
0.5 nH puts the capacitance-only view at 3.65 deg or more at ff_rchigh_cold_1v9. We chose LM1 =
0.6 nH and LM2 = 0.4 nH, the smallest worst case of the signed-off view, and list both misses in
`signoff/pending`. A pair chosen for the smaller of the two views' worst cases would sit near LM2 =
0.44 nH with about 3.3 deg in both, which trades 0.2 deg of the signed-off view for 0.1 deg of the RC
view. On the centre-fed cores the worst case is 0.13 deg above the 2.94 deg that the same units gave
on the end-fed ones, where the coils balanced at LM1 = 0.4 nH and LM2 = 0.375 nH.

The uncompensated bench (both coils at 1 pH) at the five locked corners
(`signoff sim signoff/aquastep.toml uncomp`) reads 2.66, 2.22, 1.69, 4.13 and 4.54 deg at tt, ss_hot,
ss_cold, ff_cold and ss_lowrc_hot, against 1.68, 2.18, 2.20, 1.51 and 2.93 deg with the coils. The
coils cost 0.5 deg at ss_cold, which is far from the worst case.

### Crossed corners (`make cross-corners`)
Every row of the specification holds at all 61 corners (the datasheet lists each corner). The worst
of each row:

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain_max | at least 10 dB | 13.19 dB | fs_rchigh_hot_1v7 |
| gain_range | at least 12 dB | 17.99 dB | ss_rchigh_cold_1v9 |
| gain_step | at least 0.01 dB | 0.088 dB | ss_rchigh_cold_1v9 |
| gain_step_pin_skew | at least 0.01 dB | 0.041 dB | fs_rchigh_cold_1v7 |
| phase_spread | at most 6 deg | 3.07 deg | ff_rchigh_cold_1v9 |
| s11 | at most -10 dB | -15.2 dB | ff_cold |
| s22 | at most -10 dB | -14.3 dB | ss_hot |

The 3 deg target is missed at two points, ff_rchigh_cold_1v9 (3.07 deg) and ss_rclow_hot_1v9
(3.05 deg), and met at every locked corner (2.93 deg at ss_lowrc_hot). The pin-skew step is the row
nearest its limit, as the attempts on the unit width predicted.

### Each block alone at the crossed corners (`make cross-blocks`)
`make cross-blocks JOBS=5` ran the shortest bench of each block at the same 61 corners: the
reference's start-up after both ramps in the IP, and each core's stage bench between its copied
neighbours (`benches/cross_corners_stage.toml`).

| Block | Bench | Over the 61 corners |
|---|---|---|
| IP | sp | every row holds (table above) |
| reference | startup, 1 us and 100 us ramps | all 122 runs print; settle_us at most 0.0021 us (ss_cold, 1 us ramp); reference at 0.945 to 1.129 of its equation |
| VGA1 | stage | 60 corners print: spread 0.07 to 0.51 deg, smallest step 0.089 dB |
| VGA2 | stage | spread 0.44 to 2.87 deg, smallest step 0.597 dB |

No block stops working at any corner. VGA1's stage bench prints no figure at ff_rclow_hot_1v9, because
its supply current there (14.85 mA) lies above the top of the bench's 4.90 to 14.70 mA guard window,
which is 1.5 times the stage bench's share of the current budget. The IP's own sp bench holds every
row at that corner with 19.5 mA against its 19.95 mA window top. The guard windows are left as they
are, and the point is listed in `signoff/pending`.

### RC views at the chosen coils (`make rc`, `make rc-ip`)
Each code's phase against the reference code, RC view less capacitance-only view, largest magnitude
over the band, always at code 0 (deg):

| Bench | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|
| VGA1 stage | 0.112 | 0.126 | 0.121 | 0.135 | 0.159 |
| VGA1 stage, contacts shorted | 0.031 | 0.050 | 0.044 | 0.050 | 0.080 |
| VGA2 stage | 0.684 | 0.555 | 0.554 | 1.025 | 0.856 |
| VGA2 stage, contacts shorted | 0.183 | 0.245 | 0.188 | 0.242 | 0.273 |
| IP (sp, 32 codes) | 0.709 | 0.813 | 0.817 | 0.377 | 0.530 |

VGA1 meets the 0.3 deg target and VGA2 misses it, as on the first centre-fed drawing, although the
1.4 um units brought VGA2's worst from 1.39 to 1.03 deg. With every wire resistor that ends on a
transistor's source or drain shorted (`tools/rc_short.py`, "contacts") VGA2 reads 0.27 deg, so the
rest lies in those resistors, which hold each finger's licon contacts (185 ohm each in the kit's
Magic technology) and the li between them and the first wire node. We expect no cure from the unit
width alone: a unit's conductance per um of width is set by its current density, and its contacts
per um of width by the licon pitch, so their product stays the same at any width of the same
density. That estimate was not run. The
kit's device model already holds some source and drain resistance (rdsw), so the RC view may count
part of the contacts twice; that is not settled here.

The IP in the RC view reads a spread of 1.54, 2.00, 1.90, 1.79 and 3.40 deg, and a gain at code 31 of
18.11, 12.49, 11.80, 25.58 and 19.73 dB, at tt, ss_hot, ss_cold, ff_cold and ss_lowrc_hot (1.68,
2.18, 2.20, 1.51 and 2.93 deg, and 19.90, 13.91, 13.23, 27.86 and 21.42 dB, on the signed-off
view). Every row of the specification that the sp bench judges would also hold on the RC view; the
3 deg target is missed there at ss_lowrc_hot.

### Stress run (`make stress`)
Every unit finger measures sa 0.29 um and sb 0.73 um on the GDS, the transconductor's fingers 0.79
to 5.11 um and 7.03 to 11.35 um, and the replica 6.07 um to both ends. The mirror benches read the
transconductor's DC current with and without the drawn sa and sb:

| Transconductor (mA), signed-off to stressed | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|
| VGA1 | 2.772 to 2.715 | 2.510 to 2.459 | 1.806 to 1.756 | 3.490 to 3.411 | 3.379 to 3.320 |
| VGA2 | 2.655 to 2.602 | 2.429 to 2.382 | 1.735 to 1.688 | 3.263 to 3.193 | 3.267 to 3.211 |

The stressed current lies 1.7 to 2.8% below the signed-off one in both cores, so the replica in the
transconductor's row holds the mirror ratio. At tt the stage benches move by -0.10 dB of gain in
both cores, by 0.1% or less in every step, and by -0.0004 deg (VGA1) and +0.031 deg (VGA2) of
spread; each code's phase moves by at most 0.049 deg.

### Current density (`make current-density`)
Every conductor is within the kit's limits and no table current lies below the simulated worst. The
signed-off view sets every worst. The most loaded conductors carry 2.33 mA/um against 2.8 mA/um
(the vss bars of both cores, VGA1's out bus and VGA2's vdump bus, all at ss_lowrc_hot), and the most
loaded via1 cut 0.158 mA against 0.29 mA (a VGA1 dump riser at ff_cold, code 0).

### Linearity (`make linearity`, tt)
On the final cores, with the bench of "Linearity" above:

| Code | Supply (mA) | Gain (dB) | Input P1dB (dBm) | Output P1dB (dBm) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0 | 13.22 | 2.467 | -32.34 | -30.87 | -30.98 | -60.59 |
| 15 | 13.32 | 17.061 | -32.83 | -16.76 | -30.07 | -59.77 |
| 31 | 13.37 | 20.804 | -33.43 | -13.63 | -29.74 | -60.24 |
