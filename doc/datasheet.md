# WALTZ datasheet

WALTZ is a second-order delta-sigma ADC modulator for the housekeeping channel of a battery power-management
chip, built from SKY130 1.8 V devices. It converts a differential input of up to ±0.9 V around 0.9 V into a
tri-level bitstream at an oversampling ratio of 256, and a sinc3 decimator turns the bitstream into 26-bit
words. The modulator is a fully differential switched-capacitor loop with a cascade of integrators and
feedforward (a1 = 0.7639, a2 = 0.4721), a class-AB first amplifier and two StrongARM comparators. It is built
to be switched on for bursts of conversions: with EN low it draws only leakage, and its start-up sequence
takes a fixed number of clocks.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | input | differential input, full scale ±0.9 V around 0.9 V |
| VREFP, VREFN, VCM | input | references, 1.35 V, 0.45 V and 0.9 V, from the bench or the chip |
| CLK | input | 5.12 MHz (fast) or 1.28 MHz (economy); CLK high is phase 1 |
| EN | input | high to convert; low stops the bias, the phases and the comparators and clears the loop |
| ECO | input | static speed select, high for economy |
| UP, DN | output | tri-level decision (+1, 0, -1), stable at the rising CLK edge |
| data[25:0], valid | output | decimator word and its strobe (Decimator) |

VINP, VINN, VREFP, VREFN and VCM each charge a 2.5 pF capacitor (Cs1) once a clock, the references through
the DAC switches, besides the smaller capacitors of the two adders; the figures in this datasheet are for
sources of 50 ohm.

## Modes

| Mode | CLK | Signal band | Amplifier bias | Supply current at tt |
|---|---|---|---|---|
| fast (ECO low) | 5.12 MHz | 10 kHz | 1 | 0.950 mA |
| economy (ECO high) | 1.28 MHz | 2.5 kHz | 1/4 | 0.270 mA |
| off (EN low) | running or stopped | | off | 104 nA at tt, 85 C; 669 nA at ff, 85 C |

## Timing

Clock n is the n-th rising CLK edge after EN rises. The bias starts with EN, and both integrators are held
in reset with their inputs at VCMI and outputs at VCM for the first four clocks. The comparators take their
first decision at the end of phase 1 of clock 2. UP and DN change shortly after CLK falls and are stable at
the next rising edge, where the decimator samples them. The bitstream is to be used from clock 16.

The decimator discards the samples of clocks 1 to 16 and flags its first word at clock 784 = 16 + 3 x 256,
holding the filter over the samples of clocks 17 to 782. A new word follows every 256 clocks: every 50 us in
fast mode and every 200 us in economy. The first word therefore comes 153 us after EN in fast mode and 613 us
in economy, to within a clock, since EN may rise anywhere in a clock.

| Event | Clock after EN | Fast | Economy |
|---|---|---|---|
| reset released | 5 | 0.98 us | 3.9 us |
| bitstream valid | 16 | 3.1 us | 12.5 us |
| first word, valid high | 784 | 153 us | 613 us |
| later words | every 256 | 50 us | 200 us |

## Decimator

| Port | Function |
|---|---|
| clk, en | modulator clock and enable; EN low clears every register at once |
| up, dn | decision from the modulator; both high reads as 0 |
| data[25:0] | two's complement, 2^24 times the mean decision over the window (+2^24 for a constant UP), held between words |
| valid | high for one clock with each new word |

For a DC input u (V, differential) the word is 2^24 u / 0.9 V. The filter is sinc3 with a decimation of 256,
so its zeros lie at multiples of the word rate (20 kHz fast, 5 kHz economy), and a tone at the band edge, half
the word rate, is attenuated by 11.8 dB. A flat response across the band needs a compensating filter after
the decimator.

## Performance

Every row of the specification, from `signoff run` on this release (commit d3da3fc, outside CI), with its
worst figure over the sign-off corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, high R and C; ff_hot:
ff, 1.98 V, 85 C, low R and C) and both speeds. The first integrator (ota1, sc1) is its extracted layout in
every row that holds it; the other blocks are schematics with junction areas and estimated wire loads.

| Row | Limit | Worst figure | Corner, speed | Source |
|---|---|---|---|---|
| ota1 open-loop DC gain | ≥ 46 dB | 84.6 dB | ff_hot, fast | extracted |
| ota1 loop phase margin with its load, by double injection, worst DAC level | ≥ 55 deg | 59.9 deg | ss_cold, economy | extracted |
| ota2 loop phase margin with its load | ≥ 55 deg | 63.2 deg | ss_cold, economy | schematic |
| first integrator settling to 0.05%, fast | ≤ 75 ns | 57.1 ns | ss_cold | extracted |
| first integrator settling to 0.05%, economy | ≤ 300 ns | 134.4 ns | ss_cold | extracted |
| bias current after a supply ramp | ≥ 1 uA | 4.09 uA | ss_cold | schematic |
| wake-up | ≤ 8 clocks | 177 clocks, not met | ss_cold economy, ff_hot both | transistors, extracted core |
| bitstream mean, half scale, clocks 16 to 175 | 0.48 to 0.52 | 0.506 | ss_cold, both | transistors, extracted core |
| bitstream mean, negative half scale | -0.52 to -0.48 | -0.494 | tt, both | transistors, extracted core |
| bitstream mean with mismatch, 3 seeds | 0.48 to 0.52 | 0.494 | tt, fast | transistors, extracted core |
| supply current, fast | ≤ 1.6 mA | 0.950 mA | tt | transistors, extracted core |
| supply current, economy | ≤ 0.45 mA | 0.270 mA | tt | transistors, extracted core |
| SNDR at -6 dBFS | ≥ 84 dB | 89.3 dB | ff_hot, fast | model |
| model against transistors, sampled x1 | ≤ 5% of peak | 0.52% | tt, fast | model and transistors, extracted core |
| decimator words that differ from the reference | 0 | 0 | | logic, Icarus |
| decimator outputs unknown after reset | 0 | 0 | | logic, Icarus |
| decimator routing violations | 0 | 0 | | routed layout, sky130_fd_sc_hd |
| decimator setup slack, 5% derate | ≥ 0 ns | 76.79 ns | ss_n40C_1v60 | routed layout |
| decimator hold slack, 5% derate | ≥ 0 ns | 0.210 ns | ff_n40C_1v95 | routed layout |
| SNDR at -6 dBFS, stretch | ≥ 90 dB | 89.3 dB, not met | ff_hot, fast | model |
| power-down current at 85 C, stretch | ≤ 200 nA | 669 nA, not met | ff_hot | transistors, extracted core |
| input offset, one sigma, untrimmed | reported | 1.77 mV | tt, fast, 30 samples | transistors, extracted core |
| area of the drawn first integrator | reported | 128380 um2 | | layout |

Thermal noise in the SNDR rows is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the model takes the noise of the first integrator from `.noise` across the Cs1 plates
with the integrator in its integrating phase, and from kT/C of the sampling capacitors. The first integrator's
amplifier leaves 3.0e-11 to 8.0e-11 V^2 in the band on the extracted core (`doc/noise_budget.md` has each
device's share).

## Curves

The curves are drawn by `make plots` (`tools/datasheet_plots.py`, with `tools/sndr_sweep.py` for the amplitude
sweep). The spectrum, the amplitude sweep with its overload figures and the wake-up plot below were made on
an earlier release (commit d144e74, before the degenerated first stage and the mirrored drawing of ota1) and
do not describe this one: its SNDR at -6 dBFS is in the performance table above, and its wake-up in
Limitations. They show the shape of each curve only.

Output spectrum of the model at -6 dBFS, both speeds, earlier release (commit d144e74), with the parameters
measured at ff_hot on that release (the plot shows noise seed 1):

![spectrum](spectrum.png)

SNDR against input amplitude on the model, earlier release (commit d144e74), ff_hot parameters of that
release (`make sweep`, two seeds at each amplitude):

![SNDR against amplitude](sndr_amplitude.png)

On that release the SNDR rose decibel for decibel from -80 dBFS, peaked at -1 dBFS and fell at full scale,
where the loop overloads, and after 512 clocks of a DC input of 1.2 times full scale the model's integrators
were back within 1.1 times their -6 dBFS peaks 10 clocks after the input returned to the sine. The figures of
that sweep are not repeated here, because they do not hold for this release. The overload behaviour rests on
the model's output swing limit, which is an estimate from the output stage's headroom.

Wake-up of the common modes and the bias current on transistors, fast mode, half-scale input, ff_hot,
earlier release (commit d144e74); it shows a decision ripple that this release's mirrored drawing removed:

![wake-up](wakeup.png)

Drawn first-integrator core (ota1 below, sc1 above), 128380 um2:

![int1](int1_layout.png)

## Limitations

- The wake-up row (8 clocks) is met at tt in both speeds and at ss_cold in fast mode (2 to 6 clocks) on the
  extracted core, and missed at ss_cold in economy and at ff_hot. The switched-capacitor CMFB of each
  amplifier has no gain, and the ota1 output settles 10.7 to 16.8 mV off VCM there, with the ota2 input
  following it. The bitstream mean from clock 16 is within its limits in every case.
- With device mismatch the static common-mode error of that CMFB has a sigma of 10 to 18 mV (measured on an
  earlier first stage), against the 10 mV of the wake-up criterion.
- The SNDR at -6 dBFS is 89.3 to 92.2 dB on the model, just under the 90 dB stretch figure at ff_hot.
- The power-down current at 85 C is 669 nA at the fast corner, from the leakage of the low-threshold switches
  and the logic.
- The input offset is not trimmed (1.77 mV one sigma).
- The decimator has no droop compensation (11.8 dB at the band edge).
