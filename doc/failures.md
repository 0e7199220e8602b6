# Design failures

Each entry gives what failed, its cause and the fix.

## Small transmission gates at ss_cold

The first Cs1 switches (minimum-size low-threshold gates) reached 7.7 kOhm near 0.9 V at ss, 1.62 V, -40 C,
because both devices are close to threshold there. The Cs1 gates were resized to 16 um NMOS and 32 um PMOS,
which gives at most 781 Ohm at ss_cold in `benches/switch_ron.sp`.

## Switch wells tied to the source

Low-threshold PMOS switches with their wells on the source forward-biased the well diode when the source
swung above the supply during bottom-plate transitions. Every switch well now sits on VDD and every NMOS body
on VSS.

## Summing nodes without a DC path in transient

With only the 1 TOhm closure as a DC path, the summing-node common mode of a transient drifted away from
VCMI over a few clocks. The closure belongs to the loop benches alone. In operation the phase-1 switches
restore the summing nodes to VCMI every clock, and RST holds them there during wake-up.

## Zero-level DAC path

The zero level connects both Cs1 bottom plates to VCM, where a transmission gate is weakest, so it was the
slowest DAC path at ss_cold. Its switches share the reference switches' size, and the half-scale case of
`int1_settle` measures it.

## gmin against the 1 TOhm closures

In `ota1_loop` the first operating point had both outputs at 0 V and no unity-gain crossing. The default
gmin of 1 pS across each off switch at the summing nodes and the CMFB control node is as large as the
1 TOhm closure, so it pulled those nodes toward VBCM and VCMI instead of the closure's level. The loop
and offset benches set gmin to 1e-15 S, after which ota1 settles at -20 mV input common-mode error.

## OTA power-down detector in economy

In economy ota1 came up with its output stage parked off. The power-down detector compared a 1 um
sink mirror against a weak pull-up of about 0.9 uA, and in economy the mirror carries only 0.5 uA, so the
detector read power-down. The detector now uses a 4 um mirror (2 uA in economy) against two long pull-ups
in series (0.4 uA).

## StrongARM decision with coarse time steps

The first comparator (4 um tail and minimum-length devices) regenerated within 0.3 ns. With a maximum
step of 0.5 ns to 1 ns, ngspice's trapezoidal integration resolved the latch the wrong way round for
inputs of 2 mV to 20 mV, so a comparator looked inverted in `logic_check`. The core was resized for a
regeneration of about 1 ns (1 um tail at 0.5 um length, 0.5 um input pair, 0.3 um latch), and every deck
that holds a comparator uses Gear integration. Decisions were then right at 0.5 mV, 2 mV, 20 mV and 200 mV
of either sign at tt, ss_cold and ff_hot with maximum steps of 1 ns and 4 ns.

## Bias start-up at ss_cold

After a supply ramp at ss_cold the reference settled at 0.08 uA. The start-up device joined the PMOS and
NMOS gates (VP to VN), and with a 1.09 V PMOS gate drive and a 0.53 V NMOS gate drive the core and the
start-up branch found a joint operating point in which VN stayed below the threshold of the shut-off
device. The start-up device now pulls VP to VSS, so the PMOS mirrors drive VN until the shut-off device
turns on. `bias_startup` then gives 4.1 uA at ss_cold and 5.7 to 8.1 uA at the other corners and
crossings, for ramps of 1 us and 100 us.

## Offset bench at 85 C

Closed through 1 TOhm, the offset bench gave a sigma of 397 mV at ff_hot, because a junction-leakage
difference of a fraction of a pA between the summing nodes, times 1 TOhm, swamps the amplifier offset.
The offset bench closes its follower loop through 1 MOhm instead (3.2 mV sigma at ff_hot, 3.1 mV at tt).
The loop benches keep 1 TOhm on the summing nodes and use 1 GOhm on the CMFB control node, which carries
common mode only.

## Output common mode of ota2

The first whole-modulator run at tt (fast, half scale) converted with a mean of 0.494 but gave a wake-up
count of 177, because the ota2 output common mode sat 10.6 mV below VCM for the whole run. The
switched-capacitor CMFB holds the output common-mode error equal to the difference between the control
voltage the amplifier needs and VBCM, and ota2 needed 9.5 mV less than the replica gives at tt, 15 to 20 mV
less at ff_hot and about the same at ss_cold. The control mirror ratio of ota2 was lowered from 1.67 to 1.39,
which centres the error between the corners: `ota_dc` after twenty clocks gives 0, +6.6 and -6.2 mV at tt,
ss_cold and ff_hot at the end of phase 2. Doubling the control share of the top current instead made the
common-mode loop ring at ff_hot (-50 mV average). The crossing ss_hot still reads +13 mV, and ota1 reads
-12.4 mV at ff_hot_lowv.

## Wake-up common mode

The first cut missed the wake-up row at four of six corner and speed cases. A first attempt doubled the
CMFB refresh capacitors (ota1 100 fF, ota2 40 fF) and lowered the ota2 control ratio from 1.39 to 1.33. It
gave wake-up counts of 6 / 2 at tt, 11 / 7 at ss_cold and 3 / 177 at ff_hot (fast / economy), so it did not
meet the row either.

Runs of 40 clocks with the common modes printed at every clock then showed four causes, each fixed in the
cells:

- VCMI was not settled when RST ended. At bias start-up the follower gate overshoots, VCMI rises to 0.6 V at
  ss_cold, and the 12 uA follower sink takes more than the rest of RST to pull the summing nodes back
  (0.457 V at RST release against 0.378 V settled). Every phase 1 the Cs1 top plates also moved VCMI by
  40 mV. The sink is now four times larger (48 uA in fast mode), which brought the ota1 input error at
  ss_cold from 63 mV to 13 mV one clock after RST.
- The 1 um reset switches on the ota1 output-stage gates sit near mid-rail at ss_cold and dropped tens of
  mV, so during RST the output NMOS carried 52 uA against 30 uA in the PMOS and the 12 um output reset
  switches held the outputs 35 mV low. The gate switches are now 4 um and the output switches 36 um
  (7 mV in RST at ss_cold). The output error passes to the summing nodes through Ci1 after release.
- The ota2 CMFB (40 fF sense, 20 fF refresh) let the switch charge and leakage of each clock set a static
  error of up to 12 mV. Sense and refresh capacitors are now 100 fF in both OTAs and the ota2 control ratio
  is 1.33.
- The sc2 top-plate switches leave about 2 fC a clock on the ota2 summing nodes. Half-width dummy switches
  now absorb it.

With these the 40-clock runs put every common mode within 8.3 mV at clock 8 in both speeds at tt, ss_cold
and ff_hot, on the schematic.

The third attempt is the drawn core. Its first extraction held the ota1 output common mode 40 to 45 mV
above VCM, because the wiring coupled up to 6 fF from the phase lines into the CMFB control node and
VBCM (and 14.5 fF from RSTB into OUTP alone). The ota1 tracks were reordered with supply shields between
phase and signal lanes, which brought those couplings under 0.9 fF. The static errors are now within 9 mV,
but the common modes carry a ripple of about 5 mV that follows the decisions, so one of them crosses
10 mV late in the run in 5 of 6 corner and speed cases, and the row stays open.

A second attempt, rejected, shorted the Cs2 bottom plates together in phase 1 instead of tying them to VCM,
so that the x1 common mode could not reach the ota2 summing nodes. That also removes the only path that
pulls the summing-node common mode back to VCMI. At ss_cold the ota2 input error was still 70 mV at clock 8
and 30 mV at clock 40.

## StrongARM decision and the charge tolerance

A slow ramp into the comparator alone gave decisions that changed at random for inputs within about 15 mV
of zero at tt without mismatch. With the default charge tolerance ngspice steps over the start of
regeneration, so the latch settles the way the Newton iteration falls. A charge tolerance of 1e-16 C (or a
relative tolerance of 1e-4) gives one clean transition at 0.2 mV. The comparator offset bench uses it, and
so do the decks that hold a comparator.

## Leakage of the new logic drivers

The first sized drivers of clkgen, dacdrv and wake used pfet_01v8, and the EN-low current of `logic_check`
at ff_hot rose from 0.23 uA to 11.9 uA, about 60 nA per um of off PMOS at 85 C. The drivers now use
pfet_01v8_hvt, as the kit's own gates do, which brought it back to 0.23 uA.

## Comparator steps once the delay chains went

With the clkdlybuf4s50 chains gone, fewer time points fell near the strobe, and `logic_check` gave 19
wrong decisions at ss_cold. The latch regenerates in about 50 ps, so a Gear step over 0.15 ns can settle it
the wrong way. `logic_check` now steps at tclk/2000, and the modulator deck places breakpoints every 0.5 ns
for 10 ns after each falling CLK edge. Without them a maximum step of tclk/50 in the modulator gave wrong
decisions from clock 29 and four clocks with UP and DN both high.

## Vias on the MIM units of sc1

A via4 placed straight on a MIM top plate or bottom-plate strip was refused by Magic, because those are
contacts inside the generated device. The two units of each column are now bridged on metal4 and the via4
sits in the gap between them.

## Finger-merged netlist and mismatch

The first finger-merged copy of the drawn cells wrote each device's N fingers as one instance with m=N.
It gave the same decisions and common modes as Magic's netlist without mismatch, but the `signoff run`
of `.ci/run` on it missed the mismatch row: seed 3 at tt gave a bitstream mean of 0.475 against 0.500 on
Magic's netlist. The kit draws one random threshold per instance, scaled by 1/sqrt(w l mult), so m=N
copied a single finger's draw to all N fingers and widened each device's spread by sqrt(N) (N is 40 for
the ota1 tail source, a spread 6.3 times too wide). The merged instance now also carries mult=N, which
gives the spread of N fingers drawn apart. Over seeds 1 to 30 at tt (the kit case of
`tests/test_merge_fingers.py`, which bounds the ratio at 1.35), three merged fingers spread 1.22 times as
wide as Magic's three, and with m=3 alone 2.1 times.

## First-integrator noise

The loop model's first SNDR runs gave 74.9 to 79.5 dB at -6 dBFS against the 84 dB limit (`model_sndr` at
tt, ss_cold and ff_hot in both speeds, outside CI). The first integrator has no correlated double sampling, so
the OTA's noise at the summing nodes enters the modulator input at a gain of 1 inside the band.
`benches/ota1_noise.sp` gave 694 nV/sqrt(Hz) at 1 kHz at tt, and the in-band integral from 117 Hz to 10 kHz
was 2.1e-9 V^2 (schematic), 5 times the whole noise budget of 4.0e-10 V^2. A per-device summary at 1 kHz put
480 nV/sqrt(Hz) on each folding sink (standard nfet_01v8, w=60 l=1, 120 uA), 62 and 50 on the two kinds of
top source and 52 on each input device.

Three attempts, each run on the schematic with `tools/spicerun` at tt, ss_cold and ff_hot in both speeds:

1. Longer standard sinks (L = 6 to 8 at the same current) brought the in-band noise to 1.5e-10 to 1.9e-10 V^2
   at ff_hot, but their drain capacitance near saturation (up to 1.5 pF on the folding nodes) cost 5 to 8
   degrees of economy phase margin, and the larger gate on VBN charged too slowly after reset.
2. Larger low-threshold sinks: w=180 l=2 met the noise target at tt and ff_hot in fast mode (1.42e-10 and
   1.92e-10 V^2), but at ss_cold VBN, charged by 7.8 uA, settled at clock 3.9 instead of 3.1, so the outputs
   fell to 0 V when reset ended and recovered only at clock 4.8; w=240 l=2 missed the 75 ns settling limit at
   ss_cold (84 ns). Longer top sources with their diode halved their noise but cut the phase margin of the
   common-mode loop from about 30 to 17 degrees, and at l=3 it oscillated at ff_hot.
3. Low-threshold sinks at the old sizes, with every device on VBN changed to match (xmnbn, xmsp, xmsn, xmrps,
   xrpxs, xpdn). The layout needed no change, and `signoff run signoff/int1.toml` passes. The in-band noise
   fell by 5.7 times at tt in fast mode (3.7e-10 V^2) and by 4.6 times at ff_hot (5.65e-10). Gain moved by less
   than 0.5 dB and phase margin by less than 2 degrees, and economy settling got faster (84.2 to 67.6 ns at
   tt). This is the release's design.

With the third, `model_sndr` gives 79.8 to 85.5 dB, still 4.2 dB short at ff_hot in fast mode. What is left is
about half flicker, from the sinks, top sources and input pair, and half the sinks' channel noise, which
reaches 21 nV/sqrt(Hz) at the summing node for each sink at 10 MHz (ff_hot), so the sampled white noise alone
takes about 4e-10 V^2 in the band. Lowering both needs a changed first stage: a smaller share of sink current
against the pair's, and chopping of the first integrator, which the specification names as later work. The
sndr row stays in `signoff/pending` with the best figure.

## Degenerated first stage

The first stage of ota1 was changed for noise: a wider input pair (w=200, l=1) at 120 uA a side, folding
sinks at 180 uA on res_high_po degeneration dropping 0.11 V at ff_hot, and Miller capacitors of 1.3 pF. The
runs below were made on the schematic with `tools/spicerun` and `tools/noise_budget.py`.

- Degenerated, the replica sink of the floating PMOS (xmrps) fell into triode at ss_cold (vds 0.051 V,
  6.6 uA for 7.8 uA), because VFP sits near 0.1 V there and leaves no room for the drop. It now mirrors a
  reference line of its own (VBF), cascoded so that the reference sees the same low vds. The first,
  uncascoded VBF diode cost 8% of the output quiescent current.
- With 1.5 kOhm nulling resistors and 1.0 pF the economy phase margin at ss_cold was 53.5 degrees: in economy
  the output devices' 2/gm is 3 to 6 kOhm, so the zero moved to the right half plane near crossover.
  2 kOhm gave 59.6 degrees, and 3 kOhm with 1.2 pF gave 65 degrees but put the fast-mode zero below crossover
  at ff_hot. 2.5 kOhm with 1.3 pF keeps at least 63.9 degrees in economy and the zero above crossover in
  fast mode.
- Wake-up took 4, 9 and 3 clocks at tt, ss_cold and ff_hot. The 480 um tail gate on the IB line delayed the
  sinks at ss_cold, so the tail moved 0.38 V at reset release and the larger pair kicked the summing nodes by
  -38 mV. The tail now takes its gate from a diode of its own fed from VBF, and the VBN reference current is
  doubled to 24 uA. Moving the power-down detector to VBF and leaving the tail unclamped gave 3, 6 and 2
  clocks, with the bias 1.99% from its final value at clock 2 at ff_hot against the 2% criterion.
- The sink's saturation margin in economy is 41 to 49 mV against the 50 mV aimed at. A narrower cascode
  replica gained only about 5 mV at ss_cold and was not kept.
- The cascode-replica resistor was first given the name of the CMFB control reset switch, xrcn. ngspice
  accepted both, since the MOS and the resistor inside the two kit subcircuits expand to elements of
  different names, and only the layout script stopped on the duplicate. The resistor is now xrycn.
- Drawn with the 1.3 pF Miller units, the metal3 stubs under each unit came 0.57 um from its bottom plate
  (capm.11 and capm.2b, 1.34 and 1.2 um). Each MIM unit of ota1 now keeps 1.4 um of room on its sides and
  below.

## CMFB with gain in ota2

A common-mode loop with gain was tried in ota2 first, since ota2 is not drawn. The runs were made on the
schematic with `tools/spicerun`; the design is not in the release, whose ota2 keeps its single control
device.

- An error pair driving the control device through a lag network (a capacitor with a series resistor at its
  output) needed more than 20 pF for a usable zero, because the common-mode plant crosses over near 30 MHz.
  The loop was rebuilt as a proportional path (a pair comparing the sensed level with VCMI, mirrored into
  sinks at AP and AN) and an integral path (a pair with a cascoded mirror load into a 4 pF node that drives
  a second set of sinks). Its zero scales with IB, so it follows ECO. A new bench that opens the loop at the
  sensed level gave 63 to 68 degrees at tt, ss_cold and ff_hot in both speeds, where the single control
  device gives 21 to 39 degrees when cut the same way.
- A loop bench closed through 1 TOhm let the input common mode follow the output, which made a positive inner
  loop through the input pair. A conductance of fclk Cs2 to ground for the common mode fixed the bench.
- Ratios of unequal devices moved by 3 to 6% between corners, because the kit shifts the corner threshold by
  total width. Every mirror of the attempt was rebuilt from repeated unit devices.
- Ten mismatch seeds at ss_cold latched one amplifier with its output at +720 mV: the new sinks can only let
  go of a fifth of the tail current. Two small devices that turn the tail current into AP and AN once the
  input pair is cut off removed the latch. The static error sigma was then 1.13 mV at ss_cold and 1.06 mV at
  ff_hot (10 seeds), within the 3.3 mV aimed at, but the mean missed 3 mV at the ff corners (3.4 to 5.6 mV),
  from switching rather than the DC loop.
- At ss_cold in fast mode the whole modulator woke in 11 clocks against 7 with the single control device.
  Reset ends 3.25 clocks after EN while the bias is still arriving, the outputs fight their reset switches,
  and the slow integral path (62 mV/us) overshoots after release. A faster precharge of the integral node
  and reset boosts of unit devices brought it from 21 to 11 clocks, not below 8. The attempt was set aside
  because it loses a wake-up that the release meets.

## First-integrator phase margin read across a voltage source

- `ota1_loop` and `int1_drawn` took the loop gain as the ratio across a voltage source in series with the
  amplifier input. That ratio is exact only where the gate side's impedance is far above the summing
  node's. The 200 um input pair's gate capacitance is not small against the summing node, so the ratio
  carried an extra in-phase term and overstated the margin by 4 to 9 degrees: 58.1 degrees at ss_cold in
  economy read as a pass, where double injection (a current injection at the same break, combined by
  Middlebrook's formula) gives 54.3 degrees with the DAC at zero and 52.2 with the DAC at +1 or -1, extracted.
- Cause in the circuit: the 2.5 kOhm nulling resistors lay below 1/gm of the output devices in economy at
  ss_cold (3.2 to 4.1 kOhm there), so the Miller zero sat in the right half plane near crossover in that
  speed.
- Fix: both benches measure by double injection at each DAC level and print the worst. The nulling
  resistors are 4.4 kOhm (res_high_po, l from 9.63 to 16.8 um, in the same row of the drawing, with no change
  of area). On the schematic at ss_cold in economy, 3.75 kOhm gave 64.3 degrees and 5 kOhm 70.1, against 58.4
  with 2.5 kOhm; 5 kOhm took fast-mode settling at ss_cold from 35 to 62 ns and the fast margin at ff_hot to
  67.8 degrees, and 3.75 kOhm left about 2.5 degrees over 55 once extracted. With 4.4 kOhm, extracted
  (`signoff run` of commit d3da3fc, outside CI): 59.9 degrees at ss_cold in economy (59.6 in `int1_drawn`),
  67.0 at ff_hot in fast mode (64.5 in `int1_drawn`); fast settling 57.1 ns at ss_cold, up from 36.8; the
  in-band amplifier noise at ff_hot fast 8.0e-11 V^2, up from 6.6e-11, and the SNDR there 89.3 dB, down
  from 90.0. The wake-up common modes and the power-down current moved by less than 0.2 mV and 1 nA.
- Left as it is: in fast mode the 4.4 kOhm puts the zero near crossover, which lifts crossover, slows the
  last part of settling and widens the noise band. A resistor that follows the speed would keep the fast
  mode as it was; it needs the speed select inside ota1.
