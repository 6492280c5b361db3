Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and
the plan and who tried to break it with worked cases. A second reading of the plan and the
specification followed with three more cases (R10 to R12). A review of the landed schematic then
measured five more (R13 to R17), and their fixes brought two further cases (R18 and R19). The
model, the test mode and their benches brought the last two (R20 and R21). Every case below was
accepted. None of them eased a requirement.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The worst of 30 mismatch samples at tt misses 50 dB CMRR for any practical size, because
       the residual (gm1 - gm15) - (gm2 - gm16) carries a per-instance sigma(L) that area does
       not shrink (about 37 dB expected).
     - fatal to cmrr
     - A balance trim of 0.16u replica fingers beside M15 and M16, set per sample by a search
       (seven bits since R18). M1, M2, M15 and M16 are eight repeated unit instances each. The
       untrimmed CMRR is printed beside the trimmed one.
     - ``ota_cmrr`` with 30 samples (``cmrr_db``, ``cmrr_untrimmed_db``, ``trim_code``) and the
       trim-search tests in ``tests/test_measure.py``
   * - R2
     - A first-stage gain of 5 puts the pole at A and B too close to the hold-loop crossover, and
       the margin drops below 60 degrees.
     - fatal to phase_margin
     - A1 is held near 1.5 (R1 = R2 = 6 um of 1 um rppd, about 1.6 kOhm), and the gain comes from
       cascoded output legs. The PMOS mirror runs at L = 0.2 um to keep its pole high.
     - ``loop_ac`` (``pm_deg``)
   * - R3
     - The feedback factor is near 0.76 once the M1 gate, its Miller term and the sense
       resistors are counted, not 0.87.
     - degrades settling, SFDR and held error
     - Every budget uses 0.76, and the benches simulate the real input capacitance.
     - ``loop_ac``, ``step``
   * - R4
     - DC gain falls about 1.7 dB at the ss crossing with bcs passives, since A1 = gm1·R.
     - degrades margin at a crossing
     - The output legs are cascoded, so the gain budget rests on them.
     - ``ota_ac``, and the crossings run outside CI before the corners close (pending)
   * - R5
     - A slew measured from 10% of the transition counts the linear response and the
       charge-sharing jump when S2 closes, on what is only a 0.4 V output transition.
     - bench measured the wrong thing
     - Slew is the steepest slope between 20% and 80% of the transition, on a 10 ps grid.
     - ``step``, and the ramp, exponential and swapped-edge cases of the step tests
   * - R6
     - A settling reference read 60 ns after the hold edge includes the R3/R4 droop.
     - bench measured the wrong thing
     - The final value is a straight line fitted late in a stretched hold and taken back to 20 ns
       (see R11 for the window).
     - ``step``, and the known-droop case of the step tests
   * - R7
     - A test mode with one-sided thresholds passes an amplifier of gain 2.
     - bench measured the wrong thing
     - Each step is held for two samples and compared against FS - 40 mV and FS + 40 mV, so a bit
       passes only inside the window.
     - ``testmode``, not built yet (``hokamp:spec:testmode`` in ``signoff/pending``)
   * - R8
     - Start-up has no margin, and the whole-circuit benches could start with an unsettled common
       mode, since the CMFB node has no DC path.
     - fatal to startup, bench measured the wrong thing
     - Cr is about half of Cc, the start-up time counts from the start of the ramp, and every
       whole-circuit bench but ``startup`` sets the CMFB node with ``.ic`` and starts its record
       after warm-up periods. ``sfdr`` prints the output common-mode drift.
     - ``startup``, ``sfdr`` (``cm_drift_mv``)
   * - R9
     - A noise estimate of 2kT/C alone leaves out the OTA in hold.
     - degrades a datasheet figure
     - The hold-phase term is taken from ``.noise`` and added to kT/C, as an estimate.
     - ``noise``, an ac bench of the ota in hold from 1 MHz, whose figures the datasheet gives
   * - R10
     - A start-up record of 3 us can never report more than 3 us against a 5 us limit, and a
       band around the record's own end passes a circuit stuck at a rail.
     - the startup row could not fail
     - The ramped run lasts 5.5 us, beyond the 5 us limit, and each quantity is sampled once a period and held to a 1%
       band around the last sample of a settled run of the same circuit in the same deck, so a
       stuck or unfinished start-up fails.
     - ``startup``, and the stuck-rail and 3% cases of the start-up tests
   * - R11
     - A line fitted between 40 and 60 ns absorbs a settling tail of tens of ns (0.3% with
       30 ns reads as 0.04% instead of 0.15%).
     - bench measured the wrong thing
     - The hold is stretched to 320 ns and the line is fitted between 200 and 300 ns.
     - ``step``, and the 30 ns tail case of the step tests
   * - R12
     - Rows bound to extracted transistors (gain, unity-gain frequency, slew, settling, model
       agreement) can be met by the schematic.
     - a row could pass on the wrong netlist
     - ``ota_ac``, ``step`` and ``model`` must use the extracted ``ota`` and ``cmfb`` once they
       are drawn, and fail when either is missing. Both cells are now drawn, and every bench of
       ``signoff/hokamp.toml`` simulates them extracted in the same run.
     - ``ota_ac`` and ``step`` at every corner on the extracted cells; ``model`` is not built
       yet (``model`` in ``signoff/pending``)
   * - R13
     - The output legs clip at the swing peaks and set the SFDR. At ss_hot with 0.2 V per side,
       M10c was 112 mV and M11c 58 mV into triode, and the hold amplifier added an HD3 of
       -60.5 dBc (SFDR 60.4 dB).
     - fatal to sfdr margin
     - The output legs run at about 40% of their former current density (2u/0.3u NMOS and 2u/0.13u
       PMOS fingers), and the cascode gates are set from the swing peaks (RP and RN of the bias
       cell). SFDR at ss_hot is 81.8 dB on the schematic and 81.6 dB with the ota and cmfb
       extracted.
     - ``sfdr`` at every corner
   * - R14
     - Slew has no room for wiring. 20 fF on A and B or on the outputs takes ss_hot under
       200 V/us, because M10 and M11 go into triode under fixed cascode gates.
     - fatal to slew_rise and slew_fall once extracted
     - The same resizing as R13, with vcasn about 40 mV high. 250 V/us at ss_hot on the schematic,
       246.7 V/us with 20 fF more on A and on B, and 245.7 V/us with the ota and cmfb extracted.
     - ``step`` at every corner, on the extracted ota and cmfb
   * - R15
     - The booster sink M17 sits at the edge of triode (-9 mV at ss_hot, +17 mV at ff_cold).
     - degrades booster_inversion
     - ncas is raised by a 1u/2u MN7 in the bias cell. M17 is 57 to 82 mV clear of triode.
     - ``booster`` at every corner, and an operating-point print of M17
   * - R16
     - The bootstrap cascode M8 reaches 1.55 V (S1) and 1.75 V (S2) drain-source at ff_cold, over
       the 1.5 V of the sg13_lv model, because the stack node falls before the gate.
     - device rating exceeded
     - M9 discharges the stack node into the bottom plate, with a 2u M3. 1.37 V worst at ff_cold
       with the ota and cmfb extracted.
     - ``step`` (row ``boot_vds`` of the project's own, at every corner)
   * - R17
     - The slew rows read outp - outn, which the documents did not say.
     - a row could be read two ways
     - The README states that the rows read the differential output, and ``step`` prints each
       output's own rates (``slew_outp_rise_vus`` and the others).
     - ``step``, and the single-output cases of the step tests
   * - R18
     - A six-bit trim step of 0.38% of gm15 leaves up to half a step, so the worst of 30 samples
       stayed at 54.0 dB against the 60 dB stretch row.
     - misses the stretch CMRR row
     - A seventh bit of one 0.16u/5u finger halves the step at the same range. The nominal code is
       now 64.
     - ``ota_cmrr`` with 30 samples
   * - R19
     - The whole-circuit operating point fails at the sf, 1.08 V, -20 C crossing, so the hold
       bench printed nothing there.
     - a check could not run at a crossing
     - Every whole-circuit bench ramps its supply from zero in 50 ns (``startup`` in its settled
       run), which finds the operating point at every corner and crossing by one method.
     - ``make crossings`` (``hold`` at every crossing)
   * - R20
     - At ss_cold the trim switches that pass vrep (0.3u/0.13u) conduct 2.5 MOhm at 0.56 V, so the
       replica gates lag vrep for microseconds after the supply ramp. The held output drifted by
       -0.089 mV/us over the sfdr record (65.6 dB, extracted), and the model disagreed by 1.57 mV.
     - degrades sfdr and the model agreement at ss_cold
     - The switches are 0.3u/0.5u, whose lower threshold gives 76 kOhm. 90.2 dB and 0.27 mV at
       ss_cold, extracted.
     - ``sfdr`` and ``model`` at ss_cold
   * - R21
     - Thresholds centred on vocm, or on the output common mode averaged over a whole period, sit
       4 to 14 mV from the held common mode. The latch trip point moves by about 1.9 mV per mV of
       that difference, so by up to 27 mV against the 40 mV window.
     - test mode could pass or fail a good part
     - The testmode bench centres the thresholds on the output common mode taken in the last 5 ns
       of each hold. It prints that difference at each reading (``cm_offset1_mv`` and the others).
     - ``testmode`` at every corner
