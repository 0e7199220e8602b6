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
clocks, with the CMFB precharged and running, so the loop starts from a known state. The comparator strobe
is enabled from the wake counter's second stage, so the first decision follows a complete phase 2 and a
complete phase 1 wherever EN rises in the clock. The bitstream is used from clock 16.

In this release the first-integrator core (ota1, sc1 and their assembly int1) is drawn, and every row that
holds it is simulated from Magic's extraction of the drawn cells. The other analog blocks are hand-written
SPICE subcircuits simulated as schematics with junction areas and estimated wire loads. The logic that runs
during a conversion (phase generator, wake counter, DAC driver, comparator latches) is built from the
project's own sized inverters, RC delay stages and a few sky130_fd_sc_hd gates and flip-flops at transistor
level. A real-number SystemVerilog model of the loop (`model/`) takes its parameters from block simulations at
each corner and gives the SNDR, and a sinc3 decimator (`rtl/`) turns the bitstream into 26-bit words; it is
taken through the OpenROAD flow with sky130_fd_sc_hd. `doc/datasheet.md` is the datasheet.

```
 VINP/VINN --+--[ sc1 ]==[ ota1 ]-- x1 --+--[ sc2 ]==[ ota2 ]-- x2 --+
             |     ^   Cs1 2.5 pF         |   Cs2 0.5 pF             |
             |     |   Ci1 5 pF           |   Ci2 1 pF               |
             +-----|----------------------+--------------------------+--> [ adder ] --> [ comparator ] --> UP
             |     |                                                 +--> [ adder ] --> [ comparator ] --> DN
             |  [ dacdrv ] <--------------------------------------------------------------- UP, DN
 CLK --> [ clkgen ] --> P1, P2, early phases, strobe        EN --> [ wake ] --> RST, READY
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
| bias | `cells/bias.spice` | constant-gm reference with a res_high_po resistor, start-up, power-down, ECO gating of three of four mirror units, VCMI follower with a 48 uA sink, VBCM |
| ota1, ota2 | `cells/ota1.spice`, `cells/ota2.spice` | folded cascode with pfet_01v8_lvt pair, Monticelli class-AB output, Miller compensation with nulling resistors, switched-capacitor CMFB with 100 fF sense and refresh capacitors, reset switches |
| sc1 | `cells/sc1.spice` | Cs1 = 2.5 pF and Ci1 = 5 pF per side (cap_mim_m3_1), bottom-plate sampling, tri-level DAC switches |
| sc2 | `cells/sc2.spice` | Cs2 = 0.5 pF and Ci2 = 1 pF per side, half-width dummy switches on the top plates and summing nodes |
| adder | `cells/adder.spice` | passive capacitive sum u : x1 : x2 : threshold = 200 : 305.6 : 377.6 : 50 fF |
| comparator | `cells/comparator.spice` | StrongARM with an SR latch cleared while EN is low |
| dacdrv | `cells/dacdrv.spice` | break-before-make decode of UP and DN into the DAC switch gates, own drivers |
| clkgen | `cells/clkgen.spice` | non-overlapping phases with early copies from RC delay stages, own drivers, comparator strobe held until READY, all held while EN is low |
| wake | `cells/wake.spice` | gated four-clock counter that holds RST after EN rises and raises READY at its second stage |
| int1 | `top/int1.spice` | ota1 and sc1, drawn as one cell |
| int2, waltz | `top/*.spice` | plain levels with estimated wire loads, included by the benches |

## Layout

ota1, sc1 and int1 are drawn by the Magic scripts in `layout/`, one a cell, from the kit's device
generators. Each script reads the device sizes from the cell's SPICE file when it runs, places the devices
and draws explicit wires, so a change of size is taken up by running it again. `make layout` builds them
into `build/layout/`, and `make plots` draws `doc/int1_layout.png` from the built int1.

![int1](doc/int1_layout.png)

| Cell | Floorplan |
|---|---|
| ota1 | input pair as a common-centroid quad (ABAB over BABA, so that each row is its own mirror image with the two devices exchanged) with a dummy at each end in one n-well tied to TAIL; folding sinks, cascodes, top sources and class-AB devices as mirrored halves, the interdigitated pairs with their drain bars exchanged at the centre; every row a mirror image from its ends inwards; two nets at mirror-image places in every row are a pair, whose trunks share a lane west and east and whose tracks run as mirror images in the lowest lanes of a channel under a VSS shield (a pair whose tracks cross the centre line takes two lanes below a shield of its own); every other net has a trunk on each side; Miller capacitors and nulling resistors beside the output devices; CMFB capacitors and switches at the far end; PMOS bodies on VDD, TAIL, AP, AN and RP in wells of their own; phase lines in their own lanes with supply tracks between them and the signal lanes |
| sc1 | Cs1 (4 units a side) and Ci1 (8 units a side) in one array of 625 fF units about a common centre with a ring of 32 dummy units on VSS, the east half the west half's mirror image with p and n exchanged for Ci1; top plates on the summing and sampling nodes; switches in one row below the buses; buses between two VSS shields, every plate strap and switch riser crossing all of them; top_p and top_n wells of their own |
| int1 | sc1 turned a quarter and placed above ota1, with sp and sn, OUTP and OUTN on mirror-image metal4 tracks through a 10 um channel, and VDD, VSS, VCMI and VCM taken from both sides of ota1 on tracks across its whole width |

`signoff run signoff/int1.toml` judges the drawn core: Magic and KLayout DRC, netgen LVS, extraction and
the row `ota1_pm` on the bench `int1_drawn`, which holds ota1 and sc1 alone with the bias cell's current,
VCMI and VBCM at each corner and speed (taken from the `ota1_loop` runs and keyed on temperature) and Cs2 as
kit MIM capacitors. The figures below are from `signoff run signoff/int1.toml` on this layout.

| Cell | Area (um2) | DRC (Magic, KLayout) | LVS |
|---|---|---|---|
| ota1 | 33391 | 0, 0 | 99 devices, 16 ports match |
| sc1 | 37468 | 0, 0 | 48 devices, 24 ports match |
| int1 | 85711 | 0, 0 | 147 devices, 28 ports match |

Wiring capacitance of the extracted int1 (`signoff extract signoff/int1.toml int1`, capacitors summed per
net) is 387 fF on sp and on sn and 578 fF on each output. About 31 fF of each Ci1 unit is Magic's
count of metal4 over metal3 under the MIM top plate, which the MIM model already holds: 246 fF of sp's
387 fF, and 246 + 43 + 5 fF of an output's 578 fF under Ci1, the Miller and the CMFB sense capacitors.
`python3 tools/net_symmetry.py build/extracted/int1.spice` prints each pair's summed capacitance and the
sense node's coupling to the two outputs; the unit tests hold them within 2 fF and 1 fF. The schematic
estimate that the layout replaces was 25 fF on each summing node and 105 fF on each output. Magic extracts
one device per finger, 444 devices in int1 against 147 in the schematic; the finger-merged copy that
the modulator runs simulate holds 147 again (Simulation cost).

The four rows of `waltz` that read the drawn cells, extracted against schematic, fast / economy. The
extracted columns are the `signoff run` of `.ci/run` on this release (finger-merged netlist, see
Simulation cost); `int1_drawn` is from the same run of `signoff/int1.toml` (Magic's netlist); the
schematic columns are `tools/spicerun CORNER benches/ota1_loop.sp` and `benches/int1_settle.sp` with
`eco=0` and `eco=1` on the same cells, run outside CI in a separate working copy, where int1 carries no wire
load:

| Corner | ota1 gain (dB), extracted | schematic | ota1 PM (deg), extracted | `int1_drawn` | schematic | settling (ns), extracted | schematic |
|---|---|---|---|---|---|---|---|
| tt | 78.5 / 80.8 | 78.5 / 80.7 | 74.4 / 66.0 | 74.2 / 66.1 | 78.9 / 69.2 | 45.6 / 97.4 | 36.4 / 67.6 |
| ss_cold | 81.5 / 82.8 | 81.4 / 82.6 | 77.7 / 61.2 | 76.3 / 60.8 | 83.0 / 64.5 | 44.7 / 140.9 | 38.9 / 124.8 |
| ff_hot | 74.0 / 77.0 | 74.2 / 77.2 | 72.5 / 67.7 | 72.4 / 67.9 | 76.7 / 70.9 | 50.8 / 190.8 | 42.2 / 50.2 |

The drawn wiring costs 3 to 5.3 degrees of phase margin and 6 to 30 ns of settling, and 141 ns in economy at
ff_hot, where the extracted step's tail runs along the 0.05% band (Results); the gain does not move.
`ota1_loop` and `int1_drawn` on the extracted cells lie within 1.4 degrees of each other. The status column
of signoff's table reads "met on the schematic" for these rows, because each of their benches also holds
cells that are not drawn (the bias cell and the next stage in both, and the logic and comparators in
`int1_settle`); ota1 and sc1 in them are the extracted netlists.

## Results

The figures in this section come from the `signoff run` of `.ci/run` on a clean clone of this release
(SIGNOFF PASS for int1, SIGNOFF OPEN for waltz), unless a row names another run. ota1, sc1 and int1 are
simulated from their extracted netlists (Magic's, capacitance only, with fingers merged) and every other
block from its schematic with junction areas and estimated wire loads. Both speeds are given as fast / economy.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota1 DC gain (dB), extracted | ≥ 46 | 78.5 / 80.8 | 81.5 / 82.8 | 74.0 / 77.0 |
| ota1 loop phase margin (deg), extracted | ≥ 55 | 74.4 / 66.0 | 77.7 / 61.2 | 72.5 / 67.7 |
| ota2 loop phase margin (deg) | ≥ 55 | 76.6 / 67.4 | 80.9 / 63.2 | 74.4 / 69.3 |
| first integrator settling, full-scale DAC step (ns), extracted | ≤ 75 / ≤ 300 | 45.6 / 97.4 | 44.7 / 140.9 | 50.8 / 190.8 |
| error left at the end of that phase (% of the step) | none | 0.0085 / 0.0006 | 0.031 / 0.0024 | 0.011 / 0.014 |
| settling of a half-scale input into the zero level (ns) | none | 34.4 / 90.7 | 84.1 / 163.1 | 32.3 / 67.4 |
| bias current after a supply ramp of 1 us and 100 us (uA) | ≥ 1 | 5.87 | 4.10 | 8.13 |
| wake-up (clocks) | ≤ 8 | 176 / 176 | 6 / 162 | 177 / 176 |
| bitstream mean, clocks 16 to 175, din 0.5 | 0.48 to 0.52 | 0.500 / 0.500 | 0.506 / 0.506 | 0.500 / 0.506 |
| bitstream mean, din -0.5 | -0.52 to -0.48 | -0.500 / -0.494 | | |
| bitstream mean with mismatch, 3 seeds, fast | 0.48 to 0.52 | 0.500, 0.494, 0.500 | | |
| supply current (mA) | ≤ 1.6 / ≤ 0.45 | 0.760 / 0.221 | 0.473 / 0.137 | 1.103 / 0.324 |
| clocks with UP and DN both high, from clock 1 | none | 0 / 0 | 0 / 0 | 0 / 0 |
| SNDR at -6 dBFS on the model (dB) | ≥ 84 | 81.5 / 83.5 | 83.8 / 85.5 | 79.8 / 82.0 |
| model against transistors, x1 over clocks 16 to 63 (% of peak) | ≤ 5 | 0.57 / 0.64 | 0.36 / 0.36 | 0.41 / 0.36 |
| decimator bench: wrong words / unknown outputs after reset | 0 / 0 | 0 / 0 | | |
| decimator flow: routing violations, worst setup and hold slack over four corners (ns) | 0, ≥ 0, ≥ 0 | 0, 76.79, 0.210 | | |
| input offset, one sigma of 30 samples (mV), fast | reported | 6.74 | | |
| SNDR on the model, stretch (dB) | ≥ 90 | 81.5 / 83.5 | 83.8 / 85.5 | 79.8 / 82.0 |
| power-down current at 85 C, stretch (nA) | ≤ 200 | 103 / 102 | 17.0 / 16.3 | 667 / 666 |
| area of int1 (um2) | reported | 76641 | | |

Settling is timed against the value that the same step reaches in a phase four times longer, run first in
the same deck, and a step still outside the 0.05% band at the end of its phase reads as the whole phase.

With the low-threshold folding sinks of this release, economy settling at ff_hot went from 78.0 to 190.8 ns,
while the error left at the end of the phase stayed at 0.014%: the step's tail now runs along the 0.05% band
and leaves it late. The SNDR row is met only at ss_cold in economy. The first integrator's noise is the cause
(Loop model, and `doc/failures.md`, First-integrator noise), and the row stands in `signoff/pending`.

## Wake-up

The whole modulator runs from EN low through EN high to clock 176 (`benches/modulator.sp`, figures from
`benches/modulator_post.py`). Common modes are read 1 ns before a rising CLK edge, at the end of phase 2,
and the static value is their mean over the last 8 clocks. Wake-up is the first clock from which the bias
is within 2% of its final value and the four common modes within 10 mV, up to the end of the run.

Common-mode errors in mV at clock 8 / static, extracted core, from the `.ci/run` above:

| Case | ota1 input | ota1 output | ota2 input | ota2 output | Wake-up |
|---|---|---|---|---|---|
| tt, fast | 3.8 / -0.2 | -1.0 / -5.2 | 6.4 / 4.7 | 2.3 / 2.3 | 176 |
| tt, economy | 4.4 / 0.1 | 1.7 / -2.2 | 3.8 / 1.1 | 0.7 / 0.5 | 176 |
| ss_cold, fast | -3.1 / 0.2 | -4.4 / -1.0 | -2.2 / 0.8 | 7.7 / 7.6 | 6 |
| ss_cold, economy | -3.0 / 0.1 | -1.2 / 1.0 | -4.5 / -1.5 | 7.2 / 7.2 | 162 |
| ff_hot, fast | 5.0 / 0.4 | -2.9 / -7.4 | 9.8 / 8.5 | -4.5 / -4.5 | 177 |
| ff_hot, economy | 5.8 / 0.2 | 3.0 / -1.2 | 3.6 / 0.8 | -8.2 / -8.1 | 176 |

The three tt runs with mismatch in the same `.ci/run` (fast, half scale) end with the ota1 output at
-11.8, -10.6 and 12.8 mV and the ota2 output at -28.9, 14.5 and 8.5 mV, static, and wake in none of 176
clocks (Mismatch below).

The wake-up row is not met on the extracted core. From clock 5 on, the largest common-mode error in the eight
runs without mismatch is 10.6 to 18.5 mV (read from each run's `modulator.dat` 1 ns before each rising edge;
18.5 mV at ff_hot in fast mode), and on the drawn cells the common modes carry a ripple of about 5 mV that
follows the decisions, and one of them crosses 10 mV somewhere in the run in five of the six cases (ss_cold in
fast mode wakes in 6 clocks). The same cells as schematics met the row in runs of 40 clocks (`tools/spicerun
CORNER` on a 40-clock copy of the deck, before the logic was replaced and before the low-threshold sinks):
every common mode within 8.3 mV at clock 8 at tt, ss_cold and ff_hot in both speeds. `doc/failures.md` keeps
the three attempts, and the row stands in `signoff/pending`.

The first decision now waits for READY. In every run of the `.ci/run` no clock had UP and DN high
together, counted from clock 1. Two runs outside CI with EN rising 2 ns before a CLK edge
(`tools/spicerun CORNER benches/modulator.sp eco=0 din=0.5 enable_ns=485.8`, schematic core) gave no such
clock at ss_cold and at ff_hot, with wake-up counts of 7 and 2 (on the release before the low-threshold
sinks).

## Crossings

`make crossings` (`tools/crossings`) runs each block's shortest bench with `tools/spicerun`, on the
schematic cells, at the crossings that the sign-off corners leave out: ss_hot (ss, 1.62 V, 85 C),
ff_hot_lowv (ff, 1.62 V, 85 C), ss_cold_rlow (ss, 1.62 V, -40 C, low R and C), tt_rchigh and tt_rclow
(tt with high and with low R and C) and ff_rchigh (ff, 1.98 V, 85 C, high R and C), and ss_cold. Its
last run, on the release before the low-threshold folding sinks of ota1, gave the table below. With the sinks
of this release, `tools/spicerun` of `ota1_loop` (outside CI, in a separate working copy) gave a phase margin
of 84.7 / 69.5 degrees at ss_hot and 77.2 / 68.5 at ff_hot_lowv; the rest of `make crossings` was not run
again.

| Crossing | ota1 PM (deg) | ota2 PM (deg) | settling (ns) | bias (uA) | minimum phase gap (ns) | worst Cs1 switch (Ohm) |
|---|---|---|---|---|---|---|
| ss_cold | 82.9 / 63.8 | 80.9 / 63.2 | 38.7 / 125.2 | 4.09 | 6.87 | 781 |
| ss_hot | 84.4 / 68.3 | 81.9 / 67.1 | 40.2 / 110.7 | 5.74 | 5.76 | 411 |
| ff_hot_lowv | 76.8 / 67.2 | 75.3 / 67.8 | 35.3 / 76.0 | 7.80 | 3.36 | 249 |
| ss_cold_rlow | 76.2 / 61.4 | 75.1 / 60.7 | 29.7 / 93.4 | 5.74 | 4.46 | 781 |
| tt_rchigh | 81.5 / 69.5 | 79.5 / 69.2 | 33.1 / 85.3 | 5.06 | 5.23 | 237 |
| tt_rclow | 75.0 / 65.4 | 73.5 / 65.2 | 34.0 / 71.3 | 7.08 | 3.34 | 237 |
| ff_rchigh | 83.2 / 73.5 | 81.2 / 73.5 | 35.8 / 80.8 | 5.81 | 5.11 | 165 |

Every row and the logic check (no wrong decision, strobe after one complete phase pair) hold there. The
whole modulator at the two hot low-supply crossings, schematic core:

| Crossing | mean | wake-up | ota2 input, static (mV) | ota2 output, static (mV) |
|---|---|---|---|---|
| ss_hot | 0.500 / 0.500 | 177 / 177 | 6.4 / 2.1 | 14.6 / 10.8 |
| ff_hot_lowv | 0.500 / 0.500 | 177 / 2 | 13.0 / 5.9 | -4.2 / -8.0 |

These two cases miss the wake-up criterion on the schematic too. At ss_hot the ota2 output common mode
sits 11 to 15 mV high (static CMFB error), and at ff_hot_lowv in fast mode the ota2 input sits 13 mV high,
which follows the ota1 output error of -10 mV through Cs2. Both stand as a listed case in `signoff/pending`.

## Mismatch

`make mismatch` (`tools/mismatch`) runs with device mismatch and fixed seeds 1 to 30 (or 1 to 10). Its
run on the release before the low-threshold sinks of ota1 gave, for the comparator offset, the `benches/comparator_offset.sp` ramp (30 seeds),
and for the static common mode, `benches/ota_dc.sp` twenty clocks after reset (10 seeds):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator offset, sigma (mV) | 6.15 | 6.09 | |
| ota1 output common mode, mean and sigma (mV) | | -5.0, 10.8 | -9.1, 9.9 |
| ota2 output common mode, mean and sigma (mV) | | 1.1, 17.1 | -10.1, 18.0 |
| ota2 input common mode, mean and sigma (mV) | | 1.7, 2.7 | -8.4, 9.6 |

At the comparator input the quantizer threshold is 96 mV (the 50 fF threshold capacitor swinging 0.9 V
against the 933 fF of each adder side), so three sigma of offset moves a threshold by 19% of its value.
The common-mode spread is the weak point: the static error of the switched-capacitor CMFB equals the
offset between each OTA's control device and the VBCM replica in the bias cell, so mismatch alone
gives 10 to 18 mV of sigma, against the 10 mV of the wake-up criterion.

The first integrator's input offset (the offset row, 30 samples at tt in the `.ci/run` above) is 6.74 mV one
sigma with the low-threshold sinks of this release, against 4.46 mV with the standard sinks before.

The whole modulator with mismatch, schematic core, at ff_hot (the corner with the largest common-mode
means above), fast mode, half scale, 176 clocks, from `SETS=wake make mismatch` (`tools/mismatch`, seeds
1 to 3):

| Seed | mean | wake-up (clocks) | ota1 output, static (mV) | ota2 input, static (mV) | ota2 output, static (mV) |
|---|---|---|---|---|---|
| 1 | 0.500 | 177 (missed) | -3.2 | 4.7 | -26.5 |
| 2 | 0.500 | 177 (missed) | -16.5 | 16.8 | -2.9 |
| 3 | 0.500 | 6 | -4.3 | 5.2 | -0.1 |

Two of the three seeds miss the wake-up criterion, each on a static common-mode error of 16 to 27 mV that
the spread above predicts; the bitstream mean is unmoved and `both_high` is 0 in all three. This stands as
a listed case in `signoff/pending`.

## Loop model

`model/waltz_model.sv` is a real-number SystemVerilog model of the loop, one step per clock. At each rising
CLK edge the second integrator integrates the x1 that Cs2 took at the end of phase 2. At each falling edge the
comparators decide on u + (a1/k1) x1 + (a2/(k1 k2)) x2 against the two thresholds, and the first integrator
then integrates u - Vref v. Each integrator step carries:

- the finite gain A of its amplifier, as the pole (1 + (1 + cp)/A) / (1 + (1 + k + cp)/A) and the gain
  k / (1 + (1 + k + cp)/A), with cp the summing-node capacitance over Ci;
- the change reached at the end of the phase: slew at rate SR until the remaining error is SR tau, then
  exponential settling with time constant tau, less a residual that is the part of the transistor step's
  phase-end error beyond that form;
- the charge left on Cs when the phase ends, which is lost, while the rest of the error settles out on Ci
  during the next phase;
- clipping at the output swing, 2 (min(0.9, VDD - 0.9) - 0.2) V differential (an estimate from the output
  stage's headroom, not a measurement);
- the first integrator's input offset and the two comparators' offsets referred through the adder;
- Gaussian noise from the model's own seeded generator at the first integrator's input, at the second
  integrator's input (kT/C of Cs2 in both phases) and at the quantizer (kT/C of the adder).

The model prints the NTF's pole radius and out-of-band gain from the capacitor ratios it was given (0.486 and
2.00 for a1 = 0.7639 and a2 = 0.4721).

### Parameters

`model/measure.py` takes every parameter from simulations of the blocks at the corner and speed of the run,
through signoff's header and netlist, so the first integrator is the finger-merged extracted layout:

| Parameter | Bench | How |
|---|---|---|
| k1, k2, adder weights, thresholds | a kit MIM capacitor at each size in the netlist, ac | capacitances summed per net pair in the extracted int1 and in sc2 and adder |
| A1, A2 | `ota1_loop`, `ota2_loop` | open-loop DC gain |
| tau1, SR1, residual1, clock-to-DAC delay | `model_steps` | a full-scale DAC step in a phase 2 four times as long, in the same clocked run: tau from the 1% and 0.1% exits against the settled value, SR from the 10% exit, the residual from the error at the real phase end |
| tau2, SR2, residual2 | `model_steps` | the x1 step that int2 integrates in the stretched phase 1 that follows |
| first-integrator offset | `model_steps` | drift of x1 over six clocks at zero input and zero DAC level, divided by the step gain |
| comparator offsets | `comparator_offset` | ramp of 60 mV over 300 clocks, referred through the adder |
| noise at the first integrator's input | `ota1_noise` | kT/C of Cs1 in phase 1, 2kT/Cs1, plus `.noise` of the summing nodes in the integrating phase: the part above the signal band as sampled white noise, the part inside the band (from 1.5 bins to the band edge) kept inside it |

Thermal and flicker noise are estimates. ngspice has no periodic noise analysis, and its devices are silent
in a transient, so the noise of the switched circuit comes from `.noise` in the integrating phase and from
kT/C. The noise of the second integrator's amplifier, the comparators and the references is left out; it is
shaped by the loop.

### SNDR

`model_sndr` measures the parameters, runs the model in Icarus on a -6 dBFS sine (0.45 V differential) on
bin 37 of 2^16 points (2.89 kHz fast, 0.72 kHz economy) after 1024 clocks, with four fixed noise seeds, and
`model/sndr.py` gives the SNDR from the sum of the four Hann-windowed spectra: the signal is its bin and the
two beside it, the noise is bins 2 to 128 (the band edge) without them. Summing four records keeps the
scatter between seed sets under the 0.55 dB of a single record.

From the `signoff run` of `.ci/run` on this release, fast / economy (noise as rms in the band, referred to the
input; end-of-phase error of a full-scale DAC step, transistor step / model with its fitted tau and SR):

| Corner | SNDR (dB) | amplifier noise (uV) | kT/C of Cs1 (uV) | tau1 (ns) | SR1 (V/us) | end-of-phase error (%) | offset1 (mV) |
|---|---|---|---|---|---|---|---|
| tt | 81.5 / 83.5 | 25.7 / 20.2 | 3.6 / 3.6 | 2.1 / 13.8 | 55 / 328 | 0.0075, 0 / 0.0008, 0 | 0.14 / 0.13 |
| ss_cold | 83.8 / 85.5 | 19.8 / 15.7 | 3.0 / 3.0 | 8.5 / 20.5 | 529 / 220 | 0.0069, 0.0049 / 0.0014, 0 | 0.11 / 0.11 |
| ff_hot | 79.8 / 82.0 | 31.6 / 24.6 | 4.2 / 4.2 | 10.1 / 11.7 | 447 / 384 | 0.0066, 0.0109 / 0.0002, 0 | 0.16 / 0.16 |

The signal at -6 dBFS is 318 mV rms, so 84 dB needs the noise under 20 uV rms in the band. The amplifier's
noise at the summing nodes is nearly all of it: kT/C of Cs1 and the quantization noise (95.8 dB of SNDR on the
model with its nominal parameters and no noise) are far below. Where the fitted slew rate is ten times the
step over tau, the step showed no slewing and the fit is the exponential alone. The capacitor ratios from the
extracted netlist are k1 = 0.500 and adder weights of 1.527 to 1.528 and 1.886 to 1.890, which give an NTF
pole radius of 0.486 and an out-of-band gain of 2.00 at every corner.

### Agreement

`model_agreement` runs the whole modulator on transistors from EN to clock 64 with a half-scale DC input,
through the same netlist, and the model over the same clocks. The model starts from the transistor x1 and x2
read 1 ns before the rising edge of clock 16, runs without noise, with the offsets measured at that corner,
and replays the transistor decisions. The decision of clock n is taken at the end of its phase 1 and read at
the rising edge of clock n + 1. `error_pct` is the largest difference between the two x1 values read 1 ns
before the rising edges of clocks 17 to 64, over the largest transistor x1 there. In the `.ci/run` above it was 0.36 to
0.64% at every corner and speed, with the model's x1 within 0.82 mV of the transistors' at clock 64.

### Amplitude and overload

`make sweep` runs the model with the ff_hot parameters of the `.ci/run` above (`tools/sndr_sweep.py`, two
seeds at each amplitude, outside CI). The SNDR peaks at -1 dBFS, 84.4 dB fast and 86.4 dB economy, and falls
to 63 dB at 0 dBFS, where the loop overloads. After 512 clocks of a DC input of 1.2 times full scale, x1 and
x2 are back within 1.1 times their -6 dBFS peaks 10 clocks after the sine returns, and the SNDR over the next
2^16 clocks is 79.8 dB fast and 81.8 dB economy, as without the overload. `doc/datasheet.md` shows the curve.

## Decimator

`rtl/sinc3_decimator.sv` is a sinc3 decimator of 256 in Hogenauer form, clocked by CLK, with a 26-bit
two's-complement datapath: the tri-level input needs 2 bits and the filter's gain of 2^24 adds 24, so a
constant UP gives exactly +2^24 and a constant DN -2^24.

| Port | Direction | Function |
|---|---|---|
| clk | input | modulator clock; UP and DN are sampled at its rising edge |
| en | input | low clears every register at once; its release is synchronised by two flip-flops |
| up, dn | input | decision: UP high is +1, DN high is -1, neither or both is 0 |
| data[25:0] | output | signed word, 2^24 times the mean input over the filter's window; held between words |
| valid | output | high for one clock with each new word |

Clock n is the n-th rising CLK edge after EN rises. The samples of clocks 1 to 16, taken while the modulator
wakes, never reach a word. The first word, with VALID, comes at clock 784 = 16 + 3 x 256 and holds the filter
over the samples of clocks 17 to 782; the two clocks between are the integrators' pipeline. A new word follows
every 256 clocks.

`benches/decimator_tb.sv` runs in Icarus (`benches/decimator_sim`). The loop model with its nominal
parameters drives the decimator with a 3.3 kHz sine at -6 dBFS for 16 words, and each word is compared with
the bitstream convolved with the sinc3 impulse response that the bench builds from three 256-sample boxcars.
UP alone and DN alone for 1296 clocks each must give +2^24 and -2^24, and UP and DN together 0. The reset test
powers up with every register unknown, drops EN for three clocks in mid-word, for a quarter of a clock, and
with CLK stopped, and counts every sampling of `data` or `valid` that holds an X or Z from the first time EN
is low (`unknown_outputs`); the words after each restart are checked against the reference restarted at that
EN edge. `failures` counts wrong, missing and misplaced words.

`benches/decimator_flow` takes the decimator through the stock OpenROAD flow (`flow/decimator/`) with
sky130_fd_sc_hd at the fast clock, 195.3125 ns, with a 5% derate. The flow repairs at ss_n40C_1v60 and
ff_n40C_1v95, and the routed result is then timed with its extracted parasitics at ss_n40C_1v60,
ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, one at a time. UP and DN are constrained 3 to 10 ns after the
falling CLK edge, EN is asynchronous and not timed, and DATA and VALID have half a period.

## Simulation cost

The timings in this section were made on earlier releases, before the low-threshold sinks of ota1, which
changed six device types and no device count.

Whole-modulator runs at tt, fast mode, half scale, six at a time on 8 cores, each timed by its own user
CPU time (`tools/spicerun tt` on copies of the deck). The first table is an earlier set of six:

| Run | CPU (s) | Against the first cut | Decisions, clocks 1 to 80 | Common modes at clocks 4, 8, 16 |
|---|---|---|---|---|
| first cut, its own deck and cells | 1401 | 1 | reference pattern | |
| this release's cells, first cut's step (tclk/200) | 492 | 0.35 | same pattern | |
| as above, maximum step tclk/50 | 416 | 0.30 | wrong from clock 29, 4 clocks both high | |
| maximum step tclk/50 with fine steps through each strobe (the deck as released) | 437 | 0.31 | same as tclk/200 | within 0.7 mV of tclk/200 |
| as released, default relative tolerance | 551 | 0.39 | same | within 0.5 mV of the 0.2% run |

The drawn core was timed in a second set of six started together, two of them the first cut:

| Run | CPU (s) | Against the first cut (mean of two) | Decisions, clocks 1 to 176 | Common modes at clocks 4, 8, 16 and the end |
|---|---|---|---|---|
| first cut, its own deck and cells, two runs | 1331, 1344 | 1 | | |
| as released, schematic int1 (147 devices) | 433 | 0.32 | | |
| as released, Magic's extracted int1 (444 devices) | 663 | 0.50 | reference for the next row | reference for the next row |
| as released, finger-merged extracted int1 (147 devices), two runs (m only; mult, added since, acts only under mismatch) | 430, 431 | 0.32 | the same at every clock | within 0.14 mV |

Magic extracts one device per finger, so int1 holds 376 MOS against 111 in the schematic (the tail
source of ota1 alone is 40). `make merged` takes Magic's netlist of each drawn cell from `signoff extract`
and writes a copy with each device's fingers as one instance with m and mult equal to their count
(`tools/merge_fingers.py`): same model, width, length, gate and body and the same two diffusion nets, with
the mean of their drain and source areas and perimeters, so each net keeps the junction of its own
fingers. mult is the kit's area factor in its mismatch term, so the merged instance has the spread of its
fingers drawn apart (`doc/failures.md`, Finger-merged netlist and mismatch). Devices with every terminal on one net and MIM dummies with both plates on VSS are left out;
every wiring capacitor is kept. `signoff/waltz.toml` simulates this copy under the `extracted` key of
ota1, sc1 and int1; `signoff/int1.toml` keeps Magic's own netlist, so `int1_drawn` runs on it. At tt the
two give the same `ota1_loop` gain and phase margin to 0.001 dB and degree and the same `int1_settle`
times to 0.01 ns (`signoff sim` of each, outside CI). `tests/test_merge_fingers.py` holds the merge rules
and kit simulations of three fingers against their merged instance, with and without mismatch.

Phase timing before and after the logic was cut, from `benches/logic_check.sp` at the fast clock
(`tools/spicerun CORNER benches/logic_check.sp tclk_ns=195.3125`, the first cut's deck and cells for the
first cut, `make logic` for this release; both outside CI):

| Corner | shortest non-overlap gap (ns), first cut / this release | strobe margin (ns) | wrong decisions | P1 rise / P2 rise (ns), this release |
|---|---|---|---|---|
| tt | 2.94 / 4.22 | 0.44 / 0.43 | 0 / 0 | 0.96 / 0.80 |
| ss_cold | 4.81 / 6.87 | 0.82 / 0.79 | 1 / 0 | 1.53 / 1.27 |
| ff_hot | 2.18 / 3.18 | 0.30 / 0.30 | 0 / 0 | 0.85 / 0.70 |
| ss_hot | 4.55 / 5.76 | 0.67 / 0.65 | 0 / 0 | 1.26 / 1.05 |

Every gap is longer than the first cut's, at ss_cold by 2.1 ns. The first cut's deck printed no edge
times, so only this release's are given; `make logic` prints the rise and fall of every phase, strobe,
reset and DAC line.

The logic fell from 698 to 288 MOS (1106 to 700 in the whole netlist): clkgen 352 to 78, dacdrv 176 to
80, wake 170 to 130. In economy the maximum step is the same 3.9 ns, because a step of 15.6 ns (tclk/50
of the economy clock) set UP and DN together at clock 30 of a tt run.

## Design-review records

The reviews of the plan are kept in `doc/design_review.rst`. The switch and amplifier tables below are
from `make switches` and `make amplifiers` run on the release before the low-threshold sinks of ota1
(schematic, outside CI). The switch figures are the first cut's to the ohm, as no switch was resized.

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
| tt | 87.1 | 0.61 | 30.0 | 0.61 |
| ss_cold | 44.5 | 0.27 | 15.1 | 0.27 |
| ff_hot | 134 | 0.92 | 47.1 | 0.92 |
| ss_hot | 77.7 | 0.45 | 26.0 | 0.46 |
| ff_hot_lowv | 114 | 0.59 | 40.1 | 0.59 |
| ss_cold_rlow | 54.5 | 0.24 | 18.8 | 0.25 |

The ota1 output current stays within a factor of 2 of tt at every corner (0.51 at ss_cold). With the sinks of
this release, `benches/ota_dc.sp` (`tools/spicerun`, outside CI, in a separate working copy) gave 88.4, 44.6
and 137.0 uA at tt, ss_cold and ff_hot, a ratio of 0.50 at ss_cold.

Adder weights (R7), from `make adder` at tt: x1 1.528, x2 1.888 and threshold 0.501 relative to u, against
a1/k1 = 1.528, a2/(k1 k2) = 1.888 and 1/2. The lower adder gives -0.501 for its threshold.

Run times (R6, R14, R26), from the `signoff run` of `.ci/run` on this release, eight simulations side by
side, read from the times of each run's files:

| Bench | Runs in a whole `signoff run` | Minutes per run |
|---|---|---|
| modulator | 11 | 8.9 to 14.3 |
| model_agreement | 6 | 4.1 to 5.6 |
| decimator_flow | 1 | 3.2, on two threads |
| int1_settle | 6 | 1.6 to 2.0 |
| model_sndr | 6 | 1.3 to 1.7 |
| powerdown | 3 | 1.0 to 1.2 |
| decimator_sim | 1 | under a second |
| ota1_loop, ota2_loop, bias_startup, offset | 48 | not timed one by one |

## Departures from the plan

- The amplifiers run below the planned currents, since the phase margins and the settling limits are met
  with them. The modulator draws 0.76 mA in fast mode at tt against the 1.0 mA of the plan's budget.
- The loop benches close the CMFB control node through 1 GOhm instead of 1 TOhm, because at 85 C a few pA
  of junction leakage on that node, times 1 TOhm, pulled the output common mode to the rail. The node
  carries common mode only. The summing nodes keep their 1 TOhm closures, and the printed input common
  mode shows their leakage (-159 mV at ff_hot in `ota1_loop`). The loop benches set gmin to 1e-15 S.
- The offset bench closes its follower loop through 1 MOhm, for the same reason.
- The strobe is enabled from the wake counter's second stage, so the first decision comes 1.75 clocks
  after EN rather than at once.
- The modulator deck keeps a relative tolerance of 0.2%. Against the default it gave the same decisions
  over 80 clocks and common modes within 0.5 mV at tt, for 21% less CPU (table above).
- The decks that hold a comparator use Gear integration and fine steps where the latch decides
  (`doc/failures.md`). The comparator offset bench sets a charge tolerance of 1e-16 C instead, which in the
  whole modulator cost more than the fine-step source.
- The ota2 static common-mode error is not within the plan's 5 mV budget: it is 7.6 mV at ss_cold and
  -8.0 mV at ff_hot economy on the extracted core, and 14.6 mV at the ss_hot crossing on the schematic.
- The noise budget does not hold. The plan put the first integrator's amplifier at 1.1e-10 V^2 in the band
  (thermal and flicker). With the low-threshold sinks of this release the model takes 2.5e-10 to 1.0e-9 V^2
  (16 to 32 uV rms) from `.noise`, about half of it flicker and half the sinks' channel noise, so the model's
  SNDR misses 84 dB in five of the six corner and speed cases (`doc/failures.md`, First-integrator noise).
- The folding sinks of ota1 and every device on their bias line are low-threshold NMOS, for their lower
  flicker noise, where the plan had standard devices.
- The ota1 input quad is ABAB over BABA rather than ABBA over BAAB. It is still common-centroid, and each
  row is its own mirror image with the two devices exchanged, so INP and INN, FP and FN are mirror pairs.
- The model's comparator offset comes from a ramp of 60 mV over 300 clocks, a fifth of the offset bench's,
  since without mismatch the offset is under 1 mV. A ramp of 24 mV decided high at its first strobe.

## Sign-off and tests

The project needs the `signoff` command, which judges every row of the specification from the benches
in `signoff/waltz.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Until every part is
built the verdict is SIGNOFF OPEN, and `signoff/pending` lists each row, part and fault that is still open,
with its reason.

| Command | Does |
|---|---|
| `make test` | the layout and its finger-merged netlists, unit tests (modulator post script, finger merge, net symmetry of the drawn int1, SNDR, model replay), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | builds ota1, sc1 and int1 from their Magic scripts into `build/layout/` |
| `make merged` | Magic's netlists of ota1, sc1 and int1 from `signoff extract`, and their finger-merged copies in `build/merged/` |
| `make plots` | draws `doc/int1_layout.png` from the built int1, and the datasheet's curves (`make curves`) from the model runs and a whole-modulator run of the last `signoff run` at `CURVE_CORNER` |
| `make sweep` | SNDR against amplitude and recovery from 1.2 times full scale on the model (`tools/sndr_sweep.py`), with the parameters of the last `signoff run` at `CURVE_CORNER` |
| `make decimator`, `make flow` | the decimator's bench and its OpenROAD flow outside signoff, into `build/decimator` and `build/flow` |
| `make crossings`, `make mismatch` | the crossing and mismatch runs of the tables above, `JOBS` at a time (`SETS` picks some of the mismatch runs) |
| `make run` | the whole modulator at tt, fast mode, half scale, with its figures |
| `make review` | the switch, amplifier, adder and logic benches at the corners and crossings |
| `.ci/run` | what CI runs on a clean clone: installs what is missing, then `make test` |

The tools are ngspice 45, Magic, netgen and KLayout, Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Python 3 with NumPy and pytest,
and `signoff`. The plots also need matplotlib.

A `.ci/run` on a clean clone of commit 5c45756 (the code of this release) with an empty HOME and eight cores
took 27.7 minutes (1661 s) of wall time and 191.3 CPU-minutes (user plus system time of every process it ran),
and ended with SIGNOFF PASS for int1 and SIGNOFF OPEN for waltz (spec 17 of 19 items, faults 2 of 2). A
second, on commit d144e74, which added the datasheet, its plots and these records, took 1617 s and 187.8
CPU-minutes and gave the same values.csv for both configurations. The commits after it change this record, and
share one integrator step between the model's two integrators and one subcircuit reader in `model/measure.py`;
on the ff_hot parameters of that run the model gave the same bitstreams and the reader the same parameters. On
a 2-core machine 191.3 CPU-minutes is about 96 minutes, inside CI's 120. The model, agreement, decimator and
flow benches added about 60 CPU-minutes to the 108 to 138 of the three clean runs of the release before.

Three planted faults are in `tests/faults/`, and `signoff run` applies each to a copy of the project. In
`startup_on_wrong_gate.patch` the start-up device pulls the NMOS gate line down in place of the PMOS gate
line, so the reference stays in its zero-current state, and the bias_startup row must fail. In
`sc1_last_column_unwired.patch` the plate-wiring loop of the sc1 script stops one column short, so two Ci1
units are left unconnected, and LVS of sc1 and int1 must fail (`signoff run signoff/int1.toml`). In
`decimator_one_bit_short.patch` the decimator's datapath is 25 bits wide, as for a one-bit input, so a
full-scale UP word wraps to -2^24 and the decimator bench must fail; the -6 dBFS sine alone does not reach
the top bit. All three were caught in the last `.ci/run`. The circuit fault that moves a figure of the model
is judged on the sndr row, which fails without it, so it is not added yet; `signoff/pending` gives the
candidate and what it did to the model on a patched copy.

Design failures met on the way, with their causes and fixes, are in `doc/failures.md`.
