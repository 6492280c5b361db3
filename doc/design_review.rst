Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and
the plan and who tried to break it with worked cases. A second reading of the plan and the
specification followed with three more cases (R10 to R12). A review of the landed schematic then
measured five more (R13 to R17), and their fixes brought two further cases (R18 and R19). The
model, the test mode and their benches brought two more (R20 and R21). A review of the signed-off
design, reading its netlists and simulating them, found sixteen more (R22 to R37), in the benches,
in the extracted netlist that is signed off, in the drawing of the core and in the circuit, and the
CI runs that followed brought the last two (R38 and R39). Every case below was accepted, and three
of them (R24, R34 and R36) stand unmet on the pending list. None of them eased a requirement.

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
   * - R22
     - The noise bench integrated the static hold loop from 1 MHz, which leaves out about 85 uV of
       flicker noise, and took kT/C as 2kT/Cs (91 uV) where 2kT/(β·Cs) is 103 uV.
     - noise figure of the datasheet too low
     - The ota's input-referred density from an open-loop ``.noise`` (flicker included), shaped by
       A/(1 + Aβ) with A from the hold loop so that the R3/R4 leak below 300 kHz drops out,
       integrated from 1 kHz, plus kT/C with β and Cs measured. The ota part is split by device
       group.
     - ``noise`` at tt and ``noise_corners`` at every corner, and ``tests/test_noise.py``
   * - R23
     - The stress figure was read on the bootstrap devices alone, by fixed names, so the ota (as
       extracted), bias, cmfb, sampler and latch were never read.
     - bench measured less than its row claims
     - The step and test-mode decks list the netlist that ngspice runs and take the peak of every
       terminal pair of every MOS device whose immediate parent is a cell of the project's own.
       The kit standard cells (the clkgen, and the latch's output gates) are named as outside.
     - ``stress`` and ``stress_testmode`` at every corner, and ``tests/test_stress.py``
   * - R24
     - The drain of the bootstrap cascode M8 is an n+ diffusion on the boosted gate, so its
       junction to the substrate sees the input plus the boost: 2.065 V at ff_cold (step) against
       1.6 V.
     - fails the junction stress rows
     - None built. Three PMOS discharge paths were tried on the block bench at ff_cold and each
       failed (design notes, the bootstrap cascode drain on the boosted gate). The rows stand on
       the pending list with their figures.
     - ``stress_junction`` and ``stress_junction_testmode``, pending
   * - R25
     - The joined ota netlist wrote N fingers as one device with ng = N, and the kit scales the
       gate fringe capacitance by 1/ng, so it carried 52.9 fF of fringe against 227.6 fF in
       Magic's netlist. It read 62.07 degrees of hold-loop margin at ss_cold against 60.27.
     - sign-off on a kinder netlist than the layout
     - Unmatched devices are written as one finger's width with ng = 1 and m equal to the finger
       count. The fingers and units of the matched devices are never averaged: identical ones share
       a line with m equal to their count (exact at a corner, R39), and the trim search splits each
       such line into instances of their own for their mismatch draws.
     - ``tests/test_fingers.py`` and the trim tests in ``tests/test_measure.py``, and ``loop_ac`` at
       ss_cold and ``step`` at ss_hot, equal on the joined and on Magic's netlist (design notes)
   * - R26
     - inn ran beside vrep in two channels and inp never did (6.65 against 0.84 fF), and the
       inputs carried 33.8 and 30.6 fF. A 41 mV common-mode step moved the held output by 190 uV
       more on the extracted ota than on the schematic.
     - degrades CMRR and offset as drawn
     - The inputs sit on mirrored tracks in every channel, and the metal4 links run in mirrored
       lanes beside the array with tie shields beside the input lanes.
     - ``make pairs`` (32.61 and 32.48 fF, 10.02 and 10.03 fF to vrep), and ``make cm_step``
       (10 to 26 uV of the held change is the layout's own, design target 40 uV)
   * - R27
     - a carried 83.0 fF and b 89.7 fF, because the channel orders put b nearer the tie, vcasn and
       the output tracks.
     - unequal poles at A and B, degrades CMRR
     - a and b each take the upper track on their own side and the lower one on the other,
       changing over at the centre of the channel.
     - ``make pairs`` (88.31 and 87.90 fF), ``loop_ac``
   * - R28
     - Both array rows repeated one pattern, so the centroids agreed but the spreads did not (mean
       x² of 99.9, 78.6, 64.5 and 57.4 um²), and M13 and M14 sat in one row each, 9.6 um apart.
     - degrades matching of the pair and the replicas
     - The second row is the first reversed, every device has its centroid at the array's centre
       and a mean x² of 75.1 um², and M13 and M14 take the row ends crosswise.
     - ota LVS, and the ``ota_array_unit`` and ``one_unit_m14`` faults
   * - R29
     - R1/R2 were one segment each side by side, R3/R4 alternated ABAB, and the end units of M3/M4
       stood beside resistor dummies.
     - degrades matching of the loads and the sense resistors
     - R1/R2 are two ABBA units each, R3/R4 are ABBA and BAAB groups with dummies, and M3/M4 have
       transistor dummies.
     - ``make pairs`` (R3/R4 chain nodes within 0.19 fF), ota DRC and LVS
   * - R30
     - Metal4 trim links and the a, b and vrep links crossed the array unevenly (over the gates of
       M1 3.0 um², of M2 4.4 um², of M15 and M16 none).
     - degrades matching of the pair and the replicas
     - Every link runs in lanes beside the array, with no metal4 over any array gate.
     - ota DRC and LVS, ``make pairs``
   * - R31
     - The ota's 654 uA came through a 0.3 um metal4 strap with a single via in each layer per tie
       row.
     - supply drop and electromigration margin
     - 2.4 um metal4 straps with five cuts in each via layer at every tie strip.
     - ota DRC, ``make rules``
   * - R32
     - Cc and Cr were mirror pairs with no dummy capacitors, CR1 and CR2 stood 36.6 um apart, and
       r1b and r2b differed by 1.09 fF (16%) because the vcmref and vocm tracks ran to one edge
       only.
     - degrades the output common mode and the CMFB's balance
     - One row D CC1 CR1 CR2 CC2 D with dummies on vss, both pairs centred on the axis, and the
       shared tracks and rails drawn from edge to edge.
     - ``make pairs`` (r1b and r2b 5.396 fF each), ``signoff run signoff/cmfb.toml``
   * - R33
     - The CMFB reference replica MN6 ran in triode at a fixed current while MC1/MC2, which it
       copies, were saturated, so the outputs settled 4 to 53 mV from vocm (-53 mV at ss_cold).
     - costs swing at the peaks, degrades SFDR at the slow corners
     - vcmref comes from a copy of an output leg at a third of its finger counts, with one MC finger
       diode-connected under its cascode, so the reference sees the drains that MC1/MC2 see.
     - ``output_cm`` (``hold``, ±20 mV at every corner)
   * - R34
     - With the outputs forced to ±0.4 V at vocm, M9c to M12c sat 1 mV into triode at ss_hot and
       MC1/MC2, M9/M10 and M11/M12 only 28 to 44 mV from it. M9/M10 sat at 20 mV at ff_cold.
     - degrades gain and SFDR at the swing peaks
     - vcasn and vcasp come from taps of rppd dividers on cascode replicas, so the cascode drains
       follow the swing peaks with the supply. At ss_hot each stack has 0.34 V and PSP's
       saturation voltage stays above 129 mV per device at any current, so 50 mV is out of reach
       there. Three attempts are recorded in the design notes.
     - ``leg_margin`` (``margins``), pending at ss_hot and ss_cold
   * - R35
     - MB3 had no cascode and sat at about 0.6 V of drain voltage, so the PMOS reference carried
       12.0, 11.0, 11.5 and 13.2 uA for 10 uA, and the ncas, vcasn and vcmref branches followed.
     - bias currents off by up to 32%
     - MB3 has the cascode MB3c like MB1, and a start-up device MSU lifts ncas while the mirrors
       are off.
     - ``bias_error`` (``margins``, 5% at every corner), ``startup``
   * - R36
     - The hold-output noise at tt, estimated as in R22, is about 375 uV against the 340 uV budget.
       M3/M4, M15/M16 and M1/M2 give most of it, and M15/M16 must keep gm equal to gm1.
     - misses the noise budget
     - Four resizings are recorded in the design notes, and none reached 340 uV without losing an
       operating point or the margin. The row stands on the pending list with its figure.
     - ``noise`` at tt, pending
   * - R37
     - The DC gain at ff, 1.08 V, 85 C with bcs passives was 45.95 dB. The resizing for R33 to R35
       then left the hold-loop margin at 58.6 degrees at ff_cold on the redrawn, faithfully joined
       ota.
     - gain short of its crossing target, and a missed margin row
     - M11c/M12c are 0.4 um, and R1/R2 are 5 um, which gives 64.2 degrees at ff_cold. The lowest
       crossing is then 46.18 dB (``ff_low_hot``), inside the 45 dB row and short of the 47 dB
       target at three hot, low-supply crossings. Three resizings that reached or neared 47 dB each
       cost the 63 degree margin target (design notes), so the gain target stays missed.
     - ``loop_ac`` at every corner, ``make crossings`` of 8a8ccb5 (``doc/crossings.md``)
   * - R38
     - ota_ac, loop_ac and booster reached their operating points at ss_cold only by ngspice's
       transient fallback, which left loop_ac at 65.85 degrees and 144.7 MHz against 65.59 degrees
       and 139.2 MHz converged, and with S1e of one side at half width the hold-loop deck found no
       operating point at all, so the S1e fault could not be judged.
     - figures read on an unsettled operating point, and a fault left unjudged
     - One seed for every internal node of the bias cell (``benches/bias_seed.spice``), with the
       nodes below the supply written as vdd less their drop, and the top and bottom plates and
       servo nodes seeded at their dc values in each fixture.
     - the ``s1e_half_width`` fault at every corner, and ``loop_ac``, ``ota_ac``, ``booster``,
       ``noise`` and ``margins`` at ss_cold with no fallback (design notes)
   * - R39
     - With every matched finger an instance of its own, the whole-circuit transients ran about 40%
       longer, and CI took 37 minutes and 202 CPU-minutes against 30 and 180.
     - CI over its time budget
     - Identical matched fingers share a line with m equal to their count, which the kit computes
       exactly at a corner (120 MOS lines against 270); the trim search splits them back for its
       mismatch draws. No bench was shortened.
     - ``step`` at tt and ``loop_ac``, ``ota_ac`` at ss_cold on both netlists (design notes), and
       the CI run recorded in the README
