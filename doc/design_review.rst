Design review
=============

The architecture of the block was reviewed before any design work, by
reviewers who were given only the statement of work and the architecture. Each
finding below is a case that they worked through step by step and showed to
fail. The table keeps the failing case, its severity, the fix and the test or
run that covers it. Where that test is not written yet, the row names the part
of the design that adds it. A second reading of the architecture and the
specification added the cases C1 to C4, the first tuning of the core added T1,
a review of the sizing as built, given the statement of work, the
architecture and the sizing notes, added S1 to S8, a review of the bias
design and its first sign-off run added B1 to B3, and a reading of the project
after the bias block added P1 to P10.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A replica without a base resistor leaves Q1 at VBIAS less IB Rb. With
       IB Rb of 3.5 VT and beta near 950, IC1 settles at 0.55 mA per half
       instead of 1.7 mA and follows beta over the HBT corners.
     - high
     - The replica's base is fed through Rb scaled by the emitter ratio, so
       beta and temperature cancel. In lna_bias the replica has one emitter
       for 15 of a Q1 half and 15 times Rb (60 segments of the core's
       feed geometry).
     - The sizing takes every operating point from ngspice decks with the
       base feed and the scaled replica in place, and the crate test
       tiny_table_is_physical holds their collector current within 5 % of
       the reference. lna_bias feeds the replica's base through 60 segments
       of the core's Rb geometry. The op bench on lna prints ic_q1_ma at every
       corner (0.617 mA to 1.233 mA after extraction) and mirror_error_pct,
       and the bias notes compare IC1 at tt with a calculation. ``yelmatch
       check`` prints the sizing's IC1 at tt beside the op bench on the
       schematic (0.8747 mA against 0.8907 mA, -1.79 %, sizing notes), as a
       report and not a gate. The comparison at the other corners belongs to
       the corner stage of ``yelmatch check``, which is not built (pending row
       yelmatch:check).
   * - R2
     - Two diodes give VCAS of about 1.55 V, not 2.0 V. Q2 then reaches 1.69 V
       to 1.9 V of VCE, over the 1.5 V row.
     - high
     - VCAS comes from an rppd divider of VDD with two diodes under its lower
       resistor (0.77 VDD at tt), so that MID follows VBE2 (bias notes).
     - The op bench on lna prints vce_max_v at the five sign-off corners
       (1.279 V to 1.390 V after extraction), and the crossing runs give
       1.258 V to 1.378 V (crossings notes). The sizing models the same
       divider (step 2) and refuses one that takes Q2 over 1.5 V.
   * - R3
     - The gain row read from the package pins, which sit inside the resonant
       input network. From there RL of 40 ohm gives only 7.3 dB to 7.8 dB.
     - high
     - gain_db is the voltage gain Gm RL from the open-circuit voltage of the
       differential source at the balun secondary. The 15 dB limit stands.
     - The sp bench prints gain_db by this definition (16.26 dB to 19.24 dB
       after extraction, crossings included). A calculation at tt agreed with
       the schematic run of the first layout to 0.01 dB (core notes). The
       sizing solves RL for the magnitude of Gm ZL at the worst corner, and
       predicts each sign-off corner within 0.3 dB of the extraction (sizing
       notes). The corner comparison in ``yelmatch check`` is not built
       yet.
   * - R4
     - The first-order forms assume a high-Q device branch. Here its Q is 1.5
       to 2, so the first-order Rin is 15 % to 33 % high and Lb 5 % to 9 %
       low, and a formula-sized Lb misses S11.
     - high
     - The sizing solves the parallel-series transformation exactly, and
       prints the first-order values beside the exact ones.
     - Crate tests solved_match_is_real_and_on_target and
       resonance_of_the_solved_match_is_the_centre_frequency on the complex
       network, and both stages of ``make ideal-check``, a CI gate. Every
       exact quantity agrees with ngspice to 0.01 %, but for the NF of the
       measured stage (-0.56 %). The first-order Rin, Gm and NF miss by
       -12.6 %, +18.0 % and -18.4 % in the hybrid-pi stage and by -37.4 %,
       +63.7 % and +9.8 % in the measured stage (sizing notes). The sp bench
       gives -20.0 dB at tt after extraction.
   * - R5
     - A PTAT current rises 1.31 times at fast_hot, so 3.4 mA of core current
       at tt becomes 5.1 mA there.
     - medium
     - IC1 stays at or below 1.55 mA per half at tt, and the sizing checks the
       supply current at the worst corner.
     - `yelmatch size` measures IC1 of every candidate at every corner with
       the PTAT reference and holds 2 IC1 + 0.5 mA under 4.7 mA, with the
       tests candidates_over_the_budget_are_left_out and
       budget_below_every_current_fails. The op bench on lna gives idd_ma of
       2.73 mA at fast_hot after extraction, 2.12 mA at the crossing of res
       bcs with hbt wcs, and 2.55 mA to 3.06 mA over 40 mismatch samples at
       fast_hot (row idd_mismatch).
   * - R6
     - The losses of Cp and the noise of Rb scale with the source impedance
       at the base node (about 2.3 kohm), not with k squared times Rs, so
       the NF at tt came to 2.75 dB to 2.92 dB with a lossy balun.
     - medium
     - Every loss term is budgeted at the base-node impedance, Rb stays near
       50 kohm (47.3 kohm in the core) and the balun of the benches is ideal.
     - The sizing's noise counts every loss at its place in the network, the
       first-order form puts the Cp loss and Rb at the base-node impedance,
       and both stages of the ideal check hold the NF to ngspice within 5 %
       (0.00 % and -0.56 % at the committed design). The predicted NF at tt
       is 1.84 dB, and the noise bench on the extracted netlist gives
       2.05 dB there and 1.55 dB to 2.63 dB over the sign-off corners.
   * - R7
     - In power-down Q1's VCE rises to about 1.74 V with VCAS at 2.0 V, and
       no row covered power-down.
     - high
     - Rows vce_max_pd and lv_vmax_pd, and a bias block that holds the
       midpoint of each cascode in power-down.
     - The op_pd bench on lna gives 1.21 V to 1.37 V of VCE in power-down
       after extraction at the sign-off corners and 1.21 V to 1.34 V at the
       crossings (bias and crossings notes).
   * - R8
     - Power-down removes the follower's only load, so VL rises to about
       1.5 V to 1.7 V across the thin-oxide mirror.
     - high
     - VL keeps a standing load, or the follower's base is pulled down in
       power-down. Rows lv_vmax and lv_vmax_pd.
     - lna_bias holds VL at 1.07 V to 1.27 V in active mode and at most
       1.23 V in power-down after extraction, over the sign-off corners and
       the crossings (rows lv_vmax and lv_vmax_pd, crossings notes).
   * - R9
     - The PTAT core has a second solution with no current, and no bench
       starts it.
     - medium
     - A startup bench that ramps VDD and toggles PD from all nodes at 0 V,
       the row startup and the fault no_startup.
     - The startup bench on lna settles in 1.51 us to 4.43 us after
       extraction at the sign-off corners and in 1.83 us to 3.58 us at the
       crossings. The fault no_startup removes XMSTART from the netlist and
       the layout, and the startup row then reads 1000 at every corner.
   * - R10
     - Each fault that touches the layout rebuilds it and runs LVS and
       extraction again, so the run budget was too small.
     - low
     - A fault simulates only its own row, and every closing note gives the
       measured time of a whole run.
     - The core notes give the measured time of `.ci/run`. The fault
       half_emitters rebuilds the layout and simulates only spec:s11, and
       no_pad_cap runs ``make ideal-check`` alone, which emits the views and
       runs both ideal stages and the op bench at tt.
   * - R11
     - ngspice gives every resistor the circuit's temperature, so a plain
       source resistor makes the NF look 1 dB better at -40 °C.
     - medium
     - The source resistor of the noise bench carries 16.85 °C, or the bench
       computes the source's share at 290 K.
     - The noise bench gives the source resistor no noise and adds its share
       at 290 K. The bias notes compare nf_db at tt with the output noise
       over the sp bench's gain (2.001 dB against 2.003 dB). The noise bench
       at slow_cold and fast_hot is part of every sign-off run.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - A PTAT core stuck at zero current leaves only the divider and standing
       loads, which are also the final value, so settle_us is near 0 and the
       startup row passes. A core that hangs after the supply ramp and is
       kicked on by the PD pulse passes too.
     - high
     - settle_us is measured against the known active supply current and
       fails when that is never reached. The same current is required after
       the VDD ramp with PD low, before the PD pulse.
     - The startup bench measures against the active supply current of an
       operating point, and the crate test tests/startup_bench.rs runs its
       measurement on a stand-in that never starts, that hangs until PD is
       toggled, and whose collector current lies under the floor. Each gives
       1000.
   * - C2
     - Only inductors lie between the balun secondary and the biased bases.
       A grounded centre tap shorts the bias, and a floating one ties the two
       bases together at DC.
     - high
     - A 10 pF series capacitor with Q = 100 in each input, in the element
       table of specs/gnss_l1.toml and in the sp bench. Rb C is 0.47 us,
       far inside the 10 us startup limit. The balun of the benches has its
       centre tap grounded, so the case is exercised in every sp run.
     - sp bench at the three corners and two crossings (S11 of -11.5 dB or
       lower), and the
       network of the sizing, which holds the capacitor with its loss. The
       startup bench carries it too. The datasheet does not exist yet and
       must carry it (pending row yelmatch:datasheet).
   * - C3
     - With 10 % area sigma per npn13G2 instance, the PTAT pair of 1 and 8
       instances spreads the reference by about 5 %, so about one part in
       seven draws more than 5 mA at fast_hot while the nominal idd passes.
     - medium
     - Budget the supply current with mismatch at fast_hot, with more
       instances in the PTAT pair and replica or a lower nominal current, and
       confirm with a fixed-seed Monte Carlo of op there.
     - lna_bias uses a PTAT pair of 3 and 24 instances. The row
       idd_mismatch of the sign-off configuration runs op at fast_hot with 40
       fixed-seed samples, 2.55 mA to 3.06 mA after extraction.
   * - C4
     - `size --cp 400f` stored only the solved sizes, and emit took Cp from
       the spec file, so the bench ran with 300 fF against a 400 fF design.
     - medium
     - design/gnss_l1.toml holds the Cp that the sizes were solved for, and
       emit writes the bench's Cp from there.
     - Crate test bench_takes_cp_from_the_design (a design file with
       400 fF), and second_cp_gives_a_different_consistent_design, in which
       `yelmatch size --cp 200f` writes 200 fF into the design file and
       `yelmatch check` reads it back.

Found in the first tuning
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - With a fixed reference, IC1 rises 13 % at fast_hot. Q1 sits at 1.30 V
       of VCE, where weak avalanche takes part of its base current, while the
       replica sits at 0.78 V, so the drops across Rb no longer match. With a
       PTAT reference scaled 1.31 times (the PTAT scale of the sizing at
       fast_hot) the supply current would reach 4.7 mA.
     - medium
     - The bias block must give the replica the collector voltage of Q1, or
       keep Q1 under about 1.2 V.
     - lna_bias keeps Q1 at 1.147 V at fast_hot, and the op bench there
       gives ic_q1_ma of 1.233 mA after extraction, against 1.182 mA that
       the sizing predicts with the same divider (step 5). The replica still
       sits at VBIAS, below Q1 (bias notes, open points).

Review of the sizing as built
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - RL was sized at tt alone. At fast_hot with hbt wcs the extracted gain
       was 14.6 dB at 2.625 V and 14.4 dB at 2.375 V, under the 15 dB row.
     - high
     - The solve predicts the gain at every corner and at two crossings of
       the spec file, and sizes RL for the worst one plus 1.5 dB. Both
       crossings are corners of the sign-off configuration.
     - signoff run at fast_hot_hbt_wcs (gain 16.26 dB, S11 -11.55 dB);
       step 7 of ``yelmatch size`` prints the gain of every corner.
   * - S2
     - The supply budget scaled IC1 by the PTAT factor alone and missed the
       rise of Q1 at fast_hot (T1). A candidate at the bound drew 5.09 mA
       with the bias block's budget.
     - medium
     - Every candidate's IC1 is measured at every corner, at that corner's
       VCE and PTAT reference, and 2 IC1 + 0.5 mA must stay under 4.7 mA.
     - Test candidates_over_the_budget_are_left_out; step 5 prints IC1 and
       IDD of the chosen candidate at every corner.
   * - S3
     - The sizing held Q1 at 1.2 V at every corner, and a VCAS of 0.6 VDD gave
       the same design with Q2 at 1.75 V of VCE.
     - medium
     - The collector voltages follow VCAS - VBE2 at each corner, and a VCAS
       that takes either device over the 1.5 V row stops the solve.
     - Step 2 of ``yelmatch size``, which now runs the divider of lna_bias
       at every corner, and the test vcas_that_overdrives_the_cascode_fails
       (XRCASL shortened to 10 um, 1.632 V on Q2 at tt).
   * - S4
     - The network modelled the rppd base feed as an ideal resistor, which
       moved the reactance by about 1 ohm per half, and the sizing notes
       blamed the wiring for the difference.
     - medium
     - The operating-point deck measures the feed's admittance at 1.575 GHz
       and the network uses it. The notes were corrected.
     - The sizing against the extraction at five corners, within 1.5 dB in
       S11 at the two worst corners and 4.6 dB at tt, where S11 is near
       -20 dB (sizing notes).
   * - S5
     - The wiring estimate (14 fF and 18 fF) is lumped to ground and belongs
       to one layout. The 200 fF design extracts 7.8 fF and 9.0 fF, and with
       those the prediction at fast_hot fails.
     - medium
     - `make test` compares the estimate with the extraction of the built
       layout and fails beyond 25 % (`yelmatch wiring`). The coupling of INP
       to EP is still lumped to ground.
     - wiring-check in ``make test`` (INP 13.85 fF, EP 18.43 fF against
       14 fF and 18 fF, after the sign-off run at commit 5836264); tests of
       the wiring parser. The topology of the couplings is not modelled.
   * - S6
     - A search current of 0.9269 mA did not read back from the JSON cache,
       and the stale cache stopped every later run.
     - low
     - serde_json reads floats back exactly (float_roundtrip).
     - Test an_odd_current_reads_back_from_the_cache.
   * - S7
     - The benches' replica carries both halves' base current and the
       sizing's one half's, and the bench comments named a replica ratio of
       the first layout.
     - low
     - The benches bias the core from lna_bias, and the sizing's
       operating-point deck now feeds both halves from its replica too.
     - ``yelmatch check``, IC1 at tt: 0.8747 mA from the sizing against
       0.8907 mA from the op bench on the schematic.
   * - S8
     - The first-order table compared the first-order Le with the centred
       Le, not with the Le for 25 ohm.
     - low
     - Step 6 prints the match of 25 ohm beside the first-order forms, and
       the centred values apart.
     - Test every_step_is_printed asserts the exact Rin of 25.000 ohm of
       step 6. With the target of step 6 switched to the 50 ohm source, the
       test failed, and it passes on the committed code.

Review of the bias design
-------------------------

A fresh review of the schematic bias design, given the statement of work, the
architecture and the bias notes of that time, added B1 and B2. B3 was found
in the first sign-off run of the laid-out block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - At fast_hot_hbt_wcs VL fell to about 1.5 VBE of a hot device while
       VBIAS rose by IB R_rep at low beta, so XMP3 had 0.12 V of
       source-drain voltage and sat in triode. IC1 was 1.184 mA where the
       PTAT stand-in gave 1.316 mA.
     - medium
     - Fixed. Two npn13G2 copy the small side of the PTAT pair and sink a
       PTAT current from a tap of the multiplier's divider, which flattens
       VL over temperature (1.10 V at fast_hot_hbt_wcs, 1.28 V at most in
       active mode), and the mirror fingers are 20 um by 1 um. The op bench
       prints mirror_error_pct.
     - Sign-off run at fast_hot_hbt_wcs: IC1 1.093 mA, gain 16.26 dB and VL
       less VBIAS 0.23 V. mirror_error_pct is -10.6 %, of which the
       base-current term 31/beta takes -8.9 % (beta 317), so the mirror
       itself loses 1.8 % there, where the review found 15 % (bias notes).
       Every bias bench runs at both crossing corners of the sign-off, and
       the four other crossings are in the crossings notes.
   * - B2
     - With the bias block, 40 fixed seeds at tt gave ripple_db of 63.8 dB
       to 94.0 dB on the schematic, and one RL 20 % longer still gave
       40.5 dB, so unbalanced_load does not fail the ripple row. These
       figures came from a ripple deck and a configuration that were never
       committed, so they cannot be reproduced; the ripple bench redid them.
     - low
     - None to the design. The fault is run and listed with its figures.
     - The ripple bench on the extracted netlist gives 67.2 dB to 97.1 dB
       over the 40 samples, and 38.3 dB to 38.9 dB under the fault
       unbalanced_load, which is therefore not caught and stays in
       signoff/pending (ripple notes). A 1 % imbalance of RL agrees with a
       calculation to 0.01 dB.
   * - B3
     - On the extracted netlist the rail follower and the VBE multiplier
       oscillated, though the schematic was stable. The startup bench read
       1000 at tt (2.07 mA at the end of the run against 2.394 mA), and at
       fast_hot and slow_cold_hbt_bcs the transient stopped on a time step
       too small. A transient from the operating point, whose deck is not
       committed, showed the follower's collector swinging between 1.3 V and
       2.5 V with a period of about 2.6 ns.
     - high
     - Fixed. XCRAIL and XCCOLL (cap_cmim, 20 um by 20 um) hold the
       follower's base and collector at high frequency. In the same
       transient, 0.2 pF on either node alone stopped the oscillation.
     - startup bench in every sign-off run (settle_us of 1.51 us to 4.43 us)
       and at the four crossings.

Repairs after the bias block
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - The ideal check built its device with no measured Y parameters and a
       shorted cascode, so it proved the hybrid-pi branch of the solve, while
       the design was sized through the measured Y parameters and the
       common-base cascode.
     - high
     - A second stage measures an ideal bipolar and an ideal cascode with the
       device table's own measurement lines, converts them as the sizing
       converts npn13G2, sizes the ideal circuit on that branch and compares
       it with ngspice within 5 %.
     - ``make ideal-check`` runs both stages (sizing notes). The fault
       no_pad_cap fails both in the sign-off run. Tests
       measured_hybrid_pi_gives_back_its_elements,
       cascode_of_a_measured_point_is_its_common_base_form and
       a_row_just_past_five_percent_fails_either_stage.
   * - P2
     - The check took its device at the search grid's 1.2 V of VCE, while the
       sizing holds Q1 at the VCE of its corner (1.09 V at tt).
     - low
     - The check runs the divider deck of step 2 at tt and takes the device
       there, and the ideal cascode puts Q1 at the same VCE.
     - ``make ideal-check`` prints the held VCE (1.092 V at tt).
   * - P3
     - The picks of the sizing passed a value that was not a number by in a
       fold, and the worst gain turned a failed corner into minus infinity.
     - medium
     - Every pick over corners or candidates goes through one helper that
       refuses a value that is not finite and names the corner and the
       candidate.
     - Tests worst_reflection_is_the_largest, worst_current_is_the_largest,
       worst_gain_is_the_lowest, lowest_noise_is_the_least and
       closest_is_the_smallest_worst_s11 (unequal values in both orders and a
       NaN each), supply_budget_is_4_70_ma,
       vce_just_over_the_limit_is_refused, s11_margin_counts_from_minus_13_db
       and load_reaches_the_gain_target_at_the_worst_corner.
   * - P4
     - The sizing held VCAS at 0.8 VDD, took the PTAT scale from the feed's
       rppd and fed one half's base current from the replica, none of which
       the bias block does.
     - medium
     - Step 2 runs the divider and stack of lna_bias loaded by both Q2,
       step 1 takes rppd of the PTAT resistor's width, and the operating-point
       deck carries both halves.
     - ``yelmatch check`` at tt: IC1 -1.79 %, VCE of Q1 +0.19 % and of Q2
       -0.03 % against the op bench (sizing notes).
   * - P5
     - With the cascode in the ideal check, the NF of the sizing was 4.2 %
       under ngspice, because the sizing left out the cascode's noise, which
       Q1's collector does not suppress at 1.575 GHz.
     - low
     - The sizing counts the shot noise of the cascode's collector and base
       currents.
     - Test cascode_shot_noise_cancels_only_into_an_open_collector. The
       measured stage gives -0.56 % (sizing notes).
   * - P6
     - ``yelmatch wiring`` read only capacitor lines in upper case and no
       continued lines.
     - low
     - Capacitors are read in either case, a continued capacitor is summed,
       and a continuation that does not read fails with its lines.
     - Tests lower_case_capacitors_and_nets_count,
       continued_capacitor_is_summed,
       continuation_of_another_card_is_not_a_capacitor,
       continuation_that_does_not_read_fails and
       wiring_refuses_a_missing_netlist_by_name.
   * - P7
     - klayout/pcells.py placed a device with an empty pin list, whose
       placement it then could not check.
     - low
     - The script refuses the device.
     - Case tests/cases/devices_no_pins.json in tests/klayout.sh.
   * - P8
     - The headers of the netlist, the LEF and build/bench.param named fixed
       paths, not the files that were read.
     - low
     - The headers name the spec and design files given.
     - Tests headers_name_the_spec_and_design_given and
       headers_name_the_design_found_next_to_the_spec.
   * - P9
     - The test cited for S8 could not fail on the S8 fault.
     - low
     - See S8.
     - Test every_step_is_printed.
   * - P10
     - ``yelmatch check --design`` on another design ran the op bench on the
       netlist in build/, which belongs to the committed design, and on a
       fresh clone, where build/ does not exist yet, the check failed.
     - medium
     - The check emits the views of the design under check into its work
       folder and runs every bench on those; with ``--extracted`` it refuses
       a sign-off run of other views.
     - Tests second_cp_gives_a_different_consistent_design (a 200 fF design
       on a clone without build/) and
       extracted_needs_a_run_of_the_design_under_check.
