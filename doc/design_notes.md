# Design notes

These notes keep each design failure met on the way to the first cut, with its cause and fix, and
the recorded results of the design runs that are make targets rather than CI rows.

The figures in the failure notes come from prototype runs: plain ngspice at tt (and at the four
corners where a note says so) on a hand-written netlist of the same cells before they were drawn in
xschem, with the same kit models, coil model and bench network. The recorded design runs at the end
were made on the schematic netlists on 2026-12-19.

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

## Recorded design runs

### LM sweep (`make lm-sweep`, tt)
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
1.0 nH coil is kept. The design values are LM1 = 1.0 nH and LM2 = 1.0 nH.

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
