Design review of the plan
=========================

The plan was reviewed twice before design work, by readers who had only the specification
and the plan. They worked concrete cases through it by hand and reported the faults below,
each with the case that fails. The first table is the first review (D1 to D9), the second
the later cases (R1 to R4), the third the review of the crossings and the drawn core
(L1 to L8), the fourth the review of the multiple-feedback variant's plan (V1 to V7) and
the last the review of that variant as built (B1 to B5). "Covered by" names the sign-off
row, bench or run that shows the fix; where that run has not been made yet, the row says
so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1. A gain of 7.5 at Q = 3 holds only for the equal-component Sallen-Key, which needs
       about 54 kohm per resistor at the planned capacitors. With 10 kohm on R1 and the other
       resistors at 50 to 200 kohm, Q = 3 needs K = 6 to 23 and the chain lands at 58 to 73 dB.
     - serious
     - Stage 1 is solved first as one network with both bridge legs in it, and G2 follows
       from its G1.
     - chain: gain_1k, function_tt, with stage-1 Q and G1 printed, at every corner.
   * - D2. Noise inside the Sallen-Key loop reaches the output with the positive-feedback
       boost but without the input network's loss, so ota1 and the in-loop resistors count
       1/abs(Hin(f0)) at the input, not K/G1. A resistive K divider alone exceeds 40 nV/rtHz.
     - serious
     - Noise budgeted per element through its own transfer, K set by a capacitor divider,
       40 uA for ota1. The noise row is at risk at fast_hot, and stage 1's search is recorded.
     - noise at every corner, with each group's share at 210 kHz; idd at tt.
   * - D3. About 5.5 kohm of R1 and the whole MN return are the bridge's legs, which do not
       follow rppd. Noise-optimal values put most of R1 off chip, where Q runs away at the
       low-R corner after trim.
     - serious
     - Stage-1 values chosen for G1 within 1.5 dB over the R and C corners after trim.
       Stage 1 must be stable with a 0 ohm source, and the datasheet states the range.
     - chain at every corner (Q, G1); ``scripts/stage1_corners.py`` (G1 +1.22 / -0.90 dB
       over the R and C corners, schematic); loops with the bridge; ``make
       loops-zero-source`` (78.9 deg at tt, schematic). Q with a 0 ohm source is 0.84, not near 3,
       and is recorded in the stage-1 design note.
   * - D4. MN carries minus half the input as a chopped square wave, so a wideband copy with
       all its harmonics reaches stage 2 beside the band-pass output.
     - minor
     - Counted in the gain plan and carried by the model.
     - chain gain_dc_db at tt; model gain_err_db at every corner.
   * - D5. A deck with a fixed trim code reads noise and supply shift low at fast_hot,
       because the demodulated gain falls faster than the held-phase transfer.
     - serious
     - noise and supply are command benches that run the trim search for the corner's
       process and refer to the input by the demodulated gain of the same run.
     - noise and supply at every corner, printing the code used. The folding check against
       a transient with seeded input noise at fast_hot (``make folding-check``, recorded in
       the noise levers note): 0.916 of the estimate, 5.3% statistical uncertainty.
   * - D6. Stage 2's gain leg returned to VCM, a high-impedance node, which cost up to 1.6 dB
       and 17 degrees after the band-pass.
     - serious
     - The coupling capacitor returns to VSS, and VCM only sets the inverter's reference.
     - chain f0_khz and gain_1k_db at every corner.
   * - D7. hv NMOS switch resistance is highest at 125 C and low supply, 2.4 times its value at
       the trim condition, which moves f0 by about 1% after trim.
     - minor
     - Switches sized at ss, 125 C, 2.7 V, and a line for their drift in the f0 budget.
     - Crossing runs of stage 1 at ss and ff, 125 C, 2.7 V with the 27 C code (not run yet).
   * - D8. Later stages were budgeted at 3 nV/rtHz, but with a low G1 they gave 6 to 11. Noise
       after the band-pass folds from every odd harmonic (1.23/G1).
     - minor
     - With G1 near 30 the later stages count under 3 nV/rtHz. The noise bench folds every odd
       harmonic up to the 15th.
     - noise, the stage2 and inverter shares.
   * - D9. A whole-chain transient is about 860 chop periods, and three benches run the trim
       search, so a whole run is about an hour of CPU.
     - minor
     - signoff runs corners and samples in parallel, faults aim at short benches, and
       transients save only the nodes they measure.
     - The CI log's wall time.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The tester procedure did not state its source resistance. The bridge legs are
       filter elements, so a tester driving the inputs from about 0 ohm trims the centre
       onto 210 kHz for its own source, and on the bridge the centre lands near 168 kHz.
     - serious
     - The procedure drives each input through 5 kohm at VDD/2. The trim search holds this
       as a stated condition, and the datasheet gives it.
     - tests/test_trim.py checks the tester deck's source; chain prints the code it used.
   * - R2. A supply shift printed as a signed difference passes a row that has only a
       maximum, however negative it is.
     - serious
     - shift_uv is the absolute difference between the input-referred outputs at 2.7 V and
       3.6 V, each divided by the gain at its own supply.
     - tests/test_supply.py, with the larger value at either supply.
   * - R3. With K = 5, a 15 MHz ota1 pulls f0 down by about 10%, and its 25% drift over
       temperature takes 2.5% of the centre budget, so the budget sums to 9%.
     - serious
     - ota1 went to 49 uA with a 1 um input pair: 43 MHz at tt and 32 MHz at fast_hot
       (gain at 1 MHz, ``ota1_open.sp``, schematic), noise and phase margin checked with it.
       K rose to 7 to hold G1 over the corners, so by the plan's formula 2e is 4.8% at tt
       and 6.4% at fast_hot.
     - chain bp_centre and loops pm_stage1 at every corner.
   * - R4. The offset deck had no gain measurement. At an untrimmed code the demodulated gain
       is about 0.42 of its peak, so dividing by 100 reads the offset at half its value.
     - serious
     - The offset bench fixes the code at the typical part's trimmed code (7) and steps the
       input by 1 mV after the zero-input window, so each sample's offset is divided by
       its own gain at that code.
     - offset at tt, 30 samples (offset_gain printed beside offset_uv).

Crossings and the drawn core
----------------------------

The chain was run at crossings of the specification's ranges that the sign-off corners
leave out, and the plan for the drawn core was read again with the changed configuration.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1. Trimmed at 27 C and 3.3 V, the chain gave 37.63 dB at 1 kHz at ff with wcs rppd
       and cap_cmim, 125 C, 2.7 V, and 37.96 dB at ss with the same passives. The sign-off
       corners pair hot with bcs passives, so CI never ran it.
     - serious
     - At 125 C the mirror of ota1 left saturation (X at 0.51 V, its gate at 1.19 V), and
       under stage 1's 80 kohm load ota1's gain fell from 75 to 54 dB, which cost Q and
       G1. The mirror is now twice as wide, and G2 rose from 1.94 to 2.00 to centre the
       spread. Attempts in the stage-1 design note, section "Gain at the crossings".
     - crossings.toml, chain at ff and ss with wcs, 125 C, 2.7 V, and at ss with bcs,
       -40 C, 3.6 V.
   * - L2. At ff, -40 C, 3.6 V the held operating point was not found and the chain
       transient stopped at a clock edge under all five solver settings. tt at -40 C and
       3.6 V stopped the same way.
     - serious
     - The NOR latch's clock input moved to the output-side PMOS, 20 fF wire loads on INP,
       INN and CLK, and nodesets for the latch's starting phase in every deck. Runs and
       the cause as far as it was found are in the note on stopped transients at -40 C.
     - crossings.toml, chain and loops at ff, wcs, -40 C, 3.6 V.
   * - L3. The noise levers left (band limit, VBP1 filter, 4 uA more in ota1) reach about
       45 nV/rtHz at fast_hot, not 40.
     - serious
     - The cut must come from R1, R2, R3 and K, ranked by the model first. The row stays
       pending. The noise bench prints the fundamental's share (vn_fundamental_nv) beside
       the total.
     - noise at every corner; the levers ranked by the nodal model (``make noise-levers``,
       noise levers note). No Sallen-Key change within the gain row reaches 40 at fast_hot,
       and a multiple-feedback band-pass is predicted at 28.0 nV/rtHz.
   * - L4. With the layout keys in talmox.toml only, the crossings would simulate modin and
       ota1 from their schematics without wire loads.
     - serious
     - Each drawn block's layout and extracted netlist are in signoff/library.toml, which
       every configuration includes. The whole-chain configurations list all seven leaves,
       and a drawn block's entry there gives it its extraction.
     - Every configuration's report names modin and ota1 as extracted.
   * - L5. Stability was judged at code 7 only, while the corners trim to codes 3 to 14.
     - serious
     - pm_stage1_deg is the least margin over codes 0, 7 and 15, each printed.
     - loops at every corner and crossing; tests/test_loops.py.
   * - L6. Four configurations and their faults run one after another exceed 30 minutes.
     - serious
     - The configurations run side by side, each on a share of the cores
       (scripts/signoff_all.py). Magic writes every finger as a device, which made
       transients three times slower, so the drawn blocks are simulated with their
       parallel fingers merged back (layout/fingers.py). The offset bench settles for
       100 us at reltol 1e-3. The layout fault is caught by LVS.
     - CI prints each configuration's wall time. The clean-clone run of 2026-12-24 took
       21 minutes on 8 cores, talmox.toml being the last to finish. With the variant's two
       configurations and the noise bench at the Sallen-Key's crossings, the last run of
       2026-12-25 took 33 min 51 s even with the trim evaluation halved, which the README
       gives with what takes the time.
   * - L7. A nearest-edge distance passes a 30 um N+ strip tied at one end.
     - serious
     - layout/rules.py grows the ties until they cover every part of the N+ area outside
       the n-wells and reports 20 um less that growth.
     - tests/test_rules.py, a strip tied at one end (-10 um) and at both ends (+5 um).
   * - L8. talmox, trimmed with 5 kohm legs, fails the gain row with 5.5 kohm legs at
       slow_cold_low_rc and the centre row at slow_hot_high_rc.
     - serious
     - talmox is specified at 10 kohm alone.
     - ``make source-range TOP=talmox`` at those two corners.

Multiple-feedback variant
-------------------------

With every other row met, noise at 125 C was out of reach for the Sallen-Key at Q near 3
within 70 uA (three attempts, recorded under ``doc/attempts``). The plan added a second
variant, ``talmox_mfb``, whose stage 1 is an inverting multiple-feedback band-pass, and a
fresh reader checked that plan against the specification and the built netlists by hand
before it was built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1. The Sallen-Key's trim units (0.53 and 0.96 pF) on equal capacitors of 11.6 pF
       change C1/C2 with the code, and G1 moves by -0.46 dB at code 14 and +0.40 dB at
       code 3 against code 7.
     - serious
     - C1/C2 is the trimbank's unit ratio (1.82), the larger units on C1 (X to M) and the
       smaller on C2 (X to Y). The bank takes its unit sizes as parameters, 6.3% of each
       capacitor at code 0, as the Sallen-Key has.
     - ``stage1_mfb_ac.sp`` at tt (schematic): G1 25.3, 25.0 and 24.8 and Q 3.13, 3.06
       and 3.02 at codes 0, 7 and 15.
   * - V2. G1 follows rppd through R3/R1t, and the switch and ota1 slow down hot, so the
       variant's lowest gain is hot at 2.7 V with bcs passives, which no corner ran.
     - serious
     - ``signoff/crossings_mfb.toml`` adds slow_hot_low_rc and fast_hot_low_rc to the four
       crossings, with the chain, loops and noise benches. G2 is set at the middle of the
       spread over all nine corners.
     - crossings_mfb.toml at every crossing.
   * - V3. With 1 kohm of R1 on chip the leg is 80% of R1t, and 5.5 kohm legs drop the
       chain to about 37.6 dB at fast_hot.
     - serious
     - R1 is 6 kohm on chip. With 4 kohm the chain still fell to 37.86 dB at
       slow_hot_low_rc with 5.5 kohm legs, and 8 kohm cost ota1's loop its margin. The ranking
       and the runs are in the note on the gain row with a bridge 10% high.
     - ``make source-range TOP=talmox_mfb``, recorded in the stage-1 design note of the
       variant; noise at every corner and crossing.
   * - V4. The MN feedthrough now adds to the band-pass output, so the chain is about
       G2 (1 + 1.62 G1), and a G2 taken from the Sallen-Key's plan lands high.
     - minor
     - G2 is 2.62 (rf 945u), set from the chain bench at the nine corners.
     - chain at every corner and crossing of the variant.
   * - V5. With a 0 ohm source R1t falls to the on-chip part, Q rises and D3's rule
       cannot be met without about 17 kohm on chip.
     - minor
     - For the variant, stability at 0 ohm is the rule, and the datasheet gives the gain
       against the source.
     - ``make loops-zero-source TOP=talmox_mfb``: 86.2 deg at tt (schematic), with Q 4.4 and
       f0 277 kHz at code 7 (``stage1_mfb_ac.sp``). The datasheet's source plot.
   * - V6. The network feeds back about 90% of ota1's output above 10 MHz, and with ota1
       as built the loop kept 46 to 48 deg at the cold corners.
     - serious
     - ota1 is unchanged, since its nulling resistor would have to move in opposite
       directions for the two stages. A 12 kohm isolation resistor sits between ota1's
       output and the node that C2, R3 and the trim's C2 units share (note on ota1's loop
       at -40 C).
     - pm_stage1 over codes 0, 7 and 15 at every corner and crossing of the variant, ota1
       extracted; the Sallen-Key's rows are unchanged. The planted fault
       ``stage1_mfb_isolation_default_size`` failed pm_stage1 in crossings_mfb.toml. It now
       patches the drawn network and is caught by LVS, because with the MN capacitor of V7 the
       loop keeps 57 deg at slow_cold without the resistor (a listed miss of the row).
   * - V7. The variant's stage-1 loop loses margin as the bridge legs grow: with 10 kohm
       legs it kept 45.7 deg at slow_hot_low_rc and under 50 deg at five of the nine corners,
       and 7.5 kohm legs (a sensor arm at three times its partner) left 0.4 deg.
     - serious
     - The cause is MN, which held ota1's plus input only through the leg, so the input
       pair's gate capacitance dragged it after M near the crossover. A 2 pF cap_cmim from
       MN to VSS in the stage-1 network holds it. Every loop then kept 50 deg at every corner
       with legs from 0 to 20 kohm, and with every cell drawn and extracted from 0 to 10 kohm
       (50.7 deg at slow_hot_low_rc). Over the variant's nine corners gain_1k moved by at most
       0.04 dB, bp_centre by 0.05 kHz and noise by 0.17 nV/rtHz (note on ota1's loop with
       larger bridge legs).
     - ``make loops-legs``, recorded in that note and in the datasheet's source range;
       pm_stage1 at every corner and crossing.

The variant as built
--------------------

The variant departed from the reviewed plan in three places: ota1 was left alone and an
isolation resistor took over V6's fix, R1 went to 6 kohm, and the trimbank took its unit
sizes as parameters. A fresh reader got the specification and the plan with these changes
and worked cases through them by hand, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1. Units of 6.3% of the code-0 capacitors leave half a step of 2.6% of f0 at codes
       3 and 4, where the high-RC corners trim. Added to the plan's other lines, a hand
       model put the centre 9.1% low at ss with rppd -10% and cap_cmim +10%, 125 C, 2.7 V.
     - serious (by hand)
     - No change. The transistor chain at that case and at ff with the same passives trims
       to codes 6 and 7 and lands at 207.8 and 200.6 kHz (-1.1% and -4.5%). Units of 4%
       were tried on the Sallen-Key once and left the trim short of 210 kHz at the low-RC
       corner (note on the trim range).
     - bp_centre at the nine corners of both variant configurations; the two runs above,
       recorded in the variant's stage-1 design note.
   * - B2. With stage 2 on ota1's output, the isolation resistor adds +0.43 dB and +6.8 deg
       at 210 kHz after the band-pass, which moves the trimmed peak about 1% off centre and
       opens a wideband path of about RO/R1t from MP - MN to stage 2 that the model's fitted
       band-pass does not carry.
     - serious
     - Stage 2 reads the network's own node, and the loop is opened behind the resistor.
       The model's error on the 1 kHz gain fell from 0.139 to 0.059 dB at slow_cold.
     - model_gain at every corner; chain bp_centre.
   * - B3. The gain with 5.5 kohm legs at ss, rppd -10%, 125 C, 2.7 V was not shown for
       R1 = 6 kohm, and a hand estimate put it 0.2 dB above the limit.
     - minor
     - Run and recorded.
     - ``make source-range TOP=talmox_mfb`` (the variant's stage-1 design note, section
       "Source resistance").
   * - B4. A 0 ohm source raises Q to about 4.2 and lowers the chain gain by about 11 dB
       after the 5 kohm trim.
     - minor
     - The datasheet gives the gain against the source, and the range over which the gain
       row holds.
     - The datasheet's source plot of the variant.
   * - B5. R3's noise referred to the input goes as sqrt(4kT R1t) sqrt(C2/C1)
       sqrt(1 + 1/Q^2), not as R1t's noise divided by C1/C2, and the variant's G1 and Q
       ranges are not those of the Sallen-Key's table.
     - minor
     - The variant's stage-1 design note gives the right referral and its own ranges.
     - noise at every corner and crossing, with R3's share printed.
