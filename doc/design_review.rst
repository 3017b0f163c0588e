Design review of the read stage
===============================

The plan of the read stage was reviewed before design work, and a second review of the plan followed. Each finding below is a failing case worked against the plan, with the fix taken and what covers it now. Where nothing covers a finding yet, the row says so. Figures quoted for the SKY130 block come from the block's first whole sign-off run after extraction (SIGNOFF PASS, 2026-12-22 20:32 UTC) unless a row names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - The noise equations of "Development of a CMOS Preamplifier for Single Ended Magnetoresistive Heads" (section 6.3) refer the output noise by Rmr² instead of the squared gain (Rmr + 1/gm2)², and g_do has no source in the operating point. R2 alone came out at 3.14 µV against ngspice's 4.69 µV.
     - breaks the crosscheck
     - Refer noise by the gain squared, fit each device's thermal and flicker factor from a lone-device run, and compare the equations with the M1, M2 and R2 shares only.
     - tests/test_crosscheck.py runs `bomsen crosscheck` on the SKY130 schematic at tt and slow_hot, on the block and on two candidates of the search (doc/crosscheck_sky130.md). On the block R2 alone reads 0.950 and 0.952 of ngspice in power, and every row holds at both corners since the changes of R10. On the SG13G2 first cut of the feasibility study every row holds at tt and slow_hot too, R2 alone at 0.955 and 0.958 (doc/crosscheck_sg13g2.md).
   * - O2
     - The bias row took its set value at the IDAC probe, while the block sets the DAC's pin voltage. At slow_hot the sensor got 11.6 % less than programmed and the row still read met.
     - a binding row reads met while missed
     - The op bench takes the set value from the programmed reference and the nominal N, the DAC stand-in is a cascoded mirror, and the pin margin is a row (op.idac_margin_mv ≥ 50 mV). op.ratio_error_pct is printed apart.
     - op bench at every corner of the sign-off run. The bias error was −0.39 to −0.44 %, the pin margin 274 mV or more.
   * - O3
     - At power-up a plain GM slews into C1 and the gate capacitance of M2 for about 27 µs.
     - fails the 20 µs start-up row
     - GM has a start-up boost: two offset pairs (one unit against 31 units) that add up to 32 units of tail current to the output only while the inputs are more than about 0.1 V apart.
     - startup bench (startup.settle_us ≤ 20 µs, startup.peak_pct ≤ 110 %) at every corner of the sign-off run: 12.5 to 14.5 µs, no overshoot.
   * - O4
     - Operating-point capacitances alone put f high at 3.9 GHz against ngspice's 1.28 GHz, because the bench loads set the poles, and the low pole misses gmb2 and the gate capacitance of M2.
     - breaks the crosscheck
     - The pole equations include the bench loads, gm2 + gmb2 and the gate capacitance of M2.
     - tests/test_crosscheck.py at tt and slow_hot on the SKY130 schematic. On the block f high is predicted within 5 % at both corners with GM's input capacitance taken with its inner nets floating, and f low within 2 %.
   * - O5
     - On PSP the operating point has no vdsat, the intrinsic cgs is less than half the total, and the input-referred device entries of .noise hold output-referred totals.
     - breaks SG13G2 headroom, poles and shares
     - A per-kit mapping in kits.py with one test per kit against a hand value.
     - kits.py holds the BSIM4 mapping of SKY130 and the PSP mapping of SG13G2 (vdss, ids, minus vsb, intrinsic off-diagonals of the other sign, cgsol, cgdol, cjs, cjd), and the R3 mapping of rppd. tests/test_operating_point.py holds each mapped quantity against a hand sum of the printed parts, on the SKY130 block's M2 and on a lone sg13_lv_nmos, rppd and cap_cmim, and rppd against an ac run. `bomsen noise` takes the shares from the spectral output-referred list and fails when they do not add up to the integrated output within 1 %. tests/test_shares.py holds that sum and R2's density against 4kT·R2 in parallel with the cascode's output resistance, on the SKY130 schematic, on the SG13G2 first cut and on the SG13G2 block at tt.
   * - L1
     - M2 cut to a quarter of its width stays inside the specification's 6 dB and 30 µV rows at every corner.
     - a planted fault goes uncaught
     - Datasheet rows set once from the worst extracted corner with the stated guard bands catch it. A fault that no row catches stays listed with its figure.
     - The datasheet rows and the fault entries of signoff/read_stage_sky130.toml. On the schematic, M2 at a quarter gave 7.99 dB at fast_cold and 15.9 to 17.1 µV, against datasheet rows of 8.464 dB and 16.49 µV. Which entries catch it on the extracted netlist is the faults check of each sign-off run.
   * - L2
     - A locked wildcard row lets a row that was met and later missed be listed again, so CI passes with SIGNOFF OPEN.
     - a met row can regress silently
     - The wildcard stands only until the block's first whole sign-off run. After it the open items are listed one by one.
     - After the first whole run nothing of read_stage_sky130 is open, so its wildcard row is dropped from signoff/pending. Narrowing the locked copy is the lock owner's step.
   * - L3
     - As O3, with a current-limited GM: 23.4 µs at tt and 24.6 µs at ss, 1.62 V, −40 °C.
     - fails the start-up row
     - As O3.
     - As O3. At the crossings (ss, 1.62 V, −40 °C among them) the startup bench ran once outside CI, on the extracted netlist (the crossing report that `make crossings` writes).
   * - L4
     - 1 nH and 0.5 Ω of supply with no decoupling rings near 4.2 GHz, and the supply row had no stated band.
     - the supply row is undefined
     - Decoupling in the block (a MIM array from VDD to VSS), decap cells in the logic block, rti_uv over 1 to 100 MHz.
     - The block's decoupling is built. The supply bench is not (bomsen:bench_supply_sky130).
   * - L5
     - At the cold slow corner M2 has less than 50 mV over v(DSAT), the stand-in is in triode, and GM's input pair cannot saturate with both inputs near VDD.
     - below the headroom rule
     - CAS tracks v(GS) of M1. GM's PMOS loads are wide so that the input pair keeps its v(DS) above v(DSAT) at the operating point.
     - `bomsen check` on the schematic at every corner and crossing, with the supply 30 mV low, and tests/test_check.py. The optimiser holds the same 50 mV rule at tt, slow_hot and fast_cold on every candidate that it simulates. The op bench also holds the stand-in's lower device at 50 mV over v(DSAT) (op.dac_headroom_mv) in the sign-off run. On the SG13G2 schematic every named device holds 50 mV at every corner and crossing (least 57.2 mV, DAC.MCD at ff_hot_low, commit 2472fb3), and GM's input pair keeps 91.3 mV or more.
   * - B1
     - Start-up and the low-pole stretch row pull against each other, and a fixed IBIAS loses a quarter of Gm at 125 °C.
     - fails the start-up row or the low-pole stretch
     - Start-up boost in GM and a constant-gm bias of GM's own.
     - startup bench and ac bench (ac.f_low_khz) at every corner of the sign-off run: 12.5 to 14.5 µs and 111 to 155 kHz.
   * - B2
     - A 100 MHz square clock puts only the band-edge line inside 1 to 100 MHz, so the supply row cannot tell C2 to VDD from C2 to VSS.
     - the supply row cannot see the decision it guards
     - PRBS drive and a whole-band figure.
     - Nothing yet. The supply bench is not built (bomsen:bench_supply_sky130).
   * - B3
     - No fixed CAS on SG13G2 leaves 50 mV to both M1 and M2 at the crossings.
     - headroom rule fails at a crossing
     - CAS tracks v(GS) of M1 through a stack fed from a current proportional to I_DAC.
     - Both kits' stacks are built and run in every op bench. On the SG13G2 schematic `bomsen check` holds 50 mV on M1, M2 and M3 at every corner and crossing with the supply 30 mV low, the least being M3 with 57.4 mV at slow_hot (commit 2472fb3).
   * - B4
     - The 3σ bias budget is thin, and 1 Ω of metal in R2's path costs 0.67 %, which an extraction without resistance never shows.
     - thin margin on a binding row
     - GM's inputs connect at the resistor array, one VDD strap feeds R1 and R2, and the block is extracted with resistance.
     - bias_error_mc row (40 samples at tt) on the netlist extracted with resistance: −3.34 to 3.07 % as mean and 3σ.
   * - B5
     - The plan's own counts give 25 to 88 minutes of CI on two cores, and ngspice used 1.7 cores by default.
     - CI over its time limit
     - One ngspice thread everywhere, a time budget per step, and `make test` timed on two cores.
     - The time of `make test` under `taskset -c 0,1`, reported with each issue.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The pin row was relative to a stand-in that the block's designers size. A wide stand-in with a low compliance lets the pin sit where a real cascoded DAC with two 0.15 V saturation voltages goes into triode.
     - a real DAC can fail while every row passes
     - The block owes any DAC at least 0.40 V at the IDAC pin on SKY130 (op.idac_pin_mv ≥ 400), and the stand-in must work 50 mV below that (op.dac_compliance_mv ≤ 350) besides the relative row.
     - op bench at every corner of the sign-off run: the pin sat at 607 to 750 mV and the stand-in's compliance at 214 to 333 mV. SG13G2 owes 0.45 V, two saturation voltages of 0.20 V and 50 mV (op.idac_pin_mv ≥ 450, op.dac_compliance_mv ≤ 400). On its schematic the pin sat at 502 to 533 mV and the compliance at 242 to 381 mV (commit 2472fb3).
   * - S2
     - A guard-ring check that only proves a closed ring on VSS passes on a layout whose ring sits around M3 or GM and not around M2.
     - the required ring can be missing
     - layout/guard_ring.py finds M2 as the NMOS channels on the SENSE net and requires one closed P+ tap ring on VSS that encloses all of them and the SENSE labels, no further than 50 µm from them, so that a substrate ring around the whole block cannot stand in for it.
     - tests/test_guard_ring.py (a closed ring around another transistor, and a broken ring inside a closed outer ring, both fail) and the check on the built GDS in `make test`.
   * - S3
     - One IBIAS cannot both hold GM's transconductance over temperature and make CAS track M1, whose current is N·I_DAC.
     - CAS off by about 40 mV or Gm drifting by 20 %
     - GM has its own constant-gm bias with a start-up circuit. IBIAS feeds only the CAS stack and is stated as I_DAC/4 within ±25 %, tracking I_DAC.
     - op and startup benches at every corner (row S4 on the current that reaches the pin). The ±25 % tolerance has been run on the SG13G2 schematic alone, where it holds from −10 to +5 % only (row G5).
   * - S4
     - The IBIAS pin sits above VDD at ss, 1.62 V, −40 °C; no bench prints the current reaching it.
     - misleads the reference's designer
     - README, section Read stage, says so; circuit unchanged.
     - Nothing measures the delivered current.

Review of the sizing tool
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - On PSP the integrated per-device totals of .noise are wrong. For an sg13_lv_nmos with a 150 Ω load the device totals add up to 136 % of the output total, while the spectral list adds up exactly at every frequency.
     - a wrong share reported as right on SG13G2
     - Shares come from the spectral output-referred list, integrated by the project's integrator on both kits, and must add up to the integrated total within 1 % or the run fails.
     - `bomsen noise`, tests/test_shares.py and tests/test_noise.py on both kits; on SG13G2 on the first cut of the feasibility study (tests/fixtures/sg13g2_first_cut.sp). noise.py reads the binary raw file itself, because PSP's repeated `_flicker` vectors stop spicelib's reader.
   * - R2
     - A candidate with no model bin (SKY130 nfet W/nf ≤ 0.36 µm, or L = 30 µm) makes reset fail with "circuit not parsed", and every later candidate of that process prints the last good candidate's figures.
     - a wrong result fed to the optimiser
     - Each candidate starts from an empty plot list and must open a new plot that holds its figures. A parse failure fails that candidate and restarts the process at the next one. A W or L that a candidate gives outside the kit's bins is an error that names the size and the range, and kits.py moves a W per finger or L that sits on a bin edge into the bin above.
     - tests/test_batch.py, with a candidate that has no bin between two good ones, a size just outside each end of the bins, and the clamp tests in tests/test_kits.py. The clamp also keeps a parameterised W or L 2 nm clear of bin edges, where ngspice's bin search and the one for numbers pick different bins.
   * - R3
     - An equation screen that takes gm, gds and capacitances from an operating point cannot screen a new candidate in microseconds, and a stale operating point predicted 9.46 dB for M2 at a quarter width.
     - an under-budgeted or silently steered search
     - The screen reads per-kit tables of gm/Id, v(DSAT) and capacitance against current density and L.
     - tests/test_tables.py holds the tables against a lone device's op between grid points (gm within 5 %), tests/test_optimise.py holds the screen's gain, f high and f low against ngspice at the start point and at a re-sized candidate, and tests/test_screen.py holds gain, f high and input noise at another candidate and the pole capacitances against the op. The capacitances miss at M2.mult 50 (miss:screen_pole_capacitance_narrow_m2), and a sample of 112 random candidates put f high outside 25 % for 26 of them (miss:screen_f_high_sky130).
   * - R4
     - The SG13G2 models load in 0.11 s and the SKY130 startup bench spends about 1 s in analysis, so a tenfold speed-up cannot hold for every kit and bench.
     - an acceptance figure that fails for no design fault
     - The batch pays the model load once per corner (time per candidate at most the analysis time plus 0.1 s on each kit and bench), and the tenfold ratio is taken on SKY130 for op, ac, noise and psrr.
     - `make benchmark` on SKY130, which gates nothing in CI. In the run at commit 4f9b6e3 the batch's time per candidate stayed within the analysis time plus 0.1 s on op, ac, noise, psrr and startup, and the ratio was 4.4 against 10 (miss:benchmark_ratio_sky130), because the models now load in 0.3 s. `make benchmark` at commit 1252270 under `taskset -c 6,7` gave 5.1 on SKY130, and on SG13G2 (the first cut, op, ac and noise) a ratio of 6.9, printed and not held, with the batch's time per candidate at 0.012 to 0.019 s against limits of 0.105 to 0.106 s.
   * - R5
     - At slow_hot the bench supply is already at the bottom of its range, so the shared 0.5 Ω alone takes the block's VDD pin below it before any logic switches.
     - the supply bench's dip row fails by construction
     - The supply bench allows a stated 30 mV dip at the block's VDD pin, and the headroom rule is proven at each corner's supply less 30 mV.
     - `bomsen check` and the optimiser's headroom rows run at each corner's supply less 30 mV. The supply bench that would hold the dip is not built (bomsen:bench_supply_sky130).

Review of the optimiser
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The Monte Carlo row was dropped when the rows were loaded, a figure without a margin got none, and a leader never ran the start-up bench at every corner or the crossings. A candidate that missed the bias row at 3σ could win.
     - a winner that fails sign-off
     - Every held row has a margin, and a rows file with a held figure that has none fails to load. A candidate that would lead runs 40 mismatch samples of the op bench at tt, the startup bench at the search's corners and every bench at the four crossings, and leads only if all of them hold with their margins. Each check counts in the budget.
     - tests/test_optimise.py (margins just inside and just past, bands in both orders, a band just past its limit, a leader that misses its check). In the search at budget 160 at commit 9a52a62, the check turned away candidates whose 3σ band of the bias error passed ±4 %.
   * - S2
     - A candidate whose ngspice output held an error line or a NaN figure was scored. The screen let a candidate through when a table or its calibration failed, and aborted the search on a pole capacitance below zero. Flipping the sign of M2's capacitance term at SENSE or quartering the substrate term passed every test.
     - a wrong result fed to the optimiser
     - The batch fails such a candidate alone. A missing table, a failed calibration or a point outside a table stops the search and names the corner, and a non-physical prediction rejects the candidate with its reason. The screen's predictions are held against ngspice and the op.
     - tests/test_batch.py, tests/test_screen.py, and the faults screen_m2_sense_sign and screen_substrate_quarter.
   * - S3
     - A W of 1 m was clamped without a word, a 100 Ω sensor was held to the 30 Ω block's datasheet rows from a start point outside its bias range, and a relative rows path crashed the report after a whole search.
     - an under-budgeted or silently steered search
     - User sizes outside the kit are errors, another sensor takes the specification's rows, the start point is moved into the ranges, paths work either way, and every candidate is written to records.json after each round.
     - tests/test_batch.py and tests/test_optimise.py, with a search for a 100 Ω sensor at tt.

Review of the equations
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - The changed equation 14 takes only Cdb2 at M2's drain. M1's predicted share was 0.60 of ngspice's, and adding gmb does not close it (about 0.56).
     - M1 stays a listed miss while the plan claims the fix
     - Equation 14 takes the node's whole capacitance (Cdb2, Cgd2, Cgs1, Csb1) in parallel with M2's output resistance, and M2's source presents gm2 + gmb2. On the block that gave 0.617 at tt, still outside 30 %. An ac run with a current across M1 showed the rest: above the low pole M2's gate is held only by C1, follows the drain through Cgd2, and adds 0.70 times the conductance of the degenerated r_ds2. Equation 14 takes that term and gmb1 and gds1 of the short M1 as well (doc/equations.md).
     - tests/test_crosscheck.py, M1 row, on the block and two candidates at tt and slow_hot (`bomsen crosscheck --sizings tests/cases/crosscheck_sizings.toml`). On the block M1 reads 0.787 and 0.796, M2 0.897 and 0.915, and the three together 0.909 and 0.922. Candidate 138 puts M1 in triode at slow_hot, where M1, gain and both poles miss (miss:crosscheck_sky130_candidate138_*). On the SG13G2 first cut M1 reads 0.860 and 0.864. The fault m1_gate_held drops the gate term and must fail the M1 row.

SG13G2 schematic
----------------

The SG13G2 block was first drawn with the SKY130 block's topology and devices moved onto sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim (commit 3ca5615), then sized at 1.08 V. These are the cases that the drawing broke on, worked with `bomsen check` and `bomsen characterise` on the schematic at every corner and crossing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The stand-in's reference side, a cascode whose lower device takes its gate from the top (SKY130's low-voltage cascode), needs v(GS) of the mirror above both saturation voltages and their margins. A weak-inversion mirror on SG13G2 has about 0.2 V of v(GS), so the reference cascode sat in triode (DAC.MRC −47.5 mV at tt on the first drawing).
     - the stand-in's ratio, and with it the bias row, is wrong
     - The mirror gates are driven by a source follower from the top of the reference cascode, with 50 pF at that node. Without the capacitor the follower loop rang and the startup bench read 38 µs at tt in runs on the working tree before commit 3e8fe1b.
     - `bomsen check` at every corner and crossing, the startup bench at every corner.
   * - G2
     - A cascode gate bias from one long diode, as on SKY130, rose with temperature about twice as fast as the mirror's v(DSAT). The stand-in's drop went from 0.17 V cold to 0.30 V hot, so at slow_hot its compliance passed the pin voltage.
     - the stand-in in triode at hot corners
     - The cascode gate sits one resistor drop above a diode at 32 times the cascodes' current density, fed with a fixed 30 µA. The diode's part of the drop grows with temperature as the mirror's v(DSAT) does.
     - op.dac_headroom_mv and op.dac_compliance_mv at every corner of the sign-off run, DAC.MO and DAC.MCD in `bomsen check`.
   * - G3
     - GM's NMOS output mirror had its diode at 0.29 V and its output at M2's gate, about 0.39 V, so the output mirror and the PMOS mirror feeding it carried unequal currents. The systematic offset read −0.8 to −1.7 % of ratio error in runs on the working tree before commit 3e8fe1b.
     - eats a third of the bias budget
     - The output mirror is long and narrow (10 × 2 µm), so its diode sits near M2's gate voltage, and GM's mirrors are 2 to 4 µm long.
     - op.ratio_error_pct at every corner, bias_error_mc at tt.
   * - G4
     - With 4 MIM units on CAS, CAS followed OUTN by 0.113 at 10 MHz through M1's gate-drain capacitance, which lowered the cascode's output resistance and the supply rejection.
     - gain, f high and PSRR low, the crosscheck's gain and M1 rows near their bounds
     - 16 MIM units on CAS. PSRR at 10 MHz rose from 39.8 to 43.7 dB at slow_hot (commit 740b5c7 against 02f43d4).
     - tests/test_crosscheck.py on the SG13G2 block, the psrr bench.
   * - G5
     - The IDAC pin is CAS less v(GS) of M3. CAS carries the process spread of the lower stack diode, so the pin sits about 60 mV lower at ff_hot_low than at slow_hot, while M3's room at slow_hot falls with the R1 drop. The window for the pin minimum of 0.45 V and M3's 50 mV is about 70 mV at 1.05 V.
     - a row or a device at its limit at one crossing
     - M3's width and the stack were set so that both hold at every corner and crossing with the nominal IBIAS. On the searched block (commit 2472fb3) IBIAS from −10 % to +5 % holds at every corner and crossing. At +25 % M3 keeps 30.7 mV at slow_hot and at −25 % the pin falls to 432.1 mV at ff_hot_low (miss:ibias_high_slow_hot_sg13g2, miss:ibias_low_ff_hot_low_sg13g2).
     - `bomsen check` at every corner and crossing, the op rows in the search's leader check at the crossings.

Figures held at one point
-------------------------

Each kind of figure that the tool reports and sign-off does not simulate is compared with a hand calculation or a second simulation at one point, tightly enough to catch a factor of two.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Figure
     - Test
     - Against
   * - midband gain
     - tests/test_equations.py::test_midband_gain_by_hand, tests/test_crosscheck.py::test_crosscheck_holds
     - the block's op at tt by hand, within 1e-5, and the ac bench, within 1 dB
   * - low pole
     - tests/test_equations.py::test_low_pole_by_hand, tests/test_crosscheck.py::test_crosscheck_holds
     - by hand within 1e-4, and the ac bench within 25 %
   * - f high
     - tests/test_equations.py::test_three_equal_poles and test_one_pole_dominates, tests/test_crosscheck.py::test_crosscheck_holds
     - closed forms within 1e-4, and the ac bench within 25 %
   * - M1 noise
     - tests/test_equations.py::test_m1_input_noise_by_hand_below_the_drain_pole, test_m1_input_noise_by_hand_at_100_mhz and test_m1_gate_term_by_hand
     - by hand within 1e-4, and ngspice's M1 share within 30 % in power in test_crosscheck_holds
   * - M2 noise
     - tests/test_equations.py::test_m2_input_noise_by_hand and test_m2_flicker_by_hand
     - by hand within 1e-4, and ngspice's M2 share within 30 % in power
   * - R2 noise
     - tests/test_equations.py::test_r2_input_noise_by_hand
     - by hand within 1e-4, and ngspice's R2 share within 30 % in power
   * - noise shares
     - tests/test_shares.py::test_r2_density_by_hand, tests/test_noise.py::test_divider_shares_by_hand
     - 4kT·R2 through the simulated gain, and a resistor divider by hand
   * - gm/Id table
     - tests/test_tables.py::test_table_against_lone_op
     - the op of a lone device between grid points, gm within 5 %
   * - screen's prediction
     - tests/test_screen.py::test_screen_against_ngspice and test_pole_capacitances_against_the_op
     - ngspice at a re-sized candidate and the op's node capacitances, within the crosscheck's tolerances
   * - Monte Carlo band, mean and 3σ
     - tests/test_optimise.py::test_band_off_zero_by_hand and test_band_takes_three_sigma_about_the_mean, tests/test_batch.py::test_samples_against_separate_runs
     - by hand, and the band of the batch's mismatch samples against that of separate ngspice runs with the same seeds, within 0.1 %

