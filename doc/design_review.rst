.. ==============================================================================
.. design_review.rst       findings of the plan's review, and their cover
.. ==============================================================================

=============
Design review
=============

The plan was reviewed before design work, and a second reading of it added
one more case (R2-1). The first landing was reviewed again before bgr_core
was drawn (L-1 to L-9), the work on the drawn core found six more cases
(P-1 to P-6), and the output model and the planted faults found four
(M-1 to M-4). The plan of the second version was reviewed once (V-1 to V-7),
the model and datasheet landing once more (R-1 to R-9), and the work on the
second amplifier found two more cases (S-1 and S-2). The plan of one live
state and the landing of the quieter amplifier were reviewed once each
(W-1 to W-5, T-1 to T-3), ``make corners`` found one more (C-1), and a
start at slow MOS, -40 C and 3.6 V one more (C-2). The tables below keep
each finding, with its severity, the fix or the reason for none, and the
test or run that covers it in this project. A cover marked open is not built yet and has a row in
signoff/pending. Figures named "the sign-off run" come from ``signoff run
signoff/core.toml`` on 2026-12-25, with the extracted bgr_core and the other
blocks on schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A planted fault with one Q1 unit left out (N = 7) moves VBG by about
       -33 mV, which the trim absorbs, so no row fails.
     - serious
     - The fault leaves out four of the eight units (N = 4) and is aimed at
       function_typ.
     - [[fault]] q1_four_units (function_typ) and q1_four_units_model in
       signoff/core.toml. The latter runs the model bench at tt on the
       patched copy, which refuses it and quotes a trim term of -123.3 mV
       (0.07 mV on the clean copy). A bench that gives no figure is no
       catch for the faults check, which is why that entry is a command.
   * - DR-2
     - A dead core passes psrr, and a core parked at a wrong level passes
       the settling rows.
     - serious
     - Every bench checks VBG (1.136 V to 1.262 V before trim, 3 mV after)
       and VOUT (1 % of the code) and prints no figure otherwise. Settling
       is measured to the checked final value. Two rows print a failing
       figure instead, so that a planted fault counts as caught: function's
       output error is itself the check, and core_start gives a core that
       ends outside the window the whole run as its settling time.
     - addend/checks.py and its unit tests (live, dead and garbled cases),
       and the [[fault]] tests/faults/startup_disabled.patch on core_start
   * - DR-3
     - The loaded core can hold a false state near 0.8 V if the start-up
       lets go on the level of VBG.
     - serious
     - The start-up is released on a copy of I (Q5 beside Q4). core_start
       runs with the ladder. A bench forces VBG from 0 V to 1.13 V, just
       below the live window, since the live state itself lies near 1.2 V.
     - core_start at 10 us and 1 ms ramps, and ``make open-loop``
       (benches/open_loop.sp at tt, slow_cold and fast_hot), which fails if
       the core's surplus current is not above zero at every point (least
       3.58 uA at tt, 2.20 uA at slow_cold, 2.72 uA at fast_hot, and 0.51 uA
       to 3.09 uA at the four crossings with ``sh scripts/run_deck.sh
       benches/open_loop.sp CROSSING``; 2026-12-25)
   * - DR-4
     - With plain loads on VDD the core rejects only 38 dB to 44 dB, and
       the trim switches' gates add a second path.
     - serious
     - Cascoded PMOS loads, and trim switches of 720 um each.
     - psrr, and A-beta at 1 kHz printed by core_loop
   * - DR-5
     - function_typ allows 2.5 mV at the 1.0 V code, less than the sum of
       the model's test values.
     - serious
     - A nominal allocation of 2.2 mV at the 1.0 V code.
     - function_typ
   * - DR-6
     - With four instances per unit the pair's offset alone exceeds the
       window inside the trim range.
     - serious
     - Ten separate instances per unit.
     - core_trim with 10 samples at every corner, and trim_spread
   * - DR-7
     - Kind models judges no DRC, LVS or extraction of the drawn core.
     - serious
     - bgr_core gets its own configuration of kind analog, with the start-up
       drawn inside it.
     - ``signoff run signoff/bgr_core.toml``: DRC, LVS and extraction of
       the drawn core, core_trim on the extracted core for 10 samples at
       every corner, and the layout fault
   * - DR-8
     - Trim switches between VN and R0 see too little VGS at slow_cold.
     - moderate
     - RT sits at the bottom of the string, between R0 and Q4.
     - drift and psrr at slow_cold
   * - DR-9
     - rppd at wcs cuts I at slow_cold to 0.71 of typical, which eats the
       shunt margin.
     - moderate
     - RB draws at most 4 uA at 27 C, and K I is budgeted at 0.71.
     - core_start prints the shunt's current at the end of the run: 7.76 uA
       at slow_cold, 13.5 uA at tt and 23.1 uA at fast_hot (``signoff run
       signoff/core.toml``, 2026-12-25)
   * - DR-10
     - rppd flicker noise of a narrow R1 and fbdiv was left out of the
       noise split.
     - moderate
     - R1 and fbdiv units are 2 um wide.
     - the noise stretch row
   * - DR-11
     - The run count at the time cap exceeds the sign-off budget.
     - moderate
     - A mean run of 30 s or less, and faults aimed at rows of one run per
       corner.
     - the wall time of the CI run, recorded in the README
   * - DR-12
     - The npn13G2 devices run at VBE from about 0.4 V to 0.65 V, partly
       below the model card's stated range.
     - moderate
     - None, because a higher current density needs fewer instances and
       breaks DR-6.
     - doc/datasheet.rst, section 8
   * - DR-13
     - The zero-TC sum may lie near 1.04 V, so the lift and RB's current
       grow.
     - moderate
     - The lift (RA over RB) and the PTAT gain (R0) were set from
       typical transients at -40 C, 27 C and 125 C, with RB at 3.5 uA.
     - drift
   * - R2-1
     - The buffer's stability bench, broken at the pair's gate with an
       unloaded fbdiv, drops the pole of fbdiv's resistance against the
       pair's gate capacitance and shows about 30 degrees too much margin.
     - serious
     - The stability bench opens the loop between fbdiv's tap and the
       buffer's inverting input with Tian's double injection, so fbdiv
       (with its own model capacitance and the feed-forward capacitor)
       still drives the pair's gate. The buffer's input-pole is cancelled
       by a 3.75 pF capacitor across fbdiv's upper half.
     - buffer_pm, from the stability bench, and the measurement's unit
       test against a loop of known margin
   * - L-1
     - At tt the output carried 25.2 uV/sqrt(Hz) at 1 Hz (360 uVpp), 99 %
       of it from the amplifier's loads XMPL1 and XMPL2 (4 um by 8 um).
     - serious (stretch)
     - Loads of 8 um by 16 um with 52 kOhm of source degeneration
       (doc/failures.rst, entry 13).
     - the noise bench, which prints the density at 1 Hz and the largest
       share: 10.1 uV/sqrt(Hz) and 145 uVpp at tt, the two loads 48 % each
       (the sign-off run). Two further schematic attempts and the load
       bench (benches/load_noise.sp) show 40 uVpp out of reach in this
       amplifier's headroom (doc/failures.rst, entry 13); the stretch aim
       stays open in signoff/pending.
   * - L-2
     - VBG rejected 23 dB at 100 kHz and -3.8 dB at 1 MHz, and VOUT had gain
       from the supply at 1 MHz, because the trim switches' gates followed
       VDD.
     - moderate
     - The six trim inverters run from vt, VDD through a triode PMOS onto
       5.6 pF.
     - the psrr bench's figures without rows: VBG 49.6 dB at 100 kHz and
       19.9 dB at 1 MHz, VOUT 20.6 dB and 8.1 dB at tt; VOUT at 1 MHz is
       7.5 dB at fast_hot and 9.2 dB at slow_cold (the sign-off run)
   * - L-3
     - Once released, the start-up sense Q5 saturated (VCE near 30 mV).
     - moderate
     - A narrow cascode MNC5 holds Q5's collector 0.15 V to 0.36 V above
       its base.
     - core_start prints Q5's VCE, 0.856 V to 0.887 V over the three corners
       (the clean-clone CI run of 81f65e2), and the start-up's remaining
       injection, at most 1e-5 % of I (the sign-off run)
   * - L-4
     - At slow_cold the amplifier's output PMOS cascode had 95 mV across it.
     - moderate
     - The cascode bias vcp comes from a diode MPV on the loads' level.
     - core_start prints the least VDS above VDSAT over the PMOS cascodes:
       163 mV at slow_cold, 418 mV at tt, 182 mV at fast_hot (the sign-off
       run)
   * - L-5
     - With the extraction simulated, faults that patch only the schematic
       would change nothing that runs.
     - serious
     - The layout script draws the core from the schematic, and both
       circuit faults rebuild the GDS and the extraction (build "make
       extract").
     - the faults check of signoff/core.toml
   * - L-6
     - The wire-load capacitors of the schematic are ideal elements, which
       LVS refuses.
     - serious
     - They were removed once the core was drawn.
     - lvs in signoff/bgr_core.toml
   * - L-7
     - The shunt loop is broken inside bgr_core_open, which is not the drawn
       cell.
     - moderate
     - core_loop stays on the transistor schematic, and the README says so.
     - core_loop: core_pm 104.7 to 109.4 degrees (the sign-off run)
   * - L-8
     - One trim step was 2.17 mV at tt, where the specification gives
       2.0 mV.
     - moderate
     - RT's unit resized.
     - the trim bench's step_mv figure between its two final codes
       (``signoff run signoff/bgr_core.toml``)
   * - L-9
     - The blocks' shortest benches had been run only at the three corners,
       not where process, passives, temperature and supply cross.
     - moderate
     - ``make crossings`` at four crossings, outside CI.
     - doc/crossings.rst, generated by that run
   * - P-1
     - On the extracted core, four of ten mismatch samples at tt and 3.3 V
       chattered at -40 C (VBG between 0.01 V and 1.57 V), because the
       start-up released with 0.33 uA of margin. A smaller release current
       opens false states instead (at 48 um, at ff, bcs, 125 C, 2.7 V).
     - serious
     - MPS at 40 um, about 1 uA, between the two bounds (doc/failures.rst,
       entry 14). Both margins stay thin.
     - drift_3sigma over 10 samples at tt (the sign-off run), and the
       open-loop bench of DR-3 at the corners and crossings
   * - P-2
     - Newton failed at slow_cold on the whole IP, and the small-signal
       benches there ran from ngspice's transient operating point, whose
       results can't be believed.
     - serious
     - The posts refuse an operating point from optran; the trim filter's
       PMOS is 16 um long with 5.6 pF, which lets Newton converge
       (doc/failures.rst, entry 15).
     - the unit test of that check, and psrr, noise, buffer_pm and core_pm
       at slow_cold in the sign-off run
   * - P-4
     - At ss MOS, bcs passives, -40 C and 2.7 V the extracted core chatters:
       core_start 59.6 us, and the whole IP does not settle in 200 us.
     - serious
     - The start-up releases on a Widlar copy of I and holds d1 while
       starting (doc/failures.rst, entries 29 and 30). There core_start
       settles within 37.4 us over the ten seeds and the supply dip
       within 20.2 us (clean-clone CI run of 62b6508).
     - rows core_start_cold and supply_dip of signoff/crossings.toml
   * - P-5
     - At ff MOS, bcs passives, 125 C and 2.7 V Newton fails on the whole
       IP, so psrr and buffer_pm have no figure there.
     - moderate
     - The guard removed the neighbouring upper state (doc/failures.rst,
       entries 17 and 28), and Newton converges there: psrr reads at least
       59.0 dB at all five crossings (clean-clone CI run of 62b6508).
     - row psrr of signoff/crossings.toml, whose post refuses an operating
       point from optran
   * - P-6
     - At fast_hot's models and 3.6 V, mismatch sample 5 of the drift
       bench runs a limit cycle at -40 C (VBG 0.04 V to 1.67 V, period
       1.57 us): the start-up releases with VBG far above its live point
       and the shunt empties VBG.
     - serious
     - The start-up of doc/failures.rst, entries 29 and 30: sample 5 of
       the drift bench at fast_hot reads 9.59 ppm/C (make corners,
       drift runs on 932b095).
     - ``make corners`` (drift with ten seeds at slow_cold, fast_hot and
       the five crossings)
   * - P-3
     - The kit's DRC deck never flags two wide lines facing each other and
       flags LU.b only for an N+ polygon lying wholly beyond 20 um.
     - moderate
     - The project's own script measures both rules on bgr_core.
     - the layout_rules bench of signoff/bgr_core.toml (latchup,
       wide_metal_space); the deck's gap is listed in signoff/pending
   * - M-1
     - The model's first cut missed the whole IP by 0.72 mV at tt: its core
       fit had no leakage term (0.60 mV residual), the core run's VBG
       carried op.spice's rshunt (0.11 mV), and echo wrote levels to 10 uV.
     - serious
     - A junction-leakage basis function, temperature sweeps without
       op.spice, small-signal runs in decks of their own, levels written
       in uV (doc/failures.rst, entry 19).
     - model_match at every corner: 8.8 uV, 9.7 uV and 8.4 uV (one
       ``signoff sim`` run each, 2026-12-25), and tests/test_model.py
   * - M-2
     - With the buffer's Miller capacitor cut to a tenth the startup row
       still passes (35.4 us, 43.4 us, 34.2 us at tt, slow_cold, fast_hot),
       so a fault aimed at it would go uncaught.
     - moderate
     - The fault is aimed at buffer_pm, which falls to 39.6, 40.3 and
       36.8 degrees (worst at 2.2 pF, code 7).
     - [[fault]] miller_no_zero in signoff/core.toml, the capacitor wired
       past its series resistor, which runs buffer_pm on the patched copy
       at 10 pF for both codes at every corner. Since C-1 the cut to a
       tenth leaves 52.1 degrees and stands in signoff/pending as a miss.
       With fails = "spec:buffer_pm" the faults check ran all 36 runs two
       at a time and took over 20 minutes of CI.
   * - M-3
     - The stability bench's dc_loop_gain_db was the loop gain at 100 Hz,
       the sweep's first point, above the dominant pole, and it rose from
       74.6 dB to 91 dB to 93 dB when the Miller capacitor was cut.
     - minor
     - Renamed loop_gain_100hz_db and taken at 100 Hz by interpolation. No
       row uses it.
     - the stability bench's printout
   * - M-4
     - VBG and VOUT rise by about 1.35 mV between 105 C and 125 C at tt,
       with the shape of junction leakage, after falling from 0 C.
     - minor
     - None. The box over temperature stays within the drift row
       (10.8 ppm/C at tt in the model run), and the model carries the
       shape as a term of its own. Which junction leaks was not looked
       into.
     - drift, and the model's fit residual core_fit_uv (8.4 uV at tt)
   * - V-1
     - A re-engage threshold at a third of the release threshold leaves a
       false state permanent after a supply dip (VBG 0.577 V at ff MOS,
       bcs passives, 125 C and 2.7 V in the first version).
     - serious
     - open. A start-up with a threshold that follows I and a hysteresis
       near 2 was built and run, but it broke Newton at 125 C and was not
       landed (doc/failures.rst, entry 26). The start-up still releases on
       a fixed current, and mismatch sample 7 at ss MOS, bcs passives,
       -40 C and 2.7 V rests at VBG 0.639 V.
     - row supply_dip of signoff/crossings.toml (met at all five crossings,
       15.6 us to 20.2 us, ``signoff run signoff/crossings.toml``,
       2026-12-26); row
       core_start_cold; listed in signoff/pending (startup-thresholds,
       crossings:spec:core_start_cold)
   * - V-2
     - The load's degeneration comes out of MNC2's VDS, so 4 uA a side at
       today's load width puts MNC2 into triode at slow_cold.
     - serious
     - The pair runs at 2 I, the loads are eight times wider at 16 um,
       the Miller capacitor is 8 pF. core_start prints MNC2's margin above
       VDSAT (224 mV at slow_cold, ``signoff sim signoff/core.toml
       core_start``, 2026-12-26).
     - core_start's mnc2_margin_mv, core_pm (95.7, 97.5 and 95.1 degrees
       at tt, slow_cold and fast_hot, one ``signoff sim`` run each), noise
   * - V-5
     - fast_hot carries 1.23 times the noise of tt, so a budget set at tt
       misses 40 uVpp at fast_hot.
     - moderate
     - Budget of 32.5 uVpp at tt. Three attempts reach 34.3 uVpp at tt and
       41.5 uVpp at fast_hot (doc/failures.rst, entry 25).
     - the noise stretch row at every corner; listed in signoff/pending
   * - V-7
     - The CI budget counted only the crossing rows, not the processor
       time a 2-core machine needs.
     - moderate
     - The stability runs check the live window before trim instead of
       searching it (880.9 s to 107.4 s of processor time for 12 runs at
       tt), the trim search is a secant search (2 or 3 transients against
       10, same codes on 16 samples), and the supply bench walks the eight
       codes in one transient (118.6 s to 35.4 s). .ci/run prints its own
       wall and processor time. The trim search now takes its trials from
       operating points, the drift bench takes its 13 temperatures from
       operating points, and the model's block runs sweep temperature by dc
       sweeps from the corner's operating point, each in place of a
       transient at each temperature (doc/failures.rst, entry 35).
     - the CI time in the README
   * - R-1
     - core_start with ten seeds at ss MOS, bcs passives, -40 C and 2.7 V:
       five of ten samples settle later than 50 us.
     - serious
     - Partly. With the second amplifier 19 of the 20 cold samples settle
       within 5.3 us to 30.9 us, and sample 7 at that crossing rests at
       0.639 V.
     - row core_start_cold of signoff/crossings.toml; listed in
       signoff/pending
   * - R-2
     - A 10 us supply dip to 1.2 V at that crossing left VOUT 1.6 % low
       180 us later.
     - serious
     - The supply-dip bench (benches/supply_dip.sp) prints the core's
       current at the dip's bottom and the recovery time. With the second
       amplifier VOUT is back within 0.5 % in 16.1 us there.
     - row supply_dip of signoff/crossings.toml
   * - R-3
     - The layout script placed every device its row patterns missed in a
       row titled "other", and RL1 and RL2 were not a matched pair.
     - moderate
     - Every device has a named group, and the script stops on a device
       with none. The degeneration resistors are interleaved with a
       dummy at each end, the bias string sits in the row beside its
       mirror, and the start-up has a row of its own.
     - layout/bgr_core.py and doc/bgr_core_layout.png; DRC and LVS in
       signoff/bgr_core.toml
   * - R-4
     - The README's results table was typed by hand and differed from the
       datasheet's.
     - moderate
     - ``make datasheet`` writes the README's results block between two
       marker lines from the same run as doc/datasheet/results.rst, and
       refuses a README whose markers are missing or out of order.
     - tests/test_datasheet.py
   * - R-7
     - An output that oscillates about its code passes the function rows.
     - moderate
     - The function bench prints VOUT's peak-to-peak over its averaging
       window (vout_pp_mv) and gives no figure above 1 mV. The check found
       a real case at once (S-1).
     - tests/test_benches.py, on a record that rings about its code
   * - R-9
     - The buffer's inputs see unequal source resistances, worst at the
       2.4 V code.
     - moderate
     - The psrr bench also prints the rejection at 1 kHz at the 2.4 V code
       (psrr_code7_1k_db, no row).
     - the psrr bench's printout
   * - S-1
     - With the first amplifier, VBG rang at 508 kHz with a damping ratio
       near 0.03 at fast_hot when the multiplexer tied it to the buffer's
       input at the 2.4 V code, and core_pm read 104.7 degrees because
       core_loop does not load VBG with that input.
     - serious
     - The second amplifier (doc/failures.rst, entry 20): 0.0007 mV peak to
       peak at fast_hot. core_loop still loads VBG with the ladder and the
       bias diode only. The vbg_step bench steps 0.5 uA into the VBG pin of
       the closed IP with the multiplexer on the 2.4 V and the 1.0 V taps,
       0 pF and 2 pF on the pin and 0 pF and 200 pF at the output, and
       prints the damping ratio from the response's successive extrema:
       0.37 to 0.46 over the three corners, against the second version's
       aim of 0.4, which fast_hot misses with 2 pF on the pin.
     - function's window check at every corner; stretch row damping of
       signoff/core.toml, listed in signoff/pending
   * - S-2
     - At ff MOS, 2.7 V and 125 C the core has a second DC state with VBG
       near 2.53 V, the shunt off and the pair saturated, on which Newton
       lands in psrr and core_loop. A transient from a supply ramp settles
       at 1.191 V.
     - serious
     - A guard follower (XMXG) from VBG onto MX's gate turns the shunt on
       wherever the amplifier has lost its headroom (doc/failures.rst,
       entry 28). The open-loop bench now sweeps VBG to VDD and finds a
       deficit everywhere above the live point, and psrr gets a Newton
       operating point at all five crossings.
     - rows open_loop and open_loop_seeds of both configurations; row psrr
       of signoff/crossings.toml

The plan's review of the one-live-state work (W-1 to W-5) and the review of
the quieter-amplifier landing (T-1 to T-3) found the cases below. W-1, W-2
and W-5 belong to the headroom and stability work, and T-3 to the packing
of the core, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W-3
     - A cascode bias that no longer follows VBG is not enough alone: at
       3.6 V the upper state could then hold VBG at 3.0 V to 3.4 V, where
       Q2's base-collector junction is 0.3 V to 0.5 V forward.
     - serious
     - The guard acts on the shunt, not on the cascodes, and holds at
       every VBG up to VDD. The sweep to VDD at fast_hot and at ff MOS, bcs
       passives, -40 C, 3.6 V shows a deficit of at least 419.7 uA and
       1367.9 uA above the live point (clean-clone CI run of 62b6508).
     - rows open_loop and open_loop_seeds (fast_hot with ten seeds)
   * - W-4
     - The proof of one state ignored mismatch, swept only one start-up
       branch, could not see a relaxation cycle, and pulled VBG for 5 us
       only.
     - serious
     - The open-loop bench holds st at VDD and at VSS, sweeps each branch
       from 0 V to VDD, and judges each only where the comparator's own
       currents agree with it, with ten seeds at ss MOS, bcs passives,
       -40 C, 2.7 V and at fast_hot. Transient benches pull the VBG pin to
       VDD - 0.1 V for 100 us (rows) and for 5 us and 1 ms (make corners),
       to VSS for 20 us (row) and 100 us (make corners), and lower VDD to
       1.8 V and back.
     - rows open_loop, open_loop_seeds, vbg_pull_high, vbg_pull_low and
       brownout
   * - T-1
     - signoff/pending said that sample 7 at ss MOS, bcs passives, -40 C
       and 2.7 V rested at 0.639 V; its record was a relaxation cycle.
     - moderate
     - The start-up of doc/failures.rst, entries 29 and 30. All twenty
       seeds at the two cold crossings settle, within 37.4 us (clean-clone
       CI run of 62b6508).
     - row core_start_cold of signoff/crossings.toml
   * - T-2
     - A slow brown-out, a 0.6 V dip of 50 us or a pull on the VBG pin left
       the core in the upper state at three of seven corners, and at ff
       MOS, bcs passives, -40 C, 3.6 V in a sustained cycle.
     - serious
     - The guard removes the upper state; the Widlar release threshold and
       the hold of d1 while starting remove the cycle (doc/failures.rst,
       entries 28 to 30).
     - rows vbg_pull_high, vbg_pull_low and brownout of both
       configurations, and the pulls of make corners
   * - C-1
     - At ss MOS, bcs passives, 2.7 V, 125 C the buffer's input pair was in
       triode, and the 1.0 V code drifted by 60.5 ppm/C.
     - serious
     - Mirror loads at W/L of 1 (doc/failures.rst, entry 34).
     - rows psrr and drift_1v0 of signoff/crossings.toml
   * - C-2
     - At ss MOS, wcs passives, -40 C, 3.6 V, Q3's VCE reached 1.77 V
       during a start: the cascodes' gate followed VBG.
     - serious
     - Gate one VSG above vq (doc/failures.rst, entry 36).
     - row npn_vce of core.toml and crossings.toml
