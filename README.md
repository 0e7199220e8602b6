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
level. The real-number model and the decimator are not built yet, and `signoff/pending` lists them.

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
| ota1 | input pair as a common-centroid quad (ABBA over BAAB) with a dummy at each end in one n-well tied to TAIL; folding sinks, cascodes, top sources and class-AB devices as mirrored halves; Miller capacitors and nulling resistors beside the output devices; CMFB capacitors and switches at the far end; PMOS bodies on VDD, TAIL, AP, AN and RP in wells of their own; phase lines in their own lanes with supply tracks between them and the signal lanes |
| sc1 | Cs1 (4 units a side) and Ci1 (8 units a side) in one array of 625 fF units about a common centre with a ring of 32 dummy units on VSS; top plates on the summing and sampling nodes; switches in one row below the buses; top_p and top_n wells of their own |
| int1 | sc1 turned a quarter and placed above ota1, with sp, sn, OUTP and OUTN on mirrored metal4 tracks through a 12 um channel |

`signoff run signoff/int1.toml` judges the drawn core: Magic and KLayout DRC, netgen LVS, extraction and
the row `ota1_pm` on the bench `int1_drawn`, which holds ota1 and sc1 alone with the bias cell's current,
VCMI and VBCM at each corner and speed (taken from the `ota1_loop` runs and keyed on temperature) and Cs2 as
kit MIM capacitors. The figures below are from the `signoff run` of `.ci/run` on this release.

| Cell | Area (um2) | DRC (Magic, KLayout) | LVS |
|---|---|---|---|
| ota1 | 26392 | 0, 0 | 99 devices, 16 ports match |
| sc1 | 36112 | 0, 0 | 48 devices, 24 ports match |
| int1 | 76641 | 0, 0 | 147 devices, 28 ports match |

Wiring capacitance of the extracted int1 (`signoff extract signoff/int1.toml int1`, capacitors summed per
net) is 366 fF on sp, 369 fF on sn and 547 fF on each output. About 30 fF of each Ci1 unit is Magic's
count of metal4 over metal3 under the MIM top plate, which the MIM model already holds. The schematic
estimate that the layout replaces was 25 fF on each summing node and 105 fF on each output. Magic extracts
one device per finger, 444 devices in int1 against 147 in the schematic; the finger-merged copy that
the modulator runs simulate holds 147 again (Simulation cost).

The four rows of `waltz` that read the drawn cells, extracted against schematic, fast / economy. The
extracted columns are the `signoff run` of `.ci/run` on this release (finger-merged netlist, see
Simulation cost); `int1_drawn` is from the same run of `signoff/int1.toml` (Magic's netlist); the
schematic columns are `tools/spicerun CORNER benches/ota1_loop.sp` and `benches/int1_settle.sp` with
`eco=0` and `eco=1` on the same cells, outside CI, where int1 carries no wire load:

| Corner | ota1 gain (dB), extracted | schematic | ota1 PM (deg), extracted | `int1_drawn` | schematic | settling (ns), extracted | schematic |
|---|---|---|---|---|---|---|---|
| tt | 78.6 / 80.5 | 78.6 / 80.5 | 73.9 / 64.3 | 73.7 / 64.4 | 78.4 / 67.5 | 45.8 / 100.1 | 36.8 / 84.2 |
| ss_cold | 81.7 / 83.0 | 81.5 / 82.7 | 77.7 / 60.7 | 76.3 / 60.2 | 82.9 / 63.8 | 44.2 / 140.8 | 38.7 / 125.2 |
| ff_hot | 74.0 / 76.5 | 74.2 / 76.7 | 71.7 / 65.7 | 71.7 / 65.9 | 76.1 / 69.0 | 51.3 / 78.0 | 42.6 / 64.9 |

The drawn wiring costs 3 to 5 degrees of phase margin and 6 to 16 ns of settling; the gain does not move.
`ota1_loop` and `int1_drawn` on the extracted cells lie within 1.5 degrees of each other. The status column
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
| ota1 DC gain (dB), extracted | ≥ 46 | 78.6 / 80.5 | 81.7 / 83.0 | 74.0 / 76.5 |
| ota1 loop phase margin (deg), extracted | ≥ 55 | 73.9 / 64.3 | 77.7 / 60.7 | 71.7 / 65.7 |
| ota2 loop phase margin (deg) | ≥ 55 | 76.6 / 67.4 | 80.9 / 63.2 | 74.4 / 69.3 |
| first integrator settling, full-scale DAC step (ns), extracted | ≤ 75 / ≤ 300 | 45.8 / 100.1 | 44.2 / 140.8 | 51.3 / 78.0 |
| error left at the end of that phase (% of the step) | none | 0.0086 / 0.0003 | 0.031 / 0.0002 | 0.013 / 0.013 |
| settling of a half-scale input into the zero level (ns) | none | 35.0 / 94.3 | 84.1 / 164.5 | 33.5 / 72.0 |
| bias current after a supply ramp of 1 us and 100 us (uA) | ≥ 1 | 5.87 | 4.09 | 8.13 |
| wake-up (clocks) | ≤ 8 | 176 / 176 | 176 / 2 | 177 / 176 |
| bitstream mean, clocks 16 to 175, din 0.5 | 0.48 to 0.52 | 0.500 / 0.500 | 0.506 / 0.506 | 0.500 / 0.500 |
| bitstream mean, din -0.5 | -0.52 to -0.48 | -0.500 / -0.494 | | |
| bitstream mean with mismatch, 3 seeds, fast | 0.48 to 0.52 | 0.500, 0.506, 0.488 | | |
| supply current (mA) | ≤ 1.6 / ≤ 0.45 | 0.756 / 0.217 | 0.473 / 0.136 | 1.094 / 0.317 |
| clocks with UP and DN both high, from clock 1 | none | 0 / 0 | 0 / 0 | 0 / 0 |
| input offset, one sigma of 30 samples (mV), fast | reported | 4.46 | | |
| power-down current at 85 C, stretch (nA) | ≤ 200 | 103 / 102 | 16.8 / 16.1 | 667 / 665 |
| area of int1 (um2) | reported | 76641 | | |

Settling is timed against the value that the same step reaches in a phase four times longer, run first in
the same deck, and a step still outside the 0.05% band at the end of its phase reads as the whole phase.

## Wake-up

The whole modulator runs from EN low through EN high to clock 176 (`benches/modulator.sp`, figures from
`benches/modulator_post.py`). Common modes are read 1 ns before a rising CLK edge, at the end of phase 2,
and the static value is their mean over the last 8 clocks. Wake-up is the first clock from which the bias
is within 2% of its final value and the four common modes within 10 mV, up to the end of the run.

Common-mode errors in mV at clock 8 / static, extracted core, from the `.ci/run` above:

| Case | ota1 input | ota1 output | ota2 input | ota2 output | Wake-up |
|---|---|---|---|---|---|
| tt, fast | 3.7 / 0.0 | -2.5 / -6.5 | 8.0 / 6.1 | 2.3 / 2.2 | 176 |
| tt, economy | 4.4 / 0.3 | 0.3 / -3.4 | 5.2 / 2.4 | 0.7 / 0.5 | 176 |
| ss_cold, fast | -3.7 / 0.3 | -5.5 / -2.2 | -1.7 / 2.0 | 7.6 / 7.6 | 176 |
| ss_cold, economy | -2.9 / 0.2 | -2.5 / 0.1 | -3.3 / -0.5 | 7.2 / 7.2 | 2 |
| ff_hot, fast | 5.2 / 0.2 | -4.5 / -8.4 | 11.7 / 9.0 | -4.6 / -4.6 | 177 |
| ff_hot, economy | 5.8 / 0.1 | 1.4 / -2.7 | 5.0 / 2.2 | -8.2 / -8.1 | 176 |

The three tt runs with mismatch in the same `.ci/run` (fast, half scale) end with the ota1 output at
-17.8, -22.4 and -24.7 mV and the ota2 input at 16.7, 20.4 and 25.1 mV, static, and wake in none of 176
clocks (Mismatch below).

The wake-up row is not met on the extracted core. Every common mode is within 12 mV from clock 5 on, but
on the drawn cells the common modes carry a ripple of about 5 mV that follows the decisions, and one of
them crosses 10 mV somewhere in the run in five of the six cases. The same cells as schematics met the
row in runs of 40 clocks (`tools/spicerun CORNER` on a 40-clock copy of the deck, before the logic was
replaced): every common mode within 8.3 mV at clock 8 at tt, ss_cold and ff_hot in both speeds.
`doc/failures.md` keeps the three attempts, and the row stands in `signoff/pending`.

The first decision now waits for READY. In every run of the `.ci/run` no clock had UP and DN high
together, counted from clock 1. Two runs outside CI with EN rising 2 ns before a CLK edge
(`tools/spicerun CORNER benches/modulator.sp eco=0 din=0.5 enable_ns=485.8`, schematic core) gave no such
clock at ss_cold and at ff_hot, with wake-up counts of 7 and 2.

## Crossings

`make crossings` (`tools/crossings`) runs each block's shortest bench with `tools/spicerun`, on the
schematic cells, at the crossings that the sign-off corners leave out: ss_hot (ss, 1.62 V, 85 C),
ff_hot_lowv (ff, 1.62 V, 85 C), ss_cold_rlow (ss, 1.62 V, -40 C, low R and C), tt_rchigh and tt_rclow
(tt with high and with low R and C) and ff_rchigh (ff, 1.98 V, 85 C, high R and C), and ss_cold. Its
last run on this release gave:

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
run on this release gave, for the comparator offset, the `benches/comparator_offset.sp` ramp (30 seeds),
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

## Simulation cost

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
from `make switches` and `make amplifiers` run on this release's cells (schematic, outside CI). The switch
figures are the first cut's to the ohm, as no switch was resized.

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

The ota1 output current stays within a factor of 2 of tt at every corner (0.51 at ss_cold).

Adder weights (R7), from `make adder` at tt: x1 1.528, x2 1.888 and threshold 0.501 relative to u, against
a1/k1 = 1.528, a2/(k1 k2) = 1.888 and 1/2. The lower adder gives -0.501 for its threshold.

Run times (R6, R14), from the `signoff run` of `.ci/run` on this release, eight simulations side by side,
read from the times of each run's deck and log files:

| Bench | Runs in a whole `signoff run` | Minutes per run |
|---|---|---|
| modulator | 11 | 7.0 to 10.6 |
| int1_settle | 6 | 1.3 to 1.4 |
| powerdown | 3 | 0.8 to 1.0 |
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

## Sign-off and tests

The project needs the `signoff` command, which judges every row of the specification from the benches
in `signoff/waltz.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Until every part is
built the verdict is SIGNOFF OPEN, and `signoff/pending` lists each row, part and fault that is still open,
with its reason.

| Command | Does |
|---|---|
| `make test` | the layout and its finger-merged netlists, unit tests of the modulator post script and of the finger merge, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | builds ota1, sc1 and int1 from their Magic scripts into `build/layout/` |
| `make merged` | Magic's netlists of ota1, sc1 and int1 from `signoff extract`, and their finger-merged copies in `build/merged/` |
| `make plots` | draws `doc/int1_layout.png` from the built int1 |
| `make crossings`, `make mismatch` | the crossing and mismatch runs of the tables above, `JOBS` at a time (`SETS` picks some of the mismatch runs) |
| `make run` | the whole modulator at tt, fast mode, half scale, with its figures |
| `make review` | the switch, amplifier, adder and logic benches at the corners and crossings |
| `.ci/run` | what CI runs on a clean clone: installs what is missing, then `make test` |

The tools are ngspice 45, Magic, netgen and KLayout, the sky130A PDK under `PDK_ROOT`, Python 3 with
NumPy and pytest, and `signoff`. The last `.ci/run`, on a clean clone of this release (commit 0399ac1,
the one before this record of it) with an empty HOME and eight cores, took 18.1 minutes (1085 s) of wall
time and 108.0 CPU-minutes (user plus system time of every process it ran), and ended with SIGNOFF PASS
for int1 and SIGNOFF OPEN for waltz. Two earlier clean runs of the same netlists, on the shared machine at
other hours, took 1399 s with 137.8 CPU-minutes and 1231 s with 125.5, and gave the same figures to the
last digit. The release before the finger-merged netlists took 2067 s and 215.5 CPU-minutes. At the
highest of the three, 137.8 CPU-minutes, a run would take about 70 minutes on a 2-core machine, inside
CI's 120.

Two planted faults are in `tests/faults/`, and `signoff run` applies each to a copy of the project. In
`startup_on_wrong_gate.patch` the start-up device pulls the NMOS gate line down in place of the PMOS gate
line, so the reference stays in its zero-current state, and the bias_startup row must fail. In
`sc1_last_column_unwired.patch` the plate-wiring loop of the sc1 script stops one column short, so two Ci1
units are left unconnected, and LVS of sc1 and int1 must fail (`signoff run signoff/int1.toml`). Both were
caught in the last `.ci/run`. The fault that moves a model figure and the logic fault are not written yet
and stand in `signoff/pending`.

Design failures met on the way, with their causes and fixes, are in `doc/failures.md`.
