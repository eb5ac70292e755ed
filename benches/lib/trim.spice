* ==============================================================================
* trim.spice              TRIM search at 27 C and 3.3 V
* ==============================================================================
* Secant search on VBG from code 32, until two adjacent codes bracket 1.200 V,
* then the nearer of the two. It runs at 27 C and 3.3 V and puts the corner's
* temperature and supply back afterwards. Needs the node vbg, the supply
* source vsup and the pin drivers of pins.spice.
*
* Each trial is an operating point, from the nodesets of op.spice where the
* bench has them. The self-biased core also has a zero-current state, where
* Newton, gmin and source stepping can land or fail, so a trial whose VBG lies
* outside the live window is run again as a transient from a supply ramp of
* 10 us, and VBG is then its mean over the last 10 us of 80 us: the start the
* core is built for. ngspice's own transient fallback (optran) runs the same
* ramp and 80 us. With steps of up to 200 ns the transient stalled in the
* pair's VBIC model during the ramp at fast_hot, so both take steps of 100 ns
* at most. On the drawn core alone with its nodesets, at tt, slow_cold and
* fast_hot with ten seeds each, 28 of the 30 searches needed no transient and
* two needed one, and all 30 found the code that the transient search found,
* with VBG within one 10 uV print step (2026-12-26).
*
* VBG rises with the code. The bracket is the highest code with VBG at or
* below 1.200 V and the code above it, as a successive approximation finds
* them. No code between the highest tried code below the target and the
* lowest tried code above it has been tried, so each trial is clipped into
* that gap and narrows it. A core that has not bracketed after max_trials
* trials, or whose VBG falls between two trials, writes no trim.dat, so every
* bench that reads it gives no figure. Two or three trials were enough for
* every mismatch sample at tt, slow_cold and fast_hot.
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
optran 1 1 1 100n 80u 10u

* Vectors that live across analyses sit in the const plot, because each analysis
* makes a new current plot.
setplot const
let target = 1.2
let nominal_step = 2.0e-3
let max_trials = 10
let vbg_code = vector(64) * 0
let tried = vector(64) * 0
let trials = 0
let trim_trial = 32
let trim_low = -1
let trim_high = 64
let previous_code = -1
let previous_vbg = 0
let vbg_mid = 0
let search_state = 0
* the live window of VBG before trim (addend/checks.py)
let vbg_window_low = 1.136
let vbg_window_high = 1.262
let op_trials = 0
let tran_trials = 0
let live = 1
let vbg_now = 0

* search_state 0: searching, 1: bracketed, 2: failed
while search_state = 0
  let trim_select = trim_trial + 0.5
  alter vtrim_sel dc = $&trim_select
  op
  let const.vbg_now = v(vbg)
  let const.op_trials = op_trials + 1
  let const.live = 1
  if vbg_now < vbg_window_low
    let const.live = 0
  end
  if vbg_now > vbg_window_high
    let const.live = 0
  end
  if live = 0
    tran 50n 80u 0 100n
    meas tran vbg_end avg v(vbg) from=70u to=80u
    let const.vbg_now = vbg_end
    let const.tran_trials = tran_trials + 1
  end
  let const.vbg_code[trim_trial] = vbg_now
  let const.tried[trim_trial] = 1
  let const.trials = trials + 1
  if trim_trial = 32
    let const.vbg_mid = vbg_now
  end

  * bracket so far
  * a VBG within 1 nV of the target counts as at it: the operating point's
  * solve leaves a rounding of about 1e-16 V that the transient's mean did not
  if vbg_now <= target + 1e-9
    if trim_trial > trim_low
      let const.trim_low = trim_trial
    end
  else
    if trim_trial < trim_high
      let const.trim_high = trim_trial
    end
  end

  * a core whose VBG falls with the code has no bracket to find
  if previous_code >= 0
    if (vbg_now - previous_vbg) * (trim_trial - previous_code) <= 0
      echo "trim search: VBG does not rise from code $&previous_code to code $&trim_trial"
      let const.search_state = 2
    end
  end
  if trim_low >= 0
    if trim_high < trim_low
      echo "trim search: VBG falls from code $&trim_high to code $&trim_low"
      let const.search_state = 2
    end
  end

  * bracketed, or at an end: every code below the target, or code 0 above it
  if search_state = 0
    if trim_low >= 0
      if trim_high = trim_low + 1
        let const.search_state = 1
      end
    end
    if trim_low = 63
      let const.trim_high = 63
      let const.search_state = 1
    end
    if trim_high = 0
      if tried[1] = 1
        let const.trim_low = 0
        let const.trim_high = 1
        let const.search_state = 1
      end
    end
  end

  * next trial: the secant of the last two, clipped into the untried gap
  if search_state = 0
    let slope = nominal_step
    if previous_code >= 0
      let secant = (vbg_now - previous_vbg) / (trim_trial - previous_code)
      if secant >= 0.25 * nominal_step
        if secant <= 4 * nominal_step
          let slope = secant
        end
      end
    end
    let next_trial = floor(trim_trial + (target - vbg_now) / slope + 0.5)
    let first_free = trim_low + 1
    let last_free = trim_high - 1
    if trim_high = 0
      let first_free = 1
      let last_free = 1
    end
    if next_trial < first_free
      let next_trial = first_free
    end
    if next_trial > last_free
      let next_trial = last_free
    end
    let const.previous_code = trim_trial
    let const.previous_vbg = vbg_now
    let const.trim_trial = next_trial
  end
  if search_state = 0
    if trials >= max_trials
      echo "trim search: no bracket after $&trials trials"
      let const.search_state = 2
    end
  end
end

if search_state = 1
  let trim_code = trim_low
  let vbg_low = vbg_code[trim_low]
  let vbg_high = vbg_code[trim_high]
  if abs(vbg_high - target) < abs(vbg_low - target)
    let trim_code = trim_high
  end
  let vbg_trim = vbg_code[trim_code]
  echo "untrimmed $&vbg_mid" > trim.dat
  echo "trimmed $&trim_code $&vbg_trim" >> trim.dat
  echo "bracket $&trim_low $&vbg_low $&vbg_high" >> trim.dat
  echo "trim search: code $&trim_code, VBG $&vbg_trim V, code 32 gave $&vbg_mid V, $&trials trials, $&tran_trials of them transients"
else
  let trim_code = 32
end
let trim_select = trim_code + 0.5
alter vtrim_sel dc = $&trim_select

* ngspice's own fallback again, for the benches' operating points
optran 1 1 1 100n 10u 0

* corner back, and the supply as the bench wrote it
alterparam vdd=$corner_vdd
alterparam optemp=$corner_temp
reset
option method=gear reltol=1e-4 temp=$corner_temp
alter vtrim_sel dc = $&trim_select
.endc
