# addend-ref

addend-ref is a programmable, buffered voltage reference IP for IHP SG13G2.
A self-biased bandgap core makes 1.200 V at node VBG, trimmed in 2.0 mV
steps. A 12-unit rppd ladder divides VBG, a 1-of-8 transmission-gate
multiplexer selects one tap by CODE, and a two-stage Miller buffer with a gain
of 2 drives the output pad with 1.0 V to 2.4 V in 0.2 V steps. The IP runs
from one supply of 2.7 V to 3.6 V. Every block is hand-written SPICE on the
kit's HV MOS, npn13G2, rppd and cap_cmim devices, and nothing in the IP is
clocked.

## 1 Block diagram

```
  TRIM[5:0]                                   CODE[2:0] --> dec3to8
      |                                                       | sel, selb
      v                                                       v
 +----------+  VBG  +--------+  taps 5..12  +------+  VSEL  +--------+      +---------+
 | bgr_core |---+-->| ladder |=============>| mux8 |------->| buffer |--+-->| pad_out |--> VOUT
 | +startup |   |   +--------+              +------+   FB +>|        |  |   +---------+
 +----------+   +--> VBG (test pin)                       | +--------+  |
                                                          +---- fbdiv <-+
```

The blocks are listed below with their files.

| Block | File | Function |
|---|---|---|
| bgr_core | spice/bgr_core.spice | bandgap with N = 8 npn pair, current amplifier, shunt MX, string and 6-bit trim, drawn |
| startup | spice/bgr_core.spice | always-on start-up, released on a copy of the core current, drawn inside bgr_core |
| ladder | spice/ladder.spice | 12 equal rppd units on VBG |
| dec3to8 | spice/dec3to8.spice | CODE to one-hot selects and complements |
| mux8 | spice/mux8.spice | 1-of-8 transmission gates to VSEL |
| buffer | spice/buffer.spice | two-stage Miller amplifier, PMOS input pair |
| fbdiv | spice/fbdiv.spice | gain-of-2 feedback divider with a feed-forward capacitor |
| pad_out | spice/pad_out.spice | series rppd, two clamps and the pad's capacitance |
| addend_ref | spice/addend_ref.spice | top level |

## 2 Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 2.7 V to 3.6 V | the only supply |
| VSS | ground | 0 V | ground and substrate |
| CODE[2:0] | input | VSS or VDD | output select, VOUT = 1.0 V + 0.2 V x CODE |
| TRIM[5:0] | input | VSS or VDD | core trim, 2.0 mV per LSB at VBG, code 32 nominal |
| VOUT | output pad | 1.0 V to 2.4 V | buffered output, 0 pF to 200 pF, no DC load |
| VBG | output | 1.200 V | core node for trim measurement, at most 2 pF |

## 3 Results

Every figure below comes from one run of `signoff run signoff/core.toml` on
2026-12-25 (signoff 1.6c, ngspice 45, all blocks on schematic), at the three
corners of the specification: tt (3.3 V, 27 C), slow_cold (ss, wcs, 2.7 V,
-40 C) and fast_hot (ff, bcs, 3.6 V, 125 C). The worst column is the worst
over those corners (and over the mismatch samples where the row has them),
copied from that run's build/signoff/core/spec/table.md. The run took 578 s
for the rows and 125 s for the two planted faults on 8 cores.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| core_trim, core error after trim (mV) | -3 to 3 | | -1.10 | slow_cold, sample 10 | met |
| trim_spread, error before trim, 3 sigma (mV) | stretch, no limit | -20.7 | -20.7 | tt, 10 samples | measured |
| drift, box method (ppm/C) | at most 60 | 13.3 | 13.6 | fast_hot | met |
| drift_3sigma (ppm/C) | stretch, at most 100 | 26.7 | 26.7 | tt, 10 samples | met |
| function_typ, worst output error (%) | at most 0.25 | 0.044 | 0.044 | tt | met |
| function_corners, worst output error (%) | at most 1 | 0.044 | 0.047 | fast_hot | met |
| psrr at 1 kHz (dB) | at least 46 | 63.3 | 60.9 | slow_cold | met |
| noise, 0.1 Hz to 10 Hz (uVpp) | stretch, at most 40 | 360 | 442 | fast_hot | missed |
| buffer_pm (deg) | at least 50 | 77.6 | 71.5 | fast_hot, 10 pF, code 0 | met |
| core_pm (deg) | at least 45 | 105.1 | 104.2 | fast_hot | met |
| startup, 2.4 V code with 200 pF (us) | at most 100 | 32.5 | 40.9 | slow_cold | met |
| core_start, core with the ladder (us) | at most 50 | 5.5 | 11.1 | slow_cold, 10 us ramp | met |
| supply_current (uA) | at most 160 | 100.0 | 100.0 | tt | met |
| model_match (mV) | at most 1 | | | | not built, pending |

The trim search picks code 33 at tt. Both planted faults are caught: four
Q1 units left out fails function_typ, and a disabled start-up fails
core_start. The verdict of that run is SIGNOFF OPEN, with model_match the
only open row. The stretch noise row is far from its aim, and the noise has
not yet been split by device. What is not built yet is listed in
signoff/pending.

The open-loop bench (`make open-loop`, tt, same date) forces VBG from 0 V to
1.13 V and finds the core delivering at least 7.9 uA more than its load, at
1.05 V.

## 4 Use

The main job simulates the whole IP on transistors at 27 C and 3.3 V, trimmed,
at every code, and prints each code's output and error:

    make sim-typ

The tests run the unit tests of the measurement code, the open-loop core
bench, `signoff run` on every configuration in signoff/, and then print
signoff/pending:

    make test

`make trim` searches the trim code at tt and prints it (TRIM=33 in the
run above). Both commands need ngspice 45, the ihp-sg13g2 kit under
$PDK_ROOT, Python 3 with numpy, scipy and pytest, and signoff. .ci/run
installs the Python packages and runs `make test` in a clean clone.

## 5 Changes from the source design

The core follows "A 180 nm Self-Biased Bandgap Reference with High PSRR
Enhancement" (section Method), a design for a 3 V to 5 V, 180 nm BCD process.
Three changes fit it to SG13G2.

1. A single VBE replaces the two-VBE stack, so VBG is 1.2 V and the core
   works at 2.7 V when slow and cold. A divider (RA over RB) lifts the
   bandgap sum to 1.200 V.
2. HV NMOS cascodes hold every npn13G2 collector-emitter voltage between
   0.4 V and 1.2 V, well below the breakdown near 1.6 V.
3. The trim is 6 bits of 2.0 mV steps at VBG, with code 32 at the nominal
   1.200 V.

Beyond these, the amplifier's loads sit on VDD with PMOS cascodes, and the
gate of the current amplifier's output mirror is filtered below 15 kHz so
that the self-bias loop stays slower than the shunt loop (doc/failures.rst).

## 6 Sign-off

signoff is the sign-off tool the project needs, and it judges every row of
the specification from signoff/core.toml. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending with its reason, and it is what this
first cut reaches. The design review's findings and their cover are in
doc/design_review.rst, and the failures met on the way in doc/failures.rst.
