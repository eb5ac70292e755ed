.. ==============================================================================
.. datasheet.rst           addend-ref datasheet
.. ==============================================================================

=====================
addend-ref datasheet
=====================

1 Description
=============

addend-ref is a programmable, buffered voltage reference for IHP SG13G2. A
self-biased bandgap core makes 1.200 V at VBG, trimmed by six bits of
2.0 mV. An rppd ladder divides VBG into eight taps, a transmission-gate
multiplexer selects one by CODE, and a two-stage Miller buffer with a gain of
2 drives the output pad with 1.0 V to 2.4 V in 0.2 V steps. The IP runs
from one supply of 2.7 V to 3.6 V over -40 C to 125 C and needs no clock.
Its supply current is given in section 4. The core's amplifier carries a built-in offset of
VT ln 8 from an npn13G2 input pair with an area ratio of 8, and a current
amplifier closes the self-bias loop.

2 Ports
=======

The IP has the following ports. CODE and TRIM are static CMOS levels
referred to VDD.

========== =========== ============== ==================================================
Port       Direction   Range          Function
========== =========== ============== ==================================================
VDD        supply      2.7 V to 3.6 V the only supply
VSS        ground      0 V            ground and substrate
CODE[2:0]  input       VSS or VDD     output select, VOUT = 1.0 V + 0.2 V x CODE
TRIM[5:0]  input       VSS or VDD     core trim, 2.0 mV per LSB at VBG, code 32 nominal
VOUT       output pad  1.0 V to 2.4 V buffered output, 0 pF to 200 pF, no DC load
VBG        output      1.200 V        core node for the trim measurement, at most 2 pF
========== =========== ============== ==================================================

3 Operation
===========

3.1 Trim
--------

TRIM is chosen once per part at 27 C and 3.3 V by measuring VBG and
searching for the code nearest to 1.200 V. The range is about -64 mV to
+62 mV around the value at code 32. One step measured 1.96 mV to 2.11 mV
over ten mismatch samples at tt in the sign-off of the drawn core
(``signoff run signoff/bgr_core.toml``, 2026-12-25), and the core's error
after trim is given in section 4.

3.2 Output codes
----------------

VOUT is 2 x VBG x (CODE + 5)/12. A change of CODE needs no reset, and the
output settles as after start-up. The buffer is stable from no load to
200 pF on the pad at both ends of the output range. Its input pair stays
in saturation at every code from -40 C to 125 C. It keeps at least 0.41 V
of VDS above VDSAT at the 1.0 V code at ss MOS, bcs passives and 2.7 V,
where it has the least room, and at least 0.53 V at the three corners
(drift and function benches in the clean-clone CI run of 81f65e2).

3.3 Start-up and recovery
-------------------------

The core starts by itself from a supply ramp. A start-up branch injects
current into the current amplifier, holds the shunt off and holds the
amplifier's output at its working level until a copy of the core current
passes a Widlar copy of it, near half of the final current at every corner,
and then stays on with a negligible residue. With a 10 us supply ramp and
200 pF on the pad, VOUT at the 2.4 V code settles within 0.5 % in the time
given in section 4.

Every npn13G2 of the core stays well below its collector-emitter
breakdown near 1.6 V. Its VCE lies between 0.50 V and 0.97 V in operation
and reaches at most 1.15 V during a start from a 10 us ramp at the 2.4 V
code with 200 pF, at the three corners and the seven crossings (row
npn_vce of ``signoff/core.toml`` and ``signoff/crossings.toml`` in the CI
run of section 4).

The core has one state with current. A guard holds the shunt on wherever
VBG rises beyond the amplifier's reach, so no event leaves VBG high. After
each of these events VOUT at the 2.4 V code returns within 0.5 % of its
value before it, at the three corners and the five crossings of process,
passives, temperature and supply: a 10 us dip of the supply to 1.2 V, a
slow brown-out to 1.8 V (50 us down, 50 us held, 50 us up), the VBG pin
pulled towards VDD - 0.1 V through 2 kOhm for 100 us, and (at ff MOS, bcs
passives, -40 C, 3.6 V) the pin pulled to VSS for 20 us. The slowest return
in the CI run of section 4 took 32.1 us, after the 100 us pull towards VDD
at slow_cold (``signoff run signoff/core.toml`` and
``signoff/crossings.toml``).

4 Electrical characteristics
============================

The following table lists every row of the specification with its limit,
the worst figure over the three sign-off corners, and where it was found.
The corners are tt (3.3 V, 27 C), slow_cold (ss MOS, wcs passives, 2.7 V,
-40 C) and fast_hot (ff MOS, bcs passives, 3.6 V, 125 C). bgr_core is
simulated as extracted from its layout and every other block from its
schematic, except core_pm, whose loop is broken inside a bench-only copy of
the core's schematic.

.. include:: datasheet/results.rst

5 Typical performance curves
============================

The curves below come from the run named in section 4, at the three
corners.

.. figure:: datasheet/vout_temperature.png

   VOUT at the 1.2 V code against temperature, trimmed once at 27 C, with
   the model of section 6 dashed.

.. figure:: datasheet/psrr.png

   Supply rejection of VOUT at the 1.2 V code and of VBG.

.. figure:: datasheet/noise_density.png

   Output noise density at the 2.4 V code, from .noise.

.. figure:: datasheet/startup.png

   Start-up at the 2.4 V code with 200 pF on the pad, from a 10 us supply
   ramp.

6 Error and noise model
=======================

The model (addend/model.py, bench model of signoff/core.toml) predicts the
output at the 1.2 V code from block simulations at each corner and is
compared with the whole IP on transistors at the same trim code. Six
ngspice sessions feed it: the core with the ladder (trim search at 27 C and
3.3 V, then VBG at the corner's supply over every degree by dc sweeps from
the corner's operating point, of which the fit takes nine temperatures),
the core's supply gain and noise density at VBG, the ladder with the decoder and the
multiplexer driven from the core's VBG (tap ratio over temperature), the
buffer with fbdiv and the pad driven at 0.60 V and, in a session of its
own, at 0.65 V through the tap's resistance (gain and offset over
temperature), and the buffer's supply gain
and noise density. VBG is fitted with c0 + c1 T + c2 T ln(T/T0) + c3 L(T)
and the other parameters with a quadratic in temperature plus c3 L(T),
where L(T) = (T/T0)^3 exp(-Eg/k (1/T - 1/T0)) is the growth of junction
leakage. In the run of section 4 that term lifts VBG by 0.25 mV between
105 C and 125 C at tt. The output is

    VOUT(T) = A(T) (r(T) VBG(T) + Vos(T))

with the buffer's closed-loop gain A, the tap ratio r and the buffer's
input-referred offset Vos. Its error from 1.200 V splits into the signed
terms below, which add up to VOUT(T) - 1.200 V, and a noise term.

=========== ==========================================================
Term        Definition at the output
=========== ==========================================================
trim        VBG at 27 C and 3.3 V after trim, less 1.200 V
rejection   VBG at 27 C at the corner's supply, less VBG at 3.3 V
curvature   VBG(T) less VBG at 27 C, at the corner's supply
ladder      2 (r(T) - 1/2) VBG(T)
gain        (A(T) - 2) r(T) VBG(T)
offset      A(T) Vos(T)
noise       3.3 times the rms noise from 0.1 Hz to 10 Hz, from
            (A r)^2 S_VBG + S_buffer
=========== ==========================================================

The worst-case sum adds the magnitudes of every term and the root-sum-square
adds their squares, at each temperature. The table gives each term's
largest magnitude over temperature and the model's largest difference from
the transistors, with the noise and the supply rejection at 1 kHz that the
model composes from the blocks' runs at the corner's temperature.

.. include:: datasheet/model.rst

7 Layout
========

bgr_core is drawn by layout/bgr_core.py from the kit's npn13G2 cell and its
KLayout PCells, with the nine npn units in a 3 x 3 common-centroid array.
It is clean in the kit's DRC, matches its schematic in LVS, and measures
0.41 mm2 (the area that ``signoff run signoff/bgr_core.toml`` reported in the CI run of section 4). The ladder, multiplexer, buffer and pad are not drawn.

.. figure:: bgr_core_layout.png

   bgr_core.

8 Limitations
=============

The npn13G2 devices run at a VBE of about 0.4 V to 0.65 V, partly below the
0.65 V from which the kit's model card states its validity. A higher
current density would need fewer instances per unit and break the trim
window under mismatch, so the caveat stands, and silicon may show a
curvature and trim spread that differ from the figures here.

The output noise from 0.1 Hz to 10 Hz at the 2.4 V code meets its aim of
40 uVpp at tt and slow_cold and misses it at fast_hot (section 4). The
buffer's input pair and the core amplifier's PMOS loads give most of it.

VBG overshoots during a start, to 1.36 V to 1.80 V over the corners, crossings
and the ten seeds at each (``make corners`` on 206b21a), before the shunt
takes over, and the start-up has no hysteresis.

The list of open items is signoff/pending.
