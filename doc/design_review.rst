Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding is kept here with
its failing case, its severity, the fix in the design and the run or test that covers it. Figures named in the
last column are in the README's result tables. R19 to R26 come from a review of the plan of the loop model,
its parameter benches, the SNDR and agreement benches and the decimator with its flow, made before they were
built. R27 to R32 come from a review of that release's amplifiers and drawing, and R36 to R43 from a review of
the plan that changes ota1's first stage and the CMFB of both amplifiers, made before the change was built
with trial cells simulated at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A standard transmission gate at ss, 1.62 V, -40 C is nearly off near 0.9 V, so the Cs1 switches cannot
       settle.
     - serious
     - Low-threshold switch devices, sized for 1 kOhm on a Cs1 switch from 0.45 to 1.35 V, scaled by
       capacitance elsewhere.
     - ``benches/switch_ron.sp`` at every corner and at ss, 1.62 V, 85 C (``make switches``); dc_mean at
       ss_cold.
   * - R2
     - Two standard PMOS in the Monticelli stack need about 2 V at ss_cold, so the output stage turns off.
     - serious
     - Low-threshold output PMOS, floating PMOS and replica; output quiescent current within a factor of 2 of tt.
     - ``benches/ota_dc.sp`` at every corner and at ss and ff, 1.62 V, 85 C (``make amplifiers``).
   * - R3
     - Reset across Ci1 put the OTA inputs at VCM, where the PMOS pair is cut off.
     - serious
     - During RST each OTA holds its inputs at VCMI and outputs at VCM, with the CMFB precharged and running.
     - The modulator bench prints each OTA's input and output common-mode error and tail current at clocks 4, 8
       and 16, and ``wake_clocks``.
   * - R4
     - A loop bench closed at DC across Ci1 alone biases the pair at 0.9 V.
     - serious
     - The loop benches close DC through 1 TOhm in series with a VCM - VCMI source.
     - ``ota1_loop`` and ``ota2_loop`` print input common mode and tail current beside gain and phase margin.
   * - R5
     - The settling budget was written at tt and misses by 30 to 90% at ss_cold.
     - serious
     - Budget written at ss_cold (40 MHz unity-gain frequency with load, 20 ns slewing), res_high_po reference,
       phase margin checked at ff_hot.
     - ``signoff sim signoff/waltz.toml int1_settle --corner ss_cold`` in both speeds and ``ota1_loop`` at
       ff_hot; settle_fast, settle_economy and ota1_pm at every corner.
   * - R6
     - CI about 50 minutes with faults, and an economy transient over an hour without a tied time step.
     - serious
     - Every transient ties its maximum step to the clock period; faults aim at short rows; run times are kept.
     - The run-time table in the README and the timed whole ``signoff run``.
   * - R7
     - Adder weights on the scaled nodes move the NTF poles to a radius of 0.786.
     - moderate
     - Weights u : x1 : x2 : threshold = 1 : a1/k1 : a2/(k1 k2) : 1/2.
     - ``benches/adder_weights.sp`` prints each weight relative to u (``make adder``).
   * - R8
     - Replayed decisions make the agreement row an open-loop integral over 160 clocks.
     - moderate
     - Compare 48 clocks from clock 16, start from the transistor states, include the corner's offset.
     - The model is not built yet; listed in ``signoff/pending``.
   * - R9
     - Above about 0.95 of full scale the loop overloads and nothing recovers it.
     - moderate
     - The datasheet states the usable range shown by the model.
     - The model is not built yet; listed in ``signoff/pending``.
   * - R10
     - Comparators and the wake counter clocked from CLK during power-down, and UP and DN together short the
       references.
     - moderate
     - Strobe from clkgen held while EN is low, SR latches cleared, wake clock gated, dacdrv on VCM unless
       exactly one of UP and DN is high.
     - ``powerdown`` with CLK running in both speeds; ``both_high`` printed by the modulator bench.
   * - R11
     - The work does not fit three sessions without a fixed order.
     - moderate
     - Whole circuit at tt first, then corners and layout, then model, decimator and faults.
     - ``signoff/pending`` holds only parts not yet started after each stage.

Second review
-------------

The first cut's runs and the changed parts of the plan (layout, clkgen, common-mode budget, simulation cost,
model and decimator) were reviewed again against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Once ota1, sc1 and int1 carry layout keys the simulated netlist is Magic's flat one, and a bench that
       reads a device current inside them (``@m.xdut.xint1.xota.xmtail...``) loses its vector and voids the
       run.
     - serious
     - Device currents are read only in cells that stay schematic: the wake-up bias figure comes from the
       bias cell, and ``ota1_loop`` prints the bias cell's sink current in place of the ota1 tail current.
       sp, sn, OUTP and OUTN are labelled in int1's top cell.
     - ``modulator``, ``ota1_loop`` and ``bias_startup`` print every figure in the ``signoff run`` of
       ``.ci/run`` with the layout keys set.
   * - R13
     - Common-mode terms that no CMFB sees kept the wake-up row open: the ota2 summing nodes 11 to 12 mV
       below VCMI, and the ota1 outputs held 45 mV low during RST at ss_cold.
     - serious
     - VCMI follower sink raised to 48 uA so that VCMI settles before RST ends and recovers within each
       phase; ota1 reset switches on the output-stage gates widened to 4 um and on the outputs to 36 um;
       CMFB refresh capacitors equal to the sense capacitors in both OTAs (100 fF); half-width dummy
       switches on the sc2 top plates and summing nodes; ota2 control mirror ratio 1.33.
     - The modulator bench prints each common mode at clocks 4, 8 and 16 and its static value at the end of
       the run (README wake-up table).
   * - R14
     - The whole-modulator transient cost 15 CPU-minutes at tt, and CI took 46 to 64 minutes.
     - serious
     - Phase, DAC and reset drivers as the project's own sized inverters, fewer and slower delay stages,
       and a maximum step no finer than the decisions and common modes need. The drawn cells are
       simulated from a copy of Magic's netlist with each device's fingers merged into one instance
       (``tools/merge_fingers.py``, m and the kit's mismatch factor mult equal to the finger count), 147 devices in int1 against Magic's 444.
     - The side-by-side timing and the CI run-time table in the README; ``tests/test_merge_fingers.py``.
   * - R15
     - A fixed bench bias current puts ss_cold economy at about twice its real current.
     - moderate
     - ``int1_drawn`` takes the bias cell's current, VCMI and VBCM at each corner and speed from the
       ``ota1_loop`` runs, keyed on temperature.
     - ``int1_drawn.pm_deg`` beside ``ota1_loop.pm_deg`` in the README at every corner and speed.
   * - R16
     - The strobe rose as soon as EN rose in a phase 2, so the first decision was taken on adders that had
       never sampled.
     - moderate
     - The strobe is enabled from the wake counter's second stage.
     - ``both_high`` counted from clock 1 in every modulator run, and runs with EN rising 2 ns before a CLK
       edge at ss_cold and ff_hot (README).
   * - R17
     - Ideal capacitors in ota1 and sc1, PMOS bodies on seven nets and dummies on two nets would stop LVS.
     - moderate
     - No ideal element in a drawn cell, one tapped n-well for each PMOS body net, every dummy on one net.
     - ``signoff run signoff/int1.toml`` (drc and lvs) in ``.ci/run``.
   * - R18
     - ``settle_ns`` was timed against the value at the end of the same phase, which hides a tail that runs
       past it.
     - moderate
     - ``int1_settle`` first runs the same step with a phase four times longer and times the settling
       against that value; a step still outside the band at the end of its phase reads as the whole phase.
     - ``int1_settle`` prints ``settle_ns`` and ``settle_error_pct`` at every corner in CI.
   * - R19
     - With the transistor decisions replayed, x1 runs open loop, so any DC difference between model and
       transistors grows by k1 each clock. 0.47 mV at the input is enough to reach 5% of the 0.225 V peak over
       48 clocks, and a DC offset deck does not see clock feedthrough or charge injection.
     - serious
     - The model's first-integrator offset is the drift of x1 over six clocks at zero input and zero DAC level
       in a clocked run of the whole integrator pair (``benches/model_steps.sp``), at the same corner and speed.
     - ``model_agreement`` at every corner and speed in CI, which also prints ``offset1_mv`` and
       ``end_difference_mv``.
   * - R20
     - Which decision belongs to which clock was not defined. Read one clock off, the replay differs by
       0.45 V, 200% of the peak.
     - moderate
     - The decision of clock n is taken at the end of its phase 1 and read at the rising edge of clock n + 1;
       x1 of clock n is read 1 ns before that edge.
     - ``tests/test_model_agreement.py``: the model replaying its own run agrees within 0.01%, and the same
       decisions one clock early or late differ by more than 50%.
   * - R21
     - The amplifier's white noise was referred to the input with (Cs1 + Ci1 + Cp)/Cs1, which overstates it by
       at least 9.5 dB. The charge that moves is Cs1 times the summing-node voltage, so the gain is 1 in the
       band.
     - serious
     - ``.noise`` of the first integrator in its integrating phase at the summing nodes
       (``benches/ota1_noise.sp``), referred with a gain of 1. The part above the band is taken as sampled
       white noise and the part inside the band stays there.
     - ``model_sndr`` prints ``noise_ota_in_band_uv`` and ``noise_sampling_in_band_uv`` at every corner.
   * - R22
     - The largest slope of x1 includes the kick through Ci1 at the DAC edge, several times the slew rate, and
       errors against the ideal step put the 0.03% gain error into the time constant.
     - moderate
     - The step settles out in a phase four times as long in the same run. The time constant comes from the
       1% and 0.1% exits against that settled value, the slew rate from the 10% exit with the same slew and
       exponential form that the model uses, and any error at the real phase end beyond that form is kept as a
       residual.
     - ``model_sndr`` prints the measured and the modelled end-of-phase error at every corner.
   * - R23
     - One 2^16-point record scatters by about 0.55 dB between seeds, and a test limit of 0.5 dB on a sine in
       random noise fails a third of its seeds.
     - moderate
     - ``model_sndr`` sums the spectra of four fixed seeds. The analysis is separate from the file reader, and
       its known-SNDR test uses in-band tones of known power.
     - ``tests/test_sndr.py``; ``model_sndr``.
   * - R24
     - The first word's latency and the word width were not fixed by any test; a 25-bit datapath passes a
       -6 dBFS sine.
     - minor
     - The word at clock 784 + 256 m holds the filter output at clock 782 + 256 m (window of samples 17 to
       782 for the first), and the bench drives UP and DN alone for 1296 clocks each, expecting exactly
       +2^24 and -2^24.
     - ``decimator_sim`` and the planted fault ``decimator_one_bit_short``.
   * - R25
     - One Liberty file for each side does not bound the flow's timing: ss at 100 C is slower on some arcs
       and ff at 100 C faster on some.
     - minor
     - The flow repairs at ss_n40C_1v60 and ff_n40C_1v95, and the routed result is timed at ss_n40C_1v60,
       ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, each alone, with the 5% derate.
     - ``decimator_flow`` prints the worst setup and hold slack over the four.
   * - R26
     - The CI estimate for the model rows was low: six 66-clock transistor runs and their parameters cost
       about 34 CPU-minutes, not 25.
     - moderate
     - The agreement runs measure no noise and no comparator offset, which replayed decisions do not use.
       Benches share no results, so each measures its own parameters.
     - The CI record in the README.
   * - R27
     - At ff_hot in fast mode the in-band amplifier noise is 9.7e-10 V^2, flicker 62%, the two folding sinks
       76% of it. The sinks carry twice the pair's current at gm/Id 11 to 14 against the pair's 4.8 to 6.3.
       The model's SNDR is 79.8 dB.
     - serious
     - Sinks degenerated by poly resistors with every device on their bias line to match, a pair of larger
       transconductance, Miller capacitance raised with it, more tail current.
     - ``make noise`` (``tools/noise_budget.py``) at tt and ff_hot in both speeds; ``model_sndr``.
   * - R28
     - In the drawn int1 the CMFB sense node couples 19.4 fF to OUTN and 6.1 fF to OUTP, so each x1 step
       kicks the output common mode, and the decision classes spread by 15.6 to 19.6 mV at the ota1 output.
     - serious
     - Mirrored halves in ota1, sc1 and int1, with each pair of nets in mirror-image lanes.
     - ``tests/test_net_symmetry.py`` on the extracted int1; the decision-class means and their spread
       printed by ``benches/modulator_post.py`` in every modulator run.
   * - R29
     - The CMFB control device runs at 1.73 uA/um against 1.96 uA/um in its VBCM replica, with its drain
       0.43 to 0.96 V against the replica's 0.69 to 0.75 V, a static ota1 output error of -9.2, -5.9 and
       -11.3 mV at tt, ss_cold and ff_hot.
     - serious
     - Gain in the CMFB loop, a control device at the density of its reference, smaller CMFB switches.
     - ``make amplifiers`` (``benches/ota_dc.sp``) at the corners and crossings.
   * - R30
     - The controlled current is a fifth of the sink current, so a sink-reference error reaches the control
       device five times over: an expected static sigma of 12.4 mV in ota1 and 15.9 mV in ota2.
     - serious
     - An error pair comparing the sensed level with VBCM drives the control device, which divides every
       current term by its gain.
     - ``make mismatch`` (10 seeds at ss_cold and ff_hot); three seeds of the whole modulator at ff_hot.
   * - R31
     - The noise bench read the summing nodes, on the amplifier side of the summing switches, while what is
       sampled is the voltage across Cs1 (4.60e-10 against 3.64e-10 V^2 of folded white noise at ff_hot).
     - moderate
     - ``benches/ota1_noise.sp`` reads the differential voltage across the Cs1 plates.
     - ``model_sndr`` and ``make noise``, which both read it.
   * - R32
     - FP 95.9 fF against FN 77.2 fF, sp-TAIL 19.3 against 7.9 fF, sn-VCMI 14.1 against 2.6 fF; the README
       gave Magic's 366 fF on sp and 547 fF on OUTP as wiring, which includes the metal4 over metal3 under
       each MIM unit that the kit's model already holds.
     - moderate
     - Mirrored lanes (R28); the README splits each total into wiring and the part under the MIM units.
     - ``tests/test_net_symmetry.py``.

   * - R36
     - An error pair with a capacitor at its output adds a second integrator to a common-mode loop whose Miller
       output stage already integrates: margins of -13, -18 and -23 degrees at ss_cold, tt and ff_hot, and
       still -3 to -5 degrees with 1 to 5 pF.
     - serious
     - Not built in the release. The attempt in ota2 used a proportional path beside an integral one
       (``doc/failures.md``, CMFB with gain in ota2).
     - A common-mode loop bench opened at the sensed level; not in the release.
   * - R37
     - A lag zero at a fixed resistor does not follow economy, where the pair's gm falls to a quarter: 32.9
       degrees at ss_cold and a common-mode swing of +0.72 to -0.70 V in an economy transient.
     - serious
     - Not built. The ota2 attempt's zero scales with IB.
     - As R36.
   * - R38
     - An error-pair output parked at VSS and charged by the pair alone leaves the controlled top sources off
       after reset: the output common mode at +0.72 V (ss_cold) and +1.07 V (ff_hot) at clocks 4 and 5.
     - serious
     - Not built. The ota2 attempt precharged its integral node from a 48 uA replica in reset and still woke
       in 11 clocks at ss_cold, which is why it was set aside.
     - ``modulator`` wake-up at every corner.
   * - R39
     - With a 0.2 V degeneration drop the sink cascode is in triode at ff_hot (vds 0.109 V against vdsat
       0.146 V) and at ff, 1.62 V, 85 C.
     - moderate
     - The drop is 0.11 V at ff_hot, and the cascode replica carries a matching resistor.
     - ``benches/ota_dc.sp`` prints vds - vdsat of sink and cascode (``make amplifiers``): at least 67 mV in
       fast mode at every corner and crossing, 41 to 49 mV in economy.
   * - R40
     - The planned pair reaches gm/Id 10.6 at tt, 2.3 to 2.5 times the old gm rather than 4 to 6, while Cc
       doubles and the slew rate falls to 45 V/us at ss_cold.
     - moderate
     - A wider pair (w=200) at 120 uA a side and a 240 uA tail, with 1.3 pF Miller capacitors.
     - ``int1_settle`` on the extracted core at every corner.
   * - R41
     - With the old 4.9 kOhm nulling resistors the zero falls at 36 MHz, inside the new loop bandwidth.
     - minor
     - 2.5 kOhm, between twice 1/gm of the output devices in fast mode and in economy; 4.4 kOhm since R44.
     - ``ota1_loop`` on the extracted core.
   * - R42
     - The noise target holds with margin, but the 1/Cc argument covers the first stage only, and the poly
       resistors show no flicker in the kit's model.
     - minor
     - ``doc/noise_budget.md`` states both.
     - ``make noise``.
   * - R43
     - The control device's drain and its load reference differ by 0.2 to 0.34 V, and an error-pair tail at
       VBCM (0.746 V at ss_cold) has 36 mV of headroom.
     - minor
     - Not built. The ota2 attempt compared at VCMI instead.
     - ``make amplifiers``, ``make mismatch``.
   * - R44
     - A voltage-only loop break overstated ota1's margin; double injection gave 52.2 degrees at ss_cold economy.
     - moderate
     - Double injection at each DAC level; nulling resistors 4.4 kOhm.
     - ``ota1_loop``, ``int1_drawn``.
