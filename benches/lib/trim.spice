* ==============================================================================
* trim.spice              TRIM search at 27 C and 3.3 V
* ==============================================================================
* Successive approximation on VBG, then the nearer of the two codes around
* 1.200 V. It runs at 27 C and 3.3 V and puts the corner's temperature and
* supply back afterwards. Needs the node vbg, the supply source vsup and the
* pin drivers of pins.spice.
*
* Each trial is a transient from a supply ramp of 10 us, and VBG is its mean
* over the last 10 us of 80 us: the self-biased core has a zero-current
* state, and Newton, gmin and source stepping can fail on it or land in it,
* and so can ngspice's transient operating point (optran) at some codes. The
* ramp is the start-up the core is built for. With steps of up to 200 ns the
* transient stalled in the pair's VBIC model during the ramp at fast_hot.
* temperature of the operating point for the nodesets of op.spice
.param optemp=27

.control
set num_threads=1

* corner conditions, then 27 C and 3.3 V; reset rebuilds the circuit with the
* same mismatch sample and drops the options, so they are set afterwards
let corner_vdd = @vsup[dc]
set corner_vdd = "$&corner_vdd"
set corner_temp = "$temp"
alterparam vdd=3.3
reset
option method=gear reltol=1e-4 temp=27
alter @vsup[pwl] = [ 0 0 10u 3.3 ]

* Vectors that live across analyses sit in the const plot, because each analysis
* makes a new current plot.
setplot const
let target = 1.2
let trim_code = 0
let trim_trial = 32
let vbg_low = 0
let vbg_high = 0
let vbg_mid = 0
let vbg_trim = 0
let trim_low = 0

* stage >= 0: SAR bit, -1: lower code, -2: upper code, -3: the nearer, -4: code 32
foreach stage -4 5 4 3 2 1 0 -1 -2 -3
  if $stage >= 0
    let const.trim_trial = trim_code + 2^$stage
  end
  if $stage = -4
    let const.trim_trial = 32
  end
  if $stage = -1
    let const.trim_trial = trim_code
    let const.trim_low = trim_code
  end
  if $stage = -2
    let const.trim_trial = trim_code + 1
    if trim_trial > 63
      let const.trim_trial = 63
    end
  end
  if $stage = -3
    if abs(vbg_high - target) < abs(vbg_low - target)
      let const.trim_code = trim_code + 1
      if trim_code > 63
        let const.trim_code = 63
      end
    end
    let const.trim_trial = trim_code
  end

  let trim_select = trim_trial + 0.5
  alter vtrim_sel dc = $&trim_select
  tran 50n 80u 0 100n
  meas tran vbg_end avg v(vbg) from=70u to=80u
  let vbg_now = vbg_end

  if $stage >= 0
    if vbg_now <= target
      let const.trim_code = trim_trial
    end
  end
  if $stage = -4
    let const.vbg_mid = vbg_now
  end
  if $stage = -1
    let const.vbg_low = vbg_now
  end
  if $stage = -2
    let const.vbg_high = vbg_now
  end
  if $stage = -3
    let const.vbg_trim = vbg_now
  end
end

echo "untrimmed $&vbg_mid" > trim.dat
echo "trimmed $&trim_code $&vbg_trim" >> trim.dat
echo "bracket $&trim_low $&vbg_low $&vbg_high" >> trim.dat
echo "trim search: code $&trim_code, VBG $&vbg_trim V, code 32 gave $&vbg_mid V"
let trim_select = trim_code + 0.5
alter vtrim_sel dc = $&trim_select

* corner back, and the supply as the bench wrote it
alterparam vdd=$corner_vdd
alterparam optemp=$corner_temp
reset
option method=gear reltol=1e-4 temp=$corner_temp
alter vtrim_sel dc = $&trim_select
.endc
