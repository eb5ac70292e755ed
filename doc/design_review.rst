.. ==============================================================================
.. design_review.rst       findings of the plan's review, and their cover
.. ==============================================================================

=============
Design review
=============

The plan was reviewed before design work, and a second reading of it added
one more case (R2-1). The table below keeps each finding that held for the
plan, with its severity, the fix or the reason for none, and the test or run
that covers it in this project. A cover marked open is not built yet and has
a row in signoff/pending.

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
     - [[fault]] tests/faults/q1_four_units.patch in signoff/core.toml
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
       (benches/open_loop.sp), which fails if the core's surplus current
       is not above zero at every point (least 7.9 uA at 1.05 V, tt,
       ``make open-loop`` on 2026-12-25)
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
     - open: signoff/bgr_core.toml and the layout are not built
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
     - open: the shunt current is not printed by core_start yet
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
     - open: the datasheet, which states the caveat, is not written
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
