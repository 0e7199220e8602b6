# WALTZ

WALTZ is a duty-cycled, second-order delta-sigma modulator for the housekeeping channel of a battery
power-management chip. It is built from SKY130 1.8 V devices and simulated in ngspice 45. The loop is a
fully differential switched-capacitor CIFF structure (a1 = 0.7639, a2 = 0.4721) with a delaying first
integrator, a non-delaying second integrator, input feedforward to a passive adder and a tri-level
quantizer made of two StrongARM comparators. The first integrator uses a class-AB OTA: a folded-cascode
input with a low-threshold PMOS pair, a Monticelli-biased common-source output, Miller compensation and a
switched-capacitor CMFB. The second integrator uses the same OTA at a third of the current.

A static pin selects the speed. Fast mode clocks at 5.12 MHz for a 10 kHz band, economy mode at 1.28 MHz
for a 2.5 kHz band with the amplifier bias cut to a quarter, both at an oversampling ratio of 256.
Wake-up is part of the design. While EN is low the bias, the phases, the comparator strobe and the wake
counter are all stopped. When EN rises, RST holds each OTA's inputs at VCMI and its outputs at VCM for four
clocks, with the CMFB precharged and running, so the loop starts from a known state. The bitstream is used
from clock 16.

This release is the first cut of the whole circuit on transistors, as schematics. Every analog block is a
hand-written SPICE subcircuit, and the logic that runs during a conversion (phase generator, wake counter,
DAC driver, comparator latches) is built from sky130_fd_sc_hd cells at transistor level. Layout, the
real-number model and the decimator are not built yet; `signoff/pending` lists them.

```
 VINP/VINN --+--[ sc1 ]==[ ota1 ]-- x1 --+--[ sc2 ]==[ ota2 ]-- x2 --+
             |     ^   Cs1 2.5 pF         |   Cs2 0.5 pF             |
             |     |   Ci1 5 pF           |   Ci2 1 pF               |
             +-----|----------------------+--------------------------+--> [ adder ] --> [ comparator ] --> UP
             |     |                                                 +--> [ adder ] --> [ comparator ] --> DN
             |  [ dacdrv ] <--------------------------------------------------------------- UP, DN
 CLK --> [ clkgen ] --> P1, P2, early phases, strobe        EN --> [ wake ] --> RST
 EN, ECO --> [ bias ] --> ota bias currents, VCMI, VBCM
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | input | differential input, full scale ±0.9 V around 0.9 V |
| VREFP, VREFN, VCM | input | references, 1.35 V, 0.45 V and 0.9 V |
| CLK | input | 5.12 MHz (fast) or 1.28 MHz (economy); CLK high is phase 1 |
| EN | input | enable; low stops the modulator and clears its state |
| ECO | input | static speed select, high for economy |
| UP, DN | output | tri-level decision (+1, 0, -1), valid at the rising CLK edge |

## Cells

| Cell | File | Contents |
|---|---|---|
| bias | `cells/bias.spice` | constant-gm reference with a res_high_po resistor, start-up, power-down, ECO gating of three of four mirror units, VCMI and VBCM |
| ota1, ota2 | `cells/ota1.spice`, `cells/ota2.spice` | folded cascode with pfet_01v8_lvt pair, Monticelli class-AB output, Miller compensation with nulling resistors, switched-capacitor CMFB, reset switches |
| sc1 | `cells/sc1.spice` | Cs1 = 2.5 pF and Ci1 = 5 pF per side (cap_mim_m3_1), bottom-plate sampling, tri-level DAC switches |
| sc2 | `cells/sc2.spice` | Cs2 = 0.5 pF and Ci2 = 1 pF per side |
| adder | `cells/adder.spice` | passive capacitive sum u : x1 : x2 : threshold = 200 : 305.6 : 377.6 : 50 fF |
| comparator | `cells/comparator.spice` | StrongARM with an SR latch cleared while EN is low |
| dacdrv | `cells/dacdrv.spice` | break-before-make decode of UP and DN into the DAC switch gates |
| clkgen | `cells/clkgen.spice` | non-overlapping phases with early copies, comparator strobe, all held while EN is low |
| wake | `cells/wake.spice` | gated four-clock counter that holds RST after EN rises |
| int1, int2, waltz | `top/*.spice` | plain levels with estimated wire loads, included by the benches |

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, and names the run
that produced it. A `signoff sim` run is `signoff sim signoff/waltz.toml BENCH --corner CORNER`, and a
`spicerun` run is `tools/spicerun CORNER DECK PARAMS` (the same deck outside the sign-off). Both speeds are
given as fast / economy. The whole `signoff run` of this release's `.ci/run` gave the same figures for
every row that it runs at that corner.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| ota1 DC gain (dB) | ≥ 46 | 78.5 / 80.5 | 81.5 / 82.7 | 74.2 / 76.7 | signoff sim ota1_loop |
| ota1 loop phase margin (deg) | ≥ 55 | 78.0 / 67.2 | 82.5 / 63.5 | 75.6 / 68.6 | signoff sim ota1_loop |
| ota2 loop phase margin (deg) | ≥ 55 | 78.5 / 68.7 | 83.0 / 64.6 | 76.1 / 70.5 | signoff sim ota2_loop |
| first integrator settling, full-scale DAC step (ns) | ≤ 75 / ≤ 300 | 38.4 / 89.8 | 40.2 / 126.6 | 44.0 / 68.6 | signoff sim int1_settle |
| settling of a half-scale input into the zero level (ns) | none | 25.4 / 83.5 | 43.7 / 143.0 | 19.5 / 64.9 | signoff sim int1_settle |
| bias current after a supply ramp of 1 us and 100 us (uA) | ≥ 1 | 5.87 | 4.09 | 8.13 | signoff sim bias_startup |
| input offset, one sigma of 30 samples (mV) | reported | 3.07 | 2.88 | 3.21 | signoff sim offset (fast mode) |
| power-down current at 85 C, stretch (nA) | ≤ 200 | 90.8 / 89.6 | 15.3 / 14.7 | 563 / 562 | signoff sim powerdown |

The whole modulator runs from EN low through EN high to clock 176 with a half-scale DC input
(`tools/spicerun CORNER benches/modulator.sp eco=E din=0.5`, post script `benches/modulator_post.py`).
Supply current is averaged from clock 16 to clock 176. Common-mode errors are read 1 ns before a rising
CLK edge, at the end of phase 2.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bitstream mean, clocks 16 to 175 | 0.48 to 0.52 | 0.500 / 0.488 | 0.500 / 0.500 | 0.500 / 0.500 |
| wake-up (clocks) | ≤ 8 | 6 / 177 | 12 / 7 | 177 / 177 |
| supply current (mA) | ≤ 1.6 / ≤ 0.45 at tt | 0.717 / 0.208 | 0.446 / 0.129 | 1.039 / 0.303 |
| clocks with UP and DN both high | none | 0 / 0 | 0 / 0 | 1 / 0 |
| ota1 output common-mode error at clock 4, 8, 16 (mV), fast | 10 at clock 8 | -2.8, -3.3, -1.1 | -44.8, -11.5, -2.5 | -1.0, -4.9, -2.9 |
| ota2 input common-mode error at clock 4, 8, 16 (mV), economy | 10 at clock 8 | 0.0, -9.6, -11.2 | 0.0, -4.4, -5.3 | 0.0, -12.2, -12.1 |

The figures above are those of the modulator runs in the whole `signoff run` of this release's `.ci/run`,
and `tools/spicerun` runs the same deck outside the sign-off. With a negative half-scale input at tt
that run gave a mean of -0.500 in fast mode and -0.494 in economy, with supply currents of 0.717 and
0.207 mA.
Three samples with device mismatch at tt in fast mode gave means of 0.494 to 0.500.

The wake-up row is not met. In economy at tt the ota2 summing nodes settle 11 mV below VCMI. In fast mode
at ss_cold the ota1 outputs are held 45 mV below VCM during RST, so their common mode is still 11.5 mV off
at clock 8. At ff_hot the ota2 common mode settles 10 to 12 mV off in both speeds. In one clock of the
ff_hot fast run both comparators decided high together. The DAC driver then applies the zero level, so the
references are not shorted, and the count is printed for that reason.

The ff_hot power-down current misses the stretch limit. It is leakage of the low-threshold switches and
logic at 85 C, and it is listed in `signoff/pending`.

## Design-review records

The review of the plan is kept in `doc/design_review.rst`. The runs that its serious findings call for
gave these figures.

Switch on-resistance (R1), worst case over 0.45 to 1.35 V, from `make switches`, which runs
`benches/switch_ron.sp` at each corner and crossing:

| Switch (budget) | tt | ss_cold | ff_hot | ss_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| Cs1 bottom plate (1 kOhm) | 237 | 781 | 165 | 411 | 249 |
| Cs1 top plate, up to 0.7 V | 259 | 635 | 195 | 652 | 392 |
| Cs2 bottom plate (5 kOhm) | 963 | 3413 | 658 | 1680 | 997 |
| Cs2 top plate, up to 0.7 V | 1377 | 4073 | 969 | 3900 | 1912 |
| adder input (30 kOhm) | 4900 | 26792 | 3041 | 10250 | 4777 |

Amplifier output stage (R2), from `make amplifiers`, which runs `benches/ota_dc.sp` for twenty clocks after
reset and averages the last clock:

| Corner | ota1 output quiescent (uA) | ota1 floating devices' Vds (V) | ota2 output quiescent (uA) | ota2 floating devices' Vds (V) |
|---|---|---|---|---|
| tt | 86.9 | 0.61 | 29.9 | 0.61 |
| ss_cold | 44.3 | 0.27 | 15.1 | 0.27 |
| ff_hot | 134 | 0.92 | 46.9 | 0.92 |
| ss_hot | 77.1 | 0.45 | 25.9 | 0.47 |
| ff_hot_lowv | 114 | 0.59 | 39.8 | 0.60 |
| ss_cold_rlow | 54.1 | 0.25 | 18.7 | 0.25 |

The ota1 output current stays within a factor of 2 of tt at every corner (0.51 at ss_cold).

Adder weights (R7), from `make adder` at tt: x1 1.528, x2 1.888 and threshold 0.501 relative to u, against
a1/k1 = 1.528, a2/(k1 k2) = 1.888 and 1/2. The lower adder gives -0.501 for its threshold.

Settling and stability at the corners that bound them (R5): `signoff sim signoff/waltz.toml int1_settle
--corner ss_cold` gave 40.2 ns in fast mode and 126.6 ns in economy, and `signoff sim signoff/waltz.toml
ota1_loop --corner ff_hot` gave 75.6 and 68.6 degrees.

Run times (R6), for one run of one corner:

| Bench | Runs in a whole `signoff run` | Minutes per run |
|---|---|---|
| ota1_loop | 6 | under 0.1 |
| ota2_loop | 6 | under 0.1 |
| int1_settle | 6 | 1.8 to 2.0 |
| bias_startup | 6 | under 0.1 |
| modulator | 11 | 30.1 to 34.5 |
| powerdown | 3 | 1.4 to 1.6 |
| offset | 30 | under 0.1 |

These times come from the `.ci/run` of this release on a clean clone, with eight simulations side by side
on 8 cores. A modulator run alone or beside one other took 17 to 19 minutes with `tools/spicerun`. The
modulator bench is allowed 60 minutes, so that eight runs sharing the memory bandwidth stay clear of the
time-out.

## Departures from the plan

- The amplifiers run below the planned currents (ota1 tail 116 uA at tt, fast mode, printed by `signoff sim
  ota1_loop`, and output stage 87 uA a side at tt from `make amplifiers`), since the phase margins and the
  settling limits are met with them. The modulator draws 0.72 mA in fast mode at tt (modulator bench in
  the `.ci/run` of this release), against the 1.0 mA of the plan's budget.
- The loop benches close the CMFB control node through 1 GOhm instead of 1 TOhm. At 85 C a few pA of
  junction leakage on that node, times 1 TOhm, pulled the output common mode to the rail. The node carries
  common mode only, so the differential loop gain is unchanged. The summing nodes keep their 1 TOhm
  closures, and the printed input common mode shows their leakage (-156 mV at ff_hot, from `signoff sim
  ota1_loop --corner ff_hot`).
- The offset bench closes its follower loop through 1 MOhm, for the same reason.
- The loop benches set gmin to 1e-15 S, because the default 1 pS across each off switch is as large as
  the 1 TOhm closure.
- Every deck that holds a comparator uses Gear integration, as `doc/failures.md` explains. The modulator
  deck also loosens the relative tolerance to 0.2% to shorten its run. Its effect on the mean has not been
  measured against a run at the default tolerance.

## Sign-off and tests

The project needs the `signoff` command, which judges every row of the specification from the benches
in `signoff/waltz.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Until every part is
built the verdict is SIGNOFF OPEN, and `signoff/pending` lists each row, part and fault that is still open,
with its reason.

| Command | Does |
|---|---|
| `make test` | unit tests of the modulator post script, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make run` | the whole modulator at tt, fast mode, half scale, with its figures |
| `make review` | the switch, amplifier, adder and logic benches at the corners and crossings |
| `.ci/run` | what CI runs on a clean clone: installs what is missing, then `make test` |

The tools are ngspice 45, the sky130A PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`.
A whole `.ci/run` on a clean clone took 64 minutes (3836 s) on 8 cores, almost all of it in the 11
whole-modulator transients, and ended with SIGNOFF OPEN. That is twice the 30 minutes that CI aims at, and
it is not brought down yet. The planted fault took 6 s of it.

One planted fault is in `tests/faults/`, and `signoff run` applies it to a copy of the project. In
`startup_on_wrong_gate.patch` the start-up device pulls the NMOS gate line down in place of the PMOS gate
line, so the reference stays in its zero-current state (0.46 pA after a 1 us ramp at tt, from `tools/spicerun
tt benches/bias_startup.sp ramp_us=1` on the patched copy), and the bias_startup row must fail. The fault that
moves a model figure, the layout fault and the logic fault are not written yet and stand in `signoff/pending`.

Design failures met on the way, with their causes and fixes, are in `doc/failures.md`.
