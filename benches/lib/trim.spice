* ==============================================================================
* trim.spice              TRIM search at 27 C and 3.3 V
* ==============================================================================
* Successive approximation on VBG, then the nearer of the two codes around
* 1.200 V. It runs at 27 C and 3.3 V and puts the corner's temperature and
* supply back afterwards. Needs the nodes vbg, temp_probe and vdd, the supply
* source vsup and the pin drivers of pins.spice.
.control
set num_threads=1
option method=gear reltol=1e-4

* corner conditions
op
let corner_temp = v(temp_probe)
let corner_vdd = v(vdd)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"
option temp=27
alter vsup dc=3.3

* Vectors that live across analyses sit in the const plot, because each op
* makes a new current plot.
setplot const
let target = 1.2
let trim_code = 0
let trim_trial = 32
let vbg_low = 0
let vbg_high = 0
let vbg_mid = 0
let vbg_trim = 0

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

  foreach bit 0 1 2 3 4 5
    let level = floor(trim_trial / 2^$bit) - 2 * floor(trim_trial / 2^($bit + 1))
    if level > 0.5
      alter rtrim{$bit}_up r=1k
      alter rtrim{$bit}_dn r=1e12
    else
      alter rtrim{$bit}_up r=1e12
      alter rtrim{$bit}_dn r=1k
    end
  end
  op
  let vbg_now = v(vbg)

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
echo "trim search: code $&trim_code, VBG $&vbg_trim V, code 32 gave $&vbg_mid V"

* corner back
option temp=$corner_temp
alter vsup dc=$corner_vdd
.endc
