Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding is kept here with
its failing case, its severity, the fix in the design and the run or test that covers it. Figures named in the
last column are in the README's result tables.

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
