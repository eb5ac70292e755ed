.. ==============================================================================
.. failures.rst            design and bench failures, with cause and fix
.. ==============================================================================

================
Design failures
================

Each entry below was met while the IP was brought up and drawn. It gives
what was seen, the cause and the fix.

1. Core relaxation oscillation
==============================

Seen
   From a 10 us supply ramp, VBG swung between about 0.5 V and 2.9 V with
   a period near 15 us and never settled. The start-up sense node toggled
   with it. The Tian loop gain at the shunt gate started at 180 degrees.

Cause
   The self-bias loop (VBG, string, Q4, Q3, MP2, MP3, back to VBG) has a
   DC gain near 2.9, because K I grows with VBG faster than the string, RB
   and the ladder draw. With the shunt's gate held, VBG is an unstable node,
   and the shunt loop can only hold it if the positive loop is much slower
   than itself. The positive loop was as fast as the mirror at MP3's gate.

Fix
   MP3's gate is fed from the MP2 diode through a triode PMOS onto 5 pF.
   With 2 MOhm (well on VDD) the core started in about 24 us at tt but took
   56 us at slow_cold, because the PMOS's resistance grows as VDD falls. With
   the well on its source and 0.6 MOhm (1.0 MOhm at slow_cold and 2.7 V),
   a pole near 53 kHz at tt, the shunt loop keeps about 105 degrees of
   margin (core_loop at tt and slow_cold).

2. Amplifier output above the PMOS cascode
==========================================

Seen
   The shunt loop's gain at 1 kHz was far below the amplifier's design
   gain. At the operating point the PMOS cascode on the output side had
   21 mV across it.

Cause
   The level-shift follower (1 um by 10 um) needed 1.5 V of VGS with body
   effect, so the amplifier output sat at 2.26 V, above the cascode's
   source.

Fix
   The follower is 4 um by 2 um. The output now sits at 1.69 V, with
   0.5 V across each cascode.

3. Operating point of a self-biased core
========================================

Seen
   ngspice's operating point landed in the zero-current state or failed
   (gmin and source stepping), and the transient operating point (optran)
   stalled in the pair's VBIC model with "timestep too small" at some trim
   codes. An alter of the supply source before optran made it fail where it
   passed without.

Cause
   The core has two DC states and a strong positive inner loop, so Newton
   from zero is not guided to the live state. optran starts with the supply
   already on.

Fix
   The trim search, the function bench and the drift bench use transients
   from a 10 us supply ramp and take the mean over the last 10 us of 80 us.
   Benches that need an operating point (psrr, stability, noise, core_loop)
   give the core's main nodes nodesets near the live state, and fall back to
   optran with 1 TOhm from every node to ground (rshunt), which removes the
   stall and moved VBG by 0.11 mV at tt (function bench, with and without
   it, before the string was resized). The supply is set by alterparam and
   reset instead of alter. Every bench still checks VBG and VOUT, so a wrong
   state gives no figure. Some runs at other corners still fail, and their
   rows stand in signoff/pending.

4. Drift of the first string
============================

Seen
   At tt and trim code 20, VBG rose from 1.1725 V at -40 C to 1.2424 V at
   125 C, about 350 ppm/C, and the buffer missed its 1 % window at the
   corners.

Cause
   R0 (30 units) gave far too much PTAT gain for the VBE slope of about
   -1.24 mV/C at 0.5 uA per instance, and the lift (RA 8 units over RB 21)
   was too small to reach 1.2 V with less of it.

Fix
   R0 is 12 units, RA 15 units and RB 10 units, set from transients at
   -40 C, 27 C and 125 C at code 32. VBG then moves by 1.8 mV over the
   range, and RB draws 3.5 uA.

5. Temperature sweep off the live state
=======================================

Seen
   A dc sweep of temperature from -40 C, started from the live operating
   point, fell to 0.74 V at 125 C, where a transient holds 1.2 V.

Cause
   Continuation followed a branch that is not the live state of the
   self-biased core.

Fix
   The drift bench runs one transient from the supply ramp at each of 13
   temperatures.

6. Self-heating in the npn13G2 model
====================================

Seen
   The first operating point of the core ran for seven minutes and ended
   with "timestep too small" at one Q2 instance.

Cause
   The model's self-heating network (selft = 1 by default) adds a thermal
   node per instance, and at 0.5 uA per instance it only slows Newton.

Fix
   Every npn13G2 instance has selft = 0.

7. ngspice and the corner headers
=================================

Seen
   A corner file with several .lib lines, when included, failed on every
   .lib line after the first one.

Cause
   ngspice 45 expands $PDK_ROOT only in the first .lib line of an included
   file.

Fix
   The scripts that run decks outside signoff copy the corner file with the
   path written out.

8. ngspice control language
===========================

Seen
   Vectors set inside a loop of op runs were lost, and comparisons with
   < or > wrote files.

Cause
   Each analysis makes a new current plot, and < and > are redirections in
   the control language.

Fix
   Vectors that must live across analyses are kept in the const plot, and
   comparisons use lt and gt.

9. Kit npn cell refused by the DRC deck
=======================================

Seen
   The first drawn core failed CntB.h1 and nSDB.e once at every npn13G2,
   inside the kit's own cell.

Cause
   The layout script dropped the text labels of the kit cells. The deck
   recognises an npn13G2 by its "npn13G2" text and leaves its contact bars
   and nSD block out of those two rules only then.

Fix
   The kit cells keep their text labels. The base and collector bars are
   widened to 0.05 um around their contact bars where the pins leave them.

10. Diffusion far from a tie
============================

Seen
   LU.a failed in the 44 um current mirror PMOS, and the project's LU.b
   script found N+ up to 33 um from a tie in the trim switches and the
   40 um start-up devices. The kit's deck passed the NMOS cases, because
   it flags only an N+ polygon that lies wholly beyond 20 um.

Cause
   One tap at the right of each device, and devices up to 60 um wide.

Fix
   Every MOS has a tap at each end, a long channel gets ties along its
   upper side every 14 um, and a many-finger device wider than 24 um is
   drawn as equal parallel parts. The mirror is drawn finger by finger.

11. Extracted core too slow to simulate
=======================================

Seen
   One 80 us core transient took 48 s on Magic's netlist and 4 s on the
   schematic, so the trim search alone would have taken most of the CI
   budget.

Cause
   Three things, found by removing each in turn: the extraction drops the
   schematic's selft=0, so every npn13G2 carried the self-heating node
   again; each of the six 72-finger switches became 72 transistors; and
   about 1,600 small coupling capacitors from the wiring crossings made the
   matrix nearly dense (13.9 s with the first two mended, 4.0 s without
   the capacitors).

Fix
   layout/extracted.py writes the netlist that is simulated: Magic's, with
   selft=0 on every npn13G2, the fingers of each MOS merged as LVS merges
   them, and couplings under 0.5 fF between signal nets tied to VSS at both
   ends. The transient then took 4.8 s, and VBG agreed with the unmerged
   extraction to 12 uV. KLU was tried as well and stalled on the merged
   netlist, so every run keeps the default solver.

12. Parallel PCell builds
=========================

Seen
   A PCell build failed with a missing file under /tmp while another
   worker built PCells.

Cause
   The kit's PCell library writes its preprocessed modules to the shared
   temporary folder under fixed names.

Fix
   Each PCell build runs with its own TMPDIR under build/gds/pcells.

13. Flicker noise of the amplifier's loads
==========================================

Seen
   The first landing carried 25.2 uV/sqrt(Hz) at 1 Hz at VOUT (2.4 V
   code, tt), 360 uVpp from 0.1 Hz to 10 Hz, 99 % of it from the core
   amplifier's PMOS loads XMPL1 and XMPL2 (4 um by 8 um, no degeneration).

Cause
   The loads' current noise enters at the pair's collectors, where the
   small npn transconductance refers it to the input as a large voltage,
   and the core multiplies that by the bandgap's gain to VBG and the
   buffer's 2 to VOUT.

Fix
   Attempt 1, the redesign that was drawn: loads 8 um by 16 um (four times
   the area at the same current) with 52 kOhm of rppd degeneration in each
   source. The noise bench on the extracted core at tt gives 10.1 uV/sqrt(Hz)
   at 1 Hz and 145 uVpp (``signoff sim signoff/core.toml noise --corner
   tt``, 2026-12-25); the two loads still give 48 % each. The schematic's
   comments record two larger variants that were rejected during design
   for other rows: 104 kOhm of degeneration cost 37 degrees of core_pm at
   fast_hot, and larger loads slowed the mirror until the core chattered at
   start. Their noise figures were not kept, so they are not counted as
   attempts here.

   The drawn loads carry 0.48 uA at tt with a gm of 3.3 uS (the core's
   schematic after a supply ramp, 2026-12-25), so 52 kOhm gives a gm RS
   of only 0.17: the degeneration hardly acts. benches/load_noise.sp
   measures one load's drain current noise from 0.1 Hz to 10 Hz against
   RS at that bias (``sh scripts/run_deck.sh benches/load_noise.sp tt``,
   2026-12-25): 15.6 pA rms at 52 kOhm, 8.19 pA at 290 kOhm, 5.82 pA at
   500 kOhm, 3.51 pA at 1 MOhm. Scaling the loads' 142.1 uVpp (their
   95.9 % of the power) by that ratio, with the other devices' 29.3 uVpp
   left as they are, gives the output noise each RS would reach.

   Attempt 2, schematic only, not drawn: 500 kOhm in each source (the two
   RL units 960 um long). The cascode gate vcp is shared with every other
   PMOS cascode and does not move with the sources, so the loads fell into
   triode (VDS 0.18 V against a VDSAT of 0.22 V at tt, 0.14 V against
   0.16 V at slow_cold), and Newton found no operating point of the whole
   IP at tt (noise bench) or of the core at fast_hot (core_loop bench), so
   neither bench gave a figure. Scaled from the load bench: 60.5 uVpp at
   tt had the loads stayed saturated.

   Attempt 3, schematic only, not drawn: 290 kOhm (RL units 560 um). The
   loads stay saturated (VDS 0.27 V against 0.21 V at tt, 0.21 V against
   0.16 V at slow_cold, 0.37 V against 0.29 V at fast_hot) and core_start
   at slow_cold settles in 18.6 us with a cascode margin of 163 mV, but
   Newton again failed on the whole IP at tt and on the core at fast_hot
   from nodesets moved to the new levels, so no bench figure; scaled from
   the load bench: 80.0 uVpp.

   Why 40 uVpp is out of reach in this amplifier: with the other devices
   at 29.3 uVpp the loads may give at most 27.2 uVpp, a cut of 5.2 times.
   Even 1 MOhm cuts them only 4.5 times (43.3 uVpp), and it drops 0.33 V
   at slow_cold, which leaves the Q2 collector cascode MNC2 about 100 mV
   above its VDSAT, at the edge of the cascode rule, with vcp moved for
   the loads alone. The loads' noise referred to the input falls only as
   the square root of the pair's current (npn gm grows as I, the loads'
   noise current as its square root), so the next step is a larger pair
   current at a supply cost, or a topology that chops the loads' noise.
   The stretch aim of 40 uVpp stays missed after three attempts, with the
   drawn figure of attempt 1, 145.1 uVpp at tt, as the best measured one
   in signoff/pending.

14. Start-up chatter at -40 C with mismatch
===========================================

Seen
   On the extracted core, the drift bench's mismatch samples at tt (3.3 V)
   left VBG at 0.72 V, 0.72 V, 1.16 V and 1.17 V after 80 us at -40 C in
   four of ten samples, and drift_3sigma read 2306 ppm/C. A 400 us run of
   sample 1 at -40 C showed a relaxation oscillation: VBG between 0.01 V
   and 1.57 V, and the start-up's st node between 0.4 V and 2.9 V.

Cause
   The release compares Q5's copy of I/2 with MPS's fixed current. MPS
   (0.5 um by 32 um, gate on VSS) gave 1.30 uA at -40 C and 3.3 V, where
   Q5 carried 1.63 uA, so the start-up let go with only 0.33 uA to spare,
   and mismatch between Q5, Q4 and the comparator ate that margin: the
   comparator let go and took hold again on every swing of the core.

Fix
   MPS is 0.5 um by 40 um, about 1 uA. The choice is bounded on both
   sides, and the open-loop bench (``sh scripts/run_deck.sh
   benches/open_loop.sp CORNER``, the core's least surplus of current over
   its load below the live window) sets the upper bound. At 64 um it found
   a false state at fast_hot (0.048 uA short at VBG = 0.97 V), and at 48 um
   one at the crossing of ff MOS, bcs passives, 125 C and 2.7 V (0.043 uA
   short at 0.58 V), where the stability bench's Newton operating point had
   landed at 0.577 V. At 40 um the least surplus is 3.58 uA at tt, 2.20 uA
   at slow_cold, 2.72 uA at fast_hot and 0.51 uA to 3.09 uA at the four
   crossings (0.51 uA at that one). The four samples that chattered with
   32 um settled at -40 C within 100 us, between 1.1994 V and 1.1999 V,
   with 0.40 uA to 0.54 uA of margin at the release (the drift deck of each
   sample, run at -40 C only). Both margins are thin; a start-up whose
   threshold follows the core's current across corners would widen them.

15. Operating point at slow_cold
================================

Seen
   At slow_cold, Newton, gmin stepping and source stepping fail on the
   whole IP and on the core's loop break alike, and ngspice falls back to a
   transient operating point (optran). Its end state there matches the
   state a 100 us supply-ramp transient settles to (d1 1.794 V, shunt
   7.76 uA), but the small-signal results after it can't be believed: the
   core's loop gain read 0.14 at 10 Hz, the output noise 1.7 uVpp and the
   rejection 45.7 dB, against 59 dB of loop gain at 1 kHz, 145 uVpp and
   59.6 dB at tt.

Cause
   The trim filter's triode PMOS XMRT, 0.5 um by 60 um, which passes no
   current but leakage. Newton failed even from nodesets equal to the
   transient's end state on all 31 core nodes, and with each of gmin 1e-10
   and 1e-15, 200 gmin or source steps, itl1 5000, pivtol 1e-18 with pivrel
   1e-2, and reltol 1e-3. With XMRT at 16 um, or a 1 kOhm resistor in its
   place, Newton converged at once to the live state (VBG 1.19937 V, the
   transient's value) on the whole extracted IP at slow_cold; at 30 um, and
   as four 15 um devices in series, it still failed.

Fix
   XMRT is 0.5 um by 16 um, and the filter's capacitor grows from 1.5 pF to
   5.6 pF (62 um by 62 um) so that its pole stays where it was. At
   slow_cold the benches then read psrr 58.0 dB, core_pm 109.4 degrees and
   noise 122 uVpp (``signoff sim signoff/core.toml BENCH --corner
   slow_cold``, 2026-12-25). The posts still refuse an operating point from
   optran.

16. Core chatter at the cold, slow crossing
===========================================

Seen
   ``make crossings`` (2026-12-25) at ss MOS, bcs passives, -40 C and 2.7 V:
   core_start settled only after 59.6 us (limit 50 us), with VBG swinging
   between 0.49 V and 1.71 V from 20 us to 50 us, and in the whole IP
   (startup bench, 200 pF) VBG still swung between 0.69 V and 1.39 V at
   150 us to 200 us, so the output never settled.

Cause
   Not settled yet. The start-up releases on an absolute current (MPS)
   while the core's current moves with corner and temperature. The same
   whole-IP run at that crossing with the trim code fixed at 34 swung
   between 0.91 V and 1.36 V with MPS at 32 um, between 0.69 V and 1.39 V
   at 40 um, and between 1.175 V and 1.222 V at 48 um (one 200 us
   transient each on the extracted core, MPS edited in a copy); 48 um
   opens a false state at the hot crossing (entry 14).

Fix
   Partly. With the second amplifier (entries 21 to 24) ``signoff run
   signoff/crossings.toml`` (2026-12-26) settled 19 of the 20 samples at
   the two cold crossings within 5.3 us to 30.9 us, the startup bench
   settled in 41.4 us and a supply dip recovered in 16.1 us at this
   crossing. Sample 7 here ends at VBG 0.639 V with the start-up let go,
   a false state of the kind that a re-engage threshold must catch. The
   start-up of entry 26 did not land. With the start-up of entries 29 and
   30 all twenty cold samples settle within 37.4 us (clean-clone CI run of
   62b6508, 2026-12-26).

17. Operating point at the hot, fast crossing
=============================================

Seen
   ``make crossings`` at ff MOS, bcs passives, 125 C and 2.7 V: Newton
   fails, optran takes over, and psrr and stability give no figure.

Cause
   Not found. Nodesets with a temperature slope (benches/lib/op.spice) came
   within 0.06 V of a transient's end state there and Newton still failed;
   nodesets equal to that end state on every core node let it converge.

Fix
   None yet. On the second amplifier Newton lands at both 2.7 V hot
   crossings on a second DC state with VBG near 2.53 V, the shunt off and
   the pair saturated (design review S-2), and at ss MOS, wcs passives,
   125 C and 3.6 V psrr takes its operating point from the transient
   fallback (clean-clone CI run of d7c6a54, 2026-12-26). The buffer's
   nodesets of entry 27 brought ff MOS, bcs passives, -40 C, 3.6 V to
   63.7 dB. Direct Newton on the
   core's loop break at ff MOS, bcs passives and 2.7 V converged at 85 C
   and 110 C and failed at 100 C and 115 C to 125 C, and none of a larger
   itl1, looser tolerances, gmin, gshunt or pivtol changed that. Once the
   guard of entry 28 removed the upper state, psrr and core_loop found
   Newton operating points at all five crossings, where psrr reads
   59.0 dB to 63.6 dB (clean-clone CI run of 62b6508).

18. Limit cycle at -40 C on fast models
=======================================

Seen
   ``make corners`` (2026-12-25): the drift bench at fast_hot (ff MOS,
   bcs passives, 3.6 V) with mismatch sample 5 read VBG 0.779 V after
   80 us at -40 C, a drift of 1386.7 ppm/C for that sample and a
   drift_3sigma of 1453.6 ppm/C (at most 100); the other nine samples and
   the nominal run stayed between 8.3 ppm/C and 14.6 ppm/C. The same deck
   (build/corners/runs/drift.fast_hot, sample 5) with its temperature loop
   cut to one 130 us transient at -40 C shows a limit cycle with a period
   of 1.57 us: while the start-up injects (st near 3.1 V) VBG climbs to
   1.67 V with the amplifier's output d1 at 3.7 V, above VDD, and the
   shunt's gate held at 0.3 V by MNG; when st falls the shunt's gate rises to
   1.1 V to 1.7 V and MX pulls VBG from 1.67 V to 0.04 V within about
   50 ns, the core's current dies with it, and st rises again.

Cause
   The release compares Q5's copy of I/2 with the fixed current of MPS, as
   in entries 14 and 16. Without mismatch, at ff, bcs, -40 C and 3.6 V,
   MPS carries 1.21 uA against Q5's 1.81 uA at the live point, a margin
   of 0.59 uA (one 150 us transient of core_start's schematic copy of the
   core at fast_hot's models with the temperature set to -40 C, run once
   on 2026-12-25 and not kept as a bench); in
   sample 5 the release comes only once VBG has reached 1.67 V, so it
   comes with the amplifier saturated, and the shunt, let go all at once,
   empties VBG before the shunt loop can settle. Which of the sample's
   devices takes the margin was not looked into.

Fix
   None yet. The start-up needs a release that follows the core's current
   over corners (or hysteresis), and a shunt that is let go gradually, so
   that VBG never overshoots to where the amplifier saturates. The case
   stands in signoff/pending; the drift row of signoff/core.toml judges
   its mismatch samples at tt only, where all ten settle. On the second
   amplifier a limit cycle of the same shape appeared on fast_hot's
   nominal models at -40 C, and the bypass of the loads' degeneration
   removed it (entry 22). At ff MOS, bcs passives, -40 C and 3.6 V the ten
   samples of core_start settle within 5.3 us to 7.7 us and a supply dip
   recovers in 16.9 us (``signoff run signoff/crossings.toml``,
   2026-12-26). Sample 5 of the drift bench at fast_hot was not run again;
   the open-loop bench with the ten seeds at fast_hot finds at least
   8.44 uA of margin on both start-up branches (entry 30's start-up).

19. Model off the transistors by 0.72 mV
========================================

Seen
   The first run of the model bench at tt (``signoff sim signoff/core.toml
   model --corner tt``, 2026-12-25) read max_err_mv = 0.716. Its core fit
   left 0.60 mV of residual, VBG in the core run stood 0.11 mV above the
   whole IP's at every temperature, and the buffer's gain came out in steps
   of 2e-4.

Cause
   Three things. The fit, c0 + c1 T + c2 T ln(T/T0) + c3 (T - T0)^2, has
   no term for the rise of VBG by 1.35 mV between 105 C and 125 C, which
   grows as junction leakage does. The core run included op.spice for its
   small-signal part, and the 1 TOhm rshunt that op.spice sets on every
   node shifts VBG by 0.11 mV in the transients too. ngspice's echo writes
   six significant digits, so a level near 1.2 V was written to 10 uV.

Fix
   The leakage shape (T/T0)^3 exp(-Eg/k (1/T - 1/T0)) with Eg = 1.12 eV
   became the fourth basis function, and the fit residual fell to 8.4 uV.
   The temperature sweeps run without op.spice, and the small-signal runs
   have decks of their own (core_ac.sp and buffer_ac.sp). Levels are
   written in uV from their nominal values. The model then met the
   transistors within 8.8 uV at tt, 9.7 uV at slow_cold and 8.4 uV at
   fast_hot (one run each, 2026-12-25).

20. Output ringing at the 2.4 V code at fast_hot
================================================

Seen
   Once the function bench also measured VOUT's peak-to-peak over its
   averaging window (70 us to 80 us), ``signoff run signoff/core.toml``
   gave no function figure at fast_hot: VOUT at code 7 moved 1.18 mV peak
   to peak, while its mean (2.39499 V) was right. A rerun of code 7 with a
   20 ns step showed VBG itself ringing at 508 kHz with a damping ratio near
   0.03 (1.49 mV peak to peak on VBG, 2.14 mV on VOUT). At code 6 VBG rang
   nine times less. This was the core of the first version, whose core_pm
   read 104.7 degrees at fast_hot.

Cause
   At code 7 the multiplexer ties VBG straight to the buffer's input pair,
   whose gate capacitance core_loop does not load VBG with. The ringing is
   a lightly damped mode of the core with that load. The mechanism was not
   pinned down further.

Fix
   The quieter amplifier of entries 21 to 24 (8 pF Miller capacitor, pair
   at 2 I). On it the same bench read 0.0007 mV peak to peak at fast_hot
   and a worst output error of 0.073 % (``signoff sim signoff/core.toml
   function --corner fast_hot``, 2026-12-26).

21. Slow start with a 4 pF Miller capacitor
===========================================

Seen
   With the pair at 2 I and the loads eight times wider, a Miller capacitor
   of 4 pF (half the pair's gm increase) gave core_start 36.8 us at tt on
   the schematic, against 15 us before, and the loop gain at slow_cold
   crossed 180 degrees near 330 kHz with only 10.6 dB to spare (26 dB
   before).

Cause
   XCC had been scaled by half the rise of the pair's transconductance, so
   the dominant pole sat too high against the loads' mirror pole.

Fix
   XCC is 8 pF (73 um by 73 um), scaled with the pair's gm. core_start at tt
   came back to 19 us.

22. Limit cycle at start with degenerated loads
===============================================

Seen
   drift at fast_hot's models read 1438 ppm/C on the amplifier at 2 I:
   VBG stood at 0.853 V at -40 C, and a transient showed a 1.5 us cycle in
   which the start-up took hold again every cycle.

Cause
   The degeneration slows the loads' mirror by 1 + gm RS. At start the
   tail, which follows I, outruns the mirror, d1 falls, VBG overshoots to
   about 1.85 V and the shunt then empties it.

Fix
   A 15 pF capacitor across each degeneration resistor (XCL1, XCL2), which
   bypasses it above about 200 kHz and leaves it in place at 0.1 Hz to
   10 Hz. drift at fast_hot then read 9.59 ppm/C and core_start at
   slow_cold 20.7 us. Each capacitor is two halves, because MIM.g allows
   5625 um2 a device.

23. Loads at the edge of saturation
===================================

Seen
   At tt the loads had 0.20 V of VDS against a VDSAT of 0.22 V.

Cause
   The drop across the degeneration comes out of the loads' VDS, because
   their cascodes share vcp with the other PMOS cascodes.

Fix
   A separate cascode gate I RS below vcp gave 0.36 V of VDS, but with it
   every 125 C corner took its operating point from the transient fallback,
   so psrr, noise and core_loop gave no figure at fast_hot. It was taken
   out again. The loads stay on vcp, and every row still holds.

24. VBG bent down at 125 C by the pair's base current
=====================================================

Seen
   With the pair at 2 I, VBG fell 4.0 mV from 27 C to 125 C and drift at tt
   rose from 10.8 ppm/C to 17.6 ppm/C.

Cause
   The pair's base current is drawn from VX and VN and grows towards
   125 C, so it enters the lift.

Fix
   RB's units are 103.3 um long (about 3.4 uA in RB at 27 C) and RT has
   five fixed units instead of three. Transients at code 32 then gave
   1.1963 V, 1.1975 V and 1.1952 V at -40 C, 27 C and 125 C, and drift at
   tt read 8.44 ppm/C.

25. Noise of the second amplifier
=================================

Seen
   The noise stretch row aims at 40 uVpp at every corner, budgeted as
   32.5 uVpp at tt because fast_hot carries about 1.23 times the noise of
   tt. Three attempts were made on the amplifier at 2 I, each with
   ``signoff sim signoff/core.toml noise`` on the extracted core
   (2026-12-26).

   1. Pair at 2 I, loads 64 um by 16 um, 52 kOhm of degeneration, 8 pF of
      Miller capacitance: 36.04 uVpp at tt.
   2. Degeneration raised to 78 kOhm: no figure, because Newton and then
      the transient operating point failed.
   3. String units of 4 um by 40 um for R1's flicker noise: 34.10 uVpp at
      tt. The netlist as merged reads 34.35 uVpp at tt, 29.51 at slow_cold
      and 41.55 at fast_hot.

Cause
   The buffer's input pair alone gives about 22.5 uVpp (xmp2 and xmp3, 21.4
   % of the power each at tt), and the loads 16.5 % each. Reaching 32.5 uVpp
   needs the loads at or below about 15 uVpp, which more degeneration would
   give but the headroom at 2.7 V and -40 C does not allow (attempt 2).

Fix
   None within this amplifier. The row is met at tt and slow_cold and
   missed by 1.6 uVpp at fast_hot; it stays listed with its best figure.
   The next step is the buffer's input pair, which is now the largest
   contributor.

26. A start-up threshold that follows I, not landed
===================================================

Seen
   A start-up with hysteresis, a threshold that follows I and a ramped
   release of the shunt was built and run on the extracted core with the
   quieter amplifier (``signoff sim signoff/crossings.toml core_start``
   and ``signoff sim signoff/core.toml core_start``, 2026-12-26). Its
   threshold was a Widlar copy of I from the string diode (six npn13G2
   over 144 kOhm), of which three units held the start-up and two took hold
   again, switched by st. The shunt's hold let go on a current ramp, and a
   replica of the shunt path held d1 near its working level while VBG
   climbed. It printed a release margin of 2.03 to 2.32, a hysteresis of
   2.1 to 2.5 and no false state with Q5 above the re-engage threshold. It
   started at ff MOS, bcs passives, 125 C and 2.7 V with mismatch (21.4 us
   to 22.7 us, three samples) and at ss MOS, bcs passives, -40 C and 2.7 V
   (17.7 us to 18.6 us, four samples). Two faults remained. VBG peaked at
   1.34 V at tt and 1.41 V to 1.61 V at ff MOS, bcs passives, -40 C and
   3.6 V, against an aim of 1.30 V. With it, core_loop at fast_hot took its
   operating point from the transient fallback, where the same bench on
   the first start-up read 95.1 degrees, so the locked core_pm row had no
   figure at fast_hot.

Cause
   Newton at 125 C. Taking parts out one at a time showed that the ramped
   hold (the node sg with its pull-up, current sink and 0.3 pF) stopped
   Newton in core_loop at fast_hot, and driving MNG straight from st let it
   converge. A resistor in place of the current sink failed again, and the
   direct drive failed as soon as two nodesets were dropped, so the
   convergence at 125 C is fragile rather than broken by one device. Direct
   Newton on the core at ff MOS, bcs passives and 2.7 V converged at 85 C
   and 110 C and failed at 100 C, 115 C, 120 C and 125 C. With the first
   start-up, the first version had the same failure only at that crossing
   (entry 17).

Fix
   Not landed. The core keeps the first start-up, which starts and
   recovers at every corner and crossing that was run. The thresholds of
   section 7.1 of the architecture stay open, listed in signoff/pending.

27. Untrimmed stability runs without a Newton operating point
=============================================================

Seen
   In the first clean-clone CI run of the second amplifier (2026-12-26),
   all twelve stability runs at slow_cold took their operating point from
   the transient fallback, so buffer_pm had no figure there, and the
   Miller-capacitor fault's command failed on the clean copy. Before, each
   stability run started its operating point after a trim search, and on
   the first amplifier the untrimmed runs had converged.

Cause
   op.spice gave nodesets to the core's nodes only. With the buffer's
   nodes left to Newton, the whole IP at slow_cold did not converge. The
   same was seen at tt on a hand-made psrr deck of the merged start-up
   work (entry 26): from a settled transient on every node Newton
   converged at once, and from the core's nodes alone it failed.

Fix
   Nodesets on the buffer's nodes, VOUT and VSEL at the 1.2 V code. All 36
   stability runs then gave a figure (71.4 degrees worst, fast_hot, 10 pF,
   code 0), and psrr and noise read as before at the three corners
   (``signoff sim signoff/core.toml stability``, ``psrr`` and ``noise``,
   2026-12-26).

28. Upper state above 2 V
=========================

Seen
   The open-loop bench, swept from 0 V to VDD with the start-up's output
   held released, on the core's schematic at ff MOS, bcs passives, 125 C
   and 2.7 V (2026-12-26): a deficit from the live point up to 1.9 V, then
   a surplus of up to 49 uA from 2.0 V to 2.5 V, and a second zero near
   2.53 V. A brown-out of VDD to 1.8 V (50 us down, 50 us held, 50 us up)
   left VBG at 2.526 V and VOUT at 2.694 V there, and VBG at 2.565 V at ss
   MOS, bcs passives, -40 C and 2.7 V.

Cause
   At about four times I the loads' 52 kOhm degeneration and the cascode
   bias (vh, I/2 through the RV string) run out of room. pl, c1 and c2 fall
   to about 0.74 V, both transistors of the pair saturate, d1 falls with
   them, the shunt lets go and the positive self-bias loop holds VBG near
   2.5 V. The start-up can't help, because the core's current is large.

Fix
   A guard follower, XMXG, with its gate on VBG and its source on MX's
   gate. Three sizes were swept at both 2.7 V crossings with the bench
   above.

   1. On d1, 2 um by 1 um: d1 was held only at VBG less 0.9 V, MX's gate
      reached 0.36 V to 0.56 V, and the surplus at 2.1 V to 2.5 V stayed.
   2. On MX's gate, 2 um by 2 um: a deficit everywhere above the live
      point at ff MOS, bcs passives, 125 C (least 16.7 uA), but a surplus
      of 4.2 uA at 2.2 V at ss MOS, bcs passives, -40 C, so a state near
      2.25 V remained there.
   3. On MX's gate, 8 um by 1 um: the least deficit above the live point
      is 30 uA at ss MOS, bcs passives, -40 C, and at least 69 uA at the
      other six corners run. In the live state the guard carries current
      from VDD, none from VBG: core_start's guard_na reads 55.2 nA nominal
      and at most 69.6 nA over the ten seeds at ff MOS, wcs passives,
      125 C, 2.7 V, and less everywhere else (make corners on 206b21a).

   Removing the state also gave Newton its operating point at both 2.7 V
   hot crossings, where psrr had no figure before (entry 17).

29. Start-up cycle after a pull on VBG at -40 C and 3.6 V
=========================================================

Seen
   With the guard in place, pulling the VBG pin to VSS for 20 us, or
   towards VDD for 5 us, at ff MOS, bcs passives, -40 C and 3.6 V left the
   core in a cycle of about 28 us: st between 0.7 V and 3.2 V, VBG between
   0.03 V and 1.37 V, d1 at 3.5 V (whole IP, core schematic, 2026-12-26).

Cause
   The release came late there (MPS 1.21 uA against Q5's 1.81 uA, a margin
   of 1.5) while d1 stood at the rail. When st fell, MNF lifted MX's gate
   to 1.3 V, the shunt emptied VBG within a microsecond, the core's current
   died and st rose again.

Fix
   Four attempts, each run with every pull and the brown-out at the three
   corners and five crossings (whole IP, core schematic):

   1. 1 pF on st: no cycle on the schematic, but on the extracted core the
      brown-out at ss MOS, bcs passives, -40 C, 2.7 V recovered only after
      104 us, in four restarts. With 0.3 pF it took 20 us and with 3 pF
      46 us, and 0.3 pF and 0.5 pF let the cycle at ff MOS, -40 C, 3.6 V
      back, so no value served both.
   2. MNG's gate filtered by a 0.5 um by 100 um NMOS and 2 pF or 5 pF, st
      left fast: the cycle came back and VBG peaked at up to 2.0 V. This is
      the ramped hold of entry 26 tried again with the upper state gone.
      Newton with it, in core_loop on the core's schematic as landed plus
      the filter (2 pF) and a nodeset on its node (2026-12-26): it
      converged at fast_hot, at ff MOS, bcs passives, 125 C, 2.7 V and at
      ff MOS, wcs passives, 125 C, 2.7 V, and at ss MOS, wcs passives,
      125 C, 3.6 V gmin and source stepping failed and the bench fell back
      to a transient operating point. The netlist as landed converged by
      gmin stepping at all four.
   3. d1 pulled down through one diode while starting, in place of MNG:
      none of the three -40 C corners recovered from a pull.
   4. The release threshold of entry 30, and d1 held at two VGS (copies of
      MNF and MX) while starting, with MNG kept and no capacitor on st:
      every pull (5 us, 100 us and 1 ms towards VDD, 20 us and 100 us to
      VSS) and the brown-out recovered within 34.7 us at every corner and
      crossing run (the netlist as landed, with entry 31's DC path).

30. A release threshold that follows I
======================================

Seen
   With MPS's fixed current the release came at 0.19 of the live current
   at 125 C, where the open-loop bench kept only 0.52 uA of surplus (ff
   MOS, bcs passives, 2.7 V) and 0.86 uA (ff MOS, wcs passives, 2.7 V), and
   at 0.54 of it at -40 C, a release margin of 1.86 at ss MOS, bcs
   passives, 2.7 V and of 1.5 at ff MOS, bcs passives, 3.6 V.

Cause
   MPS's current falls with temperature while I rises, and its 2.6-fold
   spread over the corners has nothing to do with R1.

Fix
   A Widlar copy of I from the string diode (QW, eight units, over RW)
   sets the threshold, and MNS grew to 32 times MND so that MPSU's pull-up
   (0.7 uA at -40 C and 3.6 V) moves the release by 0.02 uA rather than
   0.18 uA. With eight RW units the release margin was 1.92 to 2.34 over
   the eight corners, but the open-loop surplus fell to 1.05 uA at
   slow_cold. Seven units give a margin of 1.75 to 2.13 and a surplus of
   1.69 uA to 9.5 uA (open-loop bench, schematic, nominal).

   Hysteresis was tried and is not in the design. MPS was split into two
   halves, one switched off by st through an inverter, so that the
   start-up took hold again at half the release threshold. The open-loop
   bench then counted released points in deficit: -1.70 uA at 0.91 V at
   ss MOS, bcs passives, -40 C, 2.7 V, and -1.00 uA at 0.54 V at ff MOS,
   bcs passives, 125 C, 2.7 V. At -40 C the released core delivers a
   surplus only above about 0.37 of its live current (1.5 uA at 0.50), so
   a take-hold threshold at half of a release threshold that itself lies
   at most at half the live current falls inside that deficit. Hysteresis
   needs the core's surplus at low VBG raised at -40 C first.

   As landed, QW has sixteen units and Q5 eight, over RW of 7.8 kOhm (two
   strings of six of R1's units), which releases at (ln 2 / ln 8) (R1 /
   RW), 0.56 of the live I, before the Early effect and the base currents.
   The clean-clone CI run of 62b6508 printed a release margin of 1.67 at
   tt and 1.42 to 2.25 over the corners, crossings and seeds, lowest for
   sample 7 at ss MOS, bcs passives, -40 C, 2.7 V.

   A fourth try (2026-12-26) put eight units in each string of RW
   (10.4 kOhm). At ss MOS, bcs passives, -40 C, 2.7 V the open-loop bench
   printed a release margin of 2.26 nominal and 1.83 to 2.65 over the ten
   seeds, but the released branch's surplus at the release fell to
   0.89 uA nominal and to -0.62 uA for sample 6, four seeds below 1 uA: a
   core released there sinks more than it gets and the start-up takes
   hold again. It is not in the design.

   Why the two aims meet at -40 C, from the open-loop bench's released
   branch on the core's schematic at that crossing, nominal (2026-12-26,
   a diagnostic copy of the bench that also saved MP3, MX and Q5):

   - The shunt is off below the live point (MX 0 uA from 1.18 V down), so
     the released core's surplus is MP3's K I, 5.5 times the string's I,
     less the string, RB and the ladder. RB and the ladder fall only with
     VBG, not with I, and the surplus crosses zero at 0.957 V, where Q5
     carries 1.35 uA, 0.37 of its 3.6 uA at the live point. A release margin of 2
     leaves the release at 0.5 of the live current, so only 0.13 of it is
     left for mismatch.
   - The threshold's VBE difference is VT ln 2, 13.9 mV at -40 C, so a
     mismatch e between QW's and Q4's units moves the threshold by
     e / ln 2. Over the ten seeds the release margin's spread was 1.42 to
     2.20 at that crossing in the CI run of 62b6508.
   - A release at 0.5 of the live current with that spread reaches the
     released deficit on some seeds, as the fourth try shows. Raising K,
     or taking RB's and the ladder's current from I rather than from
     VBG, would move the zero lower; both change the core's loop gain,
     supply current and stability, and are not part of this change.

31. Newton on the start-up's hold
=================================

Seen
   The first clean-clone CI run of the start-up of entries 29 and 30
   (2026-12-26): stability, psrr and noise at tt and slow_cold took their
   operating point from the transient fallback, so buffer_pm, psrr and
   noise had no figure there.

Cause
   Once released, the hold's nodes h1 and h2 hang between an off switch and
   two diodes, set only by leakage (h1 read 0.22 V at tt and 0.93 V at
   slow_cold at the end of a transient), and the new nodes had no
   nodesets.

Fix
   Nodesets for cw, pw, ew, h1 and h2 (benches/lib/op.spice and
   core_loop.sp), and a DC path on h1: MNHL, 0.5 um by 200 um with its gate
   on VDD, about 1 MOhm. Newton then converged at tt and slow_cold in
   psrr, noise and stability. Two other paths were tried. A 0.5 um by
   100 um device took enough of the hold's current that the 5 us pull at
   ss MOS, bcs passives, -40 C, 2.7 V took 90.9 us to recover. A 1 um by
   1 um pull-down driven by an inverter on st made the transient stall in
   Q2's VBIC model (timestep too small) in four of the pull runs.

32. VBG overshoot during a start
================================

Seen
   VBG peaks at 1.37 V to 1.80 V during a start from a 10 us ramp, against
   an aim of 1.30 V, highest at -40 C (core_start, clean-clone CI run of
   62b6508).

Cause
   After st falls the shunt is off and VBG still lies below the live point,
   so the amplifier's output d1 drops to about 0.8 V. The positive
   self-bias loop then carries VBG past the live point faster than the
   amplifier, slowed by its 8 pF Miller capacitor and the loads' bypass
   capacitors, can lift d1 the 0.9 V back to the shunt's working level
   (one 120 us run at ss MOS, bcs passives, -40 C, 2.7 V on the core's
   schematic, not kept).

Fix
   None yet. Three attempts on the core's schematic at the three corners
   and five crossings (one-off decks, not kept):

   1. The hold of d1 at two VGS alone (as landed): 1.37 V to 1.80 V.
   2. A pull-up of d1 while holding, 1 um by 8 um from VDD with its gate on
      st, so that d1 also starts from its working level: 1.38 V to 1.76 V.
   3. The same pull-up at 2 um by 4 um: 1.37 V to 1.75 V.

   The overshoot recovers within the core_start limit at every corner and
   seed. The aim stays in signoff/pending.

33. A drift run that ngspice could not finish
=============================================

Seen
   ``make corners`` on 206b21a (2026-12-26): the drift bench's run of
   mismatch sample 4 on ff MOS with bcs passives had not finished after
   signoff's 30 minutes at fast_hot, at ff MOS, bcs passives, 125 C, 2.7 V
   and at ff MOS, bcs passives, -40 C, 3.6 V (the same models, since the
   bench sets its own temperatures), so those three runs gave no figure.
   All three had written the points from -40 C to 95 C and stood in the
   start at 110 C.

Cause
   A copy of the run at 110 C alone, trimmed to the same code 36: from
   about 13 us, as VBG passed 1.25 V on its way to the overshoot, ngspice
   cut its step again and again to between 0.02 ns and 3 ns, and took
   minutes per microsecond. No node moved by more than 1 mV with more than
   one turn between 13.0 us and 13.35 us, so the circuit was not ringing
   there. The same start at 109 C and at 111 C ran through 20 us at the
   usual speed and settled at VBG 1.1993 V and 1.1992 V; code 32 at 110 C
   crawled as code 36 did. More Newton iterations per step (itl4 = 100),
   a shorter largest step (20 ns) and the trapezoidal method each still
   crawled past 13 us.

Fix
   The drift bench sets gmin to 1e-15 S in place of ngspice's 1e-12 S.
   The run then went through in 3 minutes and read 9.15 ppm/C, and the
   other ten runs at fast_hot and the eleven at tt moved by at most
   0.051 ppm/C, which is one step of the bench's printed 10 uV, against
   the same runs at 1e-12 S (``signoff sim`` on a copy of the project,
   2026-12-26). The drift runs of ``make corners`` were made again with
   it.

34. The buffer's input pair out of saturation at 125 C
=======================================================

Seen
   ``make corners`` (2026-12-26, drift runs on 932b095): at ss MOS, bcs
   passives, 2.7 V the drift bench read 9.7 ppm/C to 17.7 ppm/C for nine
   of the ten mismatch samples and 41.6 ppm/C for sample 7 (mean plus
   three sigma 44.0 ppm/C), while VBG's own drift was 8.5 ppm/C to
   10.2 ppm/C for all ten, and VOUT's 8.3 ppm/C to 10.9 ppm/C at every
   other corner and crossing. VOUT at the 1.2 V code of sample 7 lay
   6.88 mV below VBG at 125 C and 1.21 mV below at 110 C, against 0.11 mV
   above at -40 C. For the other nine the difference fell by 0.19 mV to
   1.52 mV between 110 C and 125 C.

Cause
   A copy of that run at 125 C, 100 us after the ramp, with the buffer's
   devices saved: the input pair's VDS is 0.098 V and 0.115 V against a
   VDSAT of 0.160 V, so both sides are in triode, at 8.7 uA a side. The
   NMOS mirror loads (10 um by 40 um) need a VGS of 1.555 V there, with a
   VDSAT of 0.738 V, and their gate sits within 0.1 V of the pair's
   common source, which is the input (0.6 V at the 1.2 V code) plus the
   pair's VSG. bcs passives raise I and so the buffer's bias, and ss MOS
   at 125 C raises the loads' VGS, so this corner has the least room; the
   1.0 V code puts the input 0.1 V lower still and was not run at 125 C.

Fix
   signoff/crossings.toml gained the crossing of ss MOS, bcs passives,
   125 C and 2.7 V with two rows: psrr, and drift_1v0, the box drift of the
   1.0 V code from -40 C to 125 C (drift.sp now takes its code from the
   row). On the buffer above, drift_1v0 read 60.55 ppm/C against 60 ppm/C,
   with VOUT 9.6 mV low at 125 C, and psrr gave no figure: Newton failed
   there, and with the gmin below the transient fallback stopped on a time
   step too small.

   The mirror loads are now 40 um by 40 um (W/L of 1, four times the width
   at the same length), and the output transistor grew in proportion
   (32 um by 4 um), so that its VGS still matches theirs. In the buffer's
   block bench with 2.9 uA of bias at that corner the loads' VGS falls from
   1.49 V to 1.01 V, and in the whole IP the pair keeps 0.41 V of
   VDS above VDSAT at the 1.0 V code at every temperature from -40 C to
   125 C there. At the same length the loads' flicker noise referred to the
   pair's input does not grow with the width: the buffer's own noise from
   0.1 Hz to 10 Hz fell by 1.5 % in its block bench at tt and fast_hot. The
   buffer's phase margin rose, because the wider output transistor has
   more transconductance and the resistor in series with the Miller
   capacitor now puts its zero further into the left half-plane. So much
   so that the planted fault of the Miller capacitor cut to a tenth no
   longer fails buffer_pm (52.1 degrees at the least over the 36 loads,
   codes and corners). It stays as a listed miss in signoff/pending, and
   the [[fault]] now wires the capacitor past its series resistor, which
   buffer_pm catches at 45.2 to 48.5 degrees at 10 pF.

   Newton still failed at that crossing in the psrr bench, even from
   nodesets equal to the transient's end state on every node, while the
   trim search at 27 C and 3.3 V converged; true gmin stepping reaches the
   operating point with a gmin of 1e-15 S, which the psrr bench now sets
   before its operating point. The wider mirror also cost Newton in two of
   the model's buffer decks, whose input is held through a resistor. In
   the gain and offset deck the start of the first temperature sweep failed
   at tt without rshunt, and the start of the second (input at 0.65 V)
   failed at slow_cold or fast_hot whatever was tried in the same session:
   rshunt, a gmin of 1e-15 S, a reset, no nodesets on the buffer's input
   and output, or a sweep back to the start temperature first. Each input
   now has a session of its own, with rshunt and ngspice's dynamic gmin
   stepping in steps of 3 in place of 10 (gminfactor), which started all
   six sweeps at the three corners. The supply-gain deck failed at
   slow_cold without the buffer's nodesets, and now takes them. A mirror
   of W/L 0.75, without these deck changes and the lower gmin, failed
   Newton in the psrr bench at the crossing and in the supply-gain deck at
   fast_hot.

   Results (``signoff sim`` on the working tree of this change,
   2026-12-27): drift_1v0 reads 9.58 ppm/C, with VBG's own 9.57 ppm/C, and
   8.44 ppm/C to 10.35 ppm/C over ten seeds, whose pair keeps 387 mV to
   426 mV. At the 1.2 V code the ten seeds there drift by 8.46 ppm/C to
   10.33 ppm/C, where sample 7 read 41.6 ppm/C before. psrr reads 61.5 dB
   at the crossing, 59.9 dB to 63.5 dB at the other five and 60.2 dB to
   63.2 dB at the three corners; buffer_pm is at least 76.0 degrees (71.4
   before). Over the eight codes the pair keeps at least 720 mV, 656 mV
   and 642 mV at tt, slow_cold and fast_hot (function bench).

35. Transients where operating points serve
===========================================

Seen
   The second version's CI budget of 190 min of processor time on 8 cores
   was missed: 193.2 min to 221.9 min in clean-clone runs of 77a918b and
   its two successors. Summed over the run folders of the last of them,
   the drift bench's 13 runs took 59.5 min, the model's three 21.6 min
   and core.toml's 30 trim searches 12.5 min (bgr_core.toml runs as
   many), nearly all of it in transients of 80 us from a supply ramp: one per trim
   trial, one per temperature of the drift bench (13) and of the model's
   core, buffer and whole-IP runs (9 each). Each of those transients also
   ended still settling: at tt the dc sweeps below read VOUT 3 uV to 17 uV
   above the drift bench's prints at every one of its temperatures.

Cause
   The transients stood in for operating points that Newton, gmin and
   source stepping could not be trusted to find in the live state of the
   first version's core (entry 3). The core now has one live state beside
   its zero-current one, and op.spice's nodesets guide Newton there.

Fix
   The trim search takes each trial from an operating point, and only a
   trial whose VBG lies outside the live window is run again as the old
   transient (benches/lib/trim.spice). On the drawn core alone, at tt,
   slow_cold and fast_hot with ten seeds each, 28 searches needed no
   transient and two needed one, and all 30 found the same codes as the
   transient search, with VBG within one 10 uV print step.

   The model's core, buffer and whole-IP runs sweep temperature by dc
   sweeps over every degree from the corner's operating point
   (benches/lib/temp_sweep.spice), and the model refuses a sweep started by
   ngspice's transient fallback or a degree left unsolved. They start from
   the nodesets of nodesets.spice, the buffer's included, without op.spice's
   rshunt: without the buffer's nodesets the buffer run did not go on from
   -40 C to -39 C at slow_cold. The model then matched the whole IP within
   0.0107 mV (0.0106 mV with the transients), and its three runs took
   2.3 min on 3 cores (``signoff sim`` on a copy of the project,
   2026-12-26).

   The drift bench first took the same dc sweeps, and a clean-clone CI run
   of c547257 passed with them (15.9 min, 116.9 min of processor time). But
   ``make corners`` found two traps: at fast_hot the sweeps of mismatch
   sample 9 did not start, as Newton, gmin and source stepping all failed
   at 125 C, and started from 27 C they failed for sample 8 at slow_cold
   and, with op.spice's 1 TOhm rshunt on every node, at fast_hot nominal;
   and after ngspice's transient fallback a dc sweep did not go on by
   Newton, but ran a transient of its own at every later point (the core
   alone at fast_hot). A nested sweep of the supply from 3.3 V inside the
   temperature needed gmin stepping at every point and failed too. The
   drift bench now takes each of its 13 temperatures from an operating
   point as the trim search does, with the nodesets of nodesets.spice at
   that temperature and without rshunt; ngspice's fallback is the old
   transient from the ramp, and a point that is still not live is run as
   that transient by the bench, whose VBG must now stay within 1 mV over
   the window it is averaged in. The post counts the points that came from
   a transient. At fast_hot with its ten seeds every run gave a figure,
   with 0 to 4 of the 13 points from a transient, 9.43 ppm/C nominal
   (9.44 with the transients) and 10.92 ppm/C at three sigma; the 11 runs
   took 18.3 min of processor time (``signoff sim`` on a copy of the
   project, 2026-12-26). Entry 33's lower gmin stays for the transients.

36. npn13G2 collectors that followed VBG during a start
=======================================================

Seen
   Over a start from a 10 us ramp at the 2.4 V code with 200 pF, at ss MOS,
   wcs passives, -40 C, 3.6 V, Q3's VCE peaked at 1.772 V, QW's at
   1.709 V and Q5's at 1.677 V, while VBG peaked at 1.837 V; tt read
   1.582 V (Q3). Every group ended the start between 0.52 V and 1.16 V
   (row npn_vce, ``signoff sim`` on 1f36cf3, the extracted core).

Cause
   The five NMOS collector cascodes shared one gate, vcn, from the diode
   XMNB on VBG, so vcn was VBG plus one VGS and every collector followed
   VBG's overshoot (entry 32). The pair's emitters follow vx and vn, so its
   VCE rose by less (Q1 to 1.34 V); Q3, Q5 and QW have their emitters at
   VSS. At 2.7 V the supply capped vcn.

Fix
   Three attempts, each on the core's schematic at the three corners and
   seven crossings with a one-off deck of the whole IP, then on the
   extracted core (not kept):

   1. A second gate for Q3, Q5 and QW only, one VGS above a VBE at Q4's
      density (four new npn units at I/2, a 1 um by 2 um diode): at most
      1.26 V on the schematic, but Q5 read 1.47 V on the extracted core.
      The gate, fed from the PMOS mirror, stood at 1.91 V through the
      injection while Q5 carried no current, and c5, routed through the
      start-up row with 41 fF to VDD, rose with the supply's ramp.
   2. That gate one VSG above vq by a PMOS follower with its gate on vq
      (1 um by 2 um, well on its source), which stays low until the npns
      take current, and MNC5 and MNCW drawn beside Q5 and QW so that c5
      and cw stay in that row's channel: at most 1.19 V for Q3, Q5 and QW
      on the extracted core, but Q1 still read 1.36 V on vcn.
   3. All five cascodes on the follower's gate, vcq. With XMNB removed and
      MPB's I/2 fed straight into VBG, the open-loop deficit above the live
      point fell by 5.7 uA near 2 V at ss MOS, bcs passives, -40 C, 2.7 V
      in all 30 seeds there, to 1.34 uA and 1.53 uA in two of them, because
      that I/2 no longer stopped as VBG neared the supply. XMNB stays as
      the diode through which MPB's I/2 enters VBG, and the open-loop
      margins return.

   The third landed (spice/bgr_core.spice). The follower's bias, one PMOS
   unit with its cascode, adds I/2 to the supply current (114.58 uA to
   116.55 uA at tt). Every collector now sits a fixed VCB above its base:
   Q3, Q5 and QW end 0.14 V to 0.47 V above vq, and the pair ends at
   0.60 V to 0.79 V. During the start the highest VCE of any group is
   1.15 V over the seven crossings and 1.12 V at the three corners, and no
   group follows VBG (row npn_vce, clean-clone CI run of 81f65e2, whose
   startup runs also give the levels at the end). The layout draws the
   follower and its bias in the bias and mirror rows, and bgr_core.toml
   ends SIGNOFF PASS on it.

   The model's buffer deck then failed Newton at slow_cold, with vcq's
   nodeset 43 mV below the end state there. The nodeset is now 1.835 V at
   27 C with a slope of -0.85 mV/C, between the schematic's end states at
   tt (1.822 V), slow_cold (1.902 V) and fast_hot (1.737 V).

   Over 30 seeds of the open-loop bench at ss MOS, bcs passives, -40 C,
   2.7 V the new core with the new devices placed after the start-up in
   the netlist, so that every other device draws the same mismatch as
   before, gives each seed's margin within 0.01 uA of the old core's
   (1.55 uA to 4.69 uA; ``signoff sim --samples 30`` on a copy of the
   project, 2026-12-27). Placed in the bias section, the new devices shift
   the draws of the start-up's devices, and seed 17 of 30 is released with
   0.93 uA of surplus (``signoff sim --samples 30`` on 81f65e2); the row's
   ten seeds keep at least 1.96 uA (signoff/pending, startup-thresholds).
