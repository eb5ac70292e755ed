ladder tap mismatch
* ==============================================================================
* tb_ladder_mismatch.spice  tap ratio sigma over twenty ladders
* ==============================================================================
* Every ladder instance draws its own rppd mismatch, so twenty copies in one
* operating point give twenty samples from the fixed seed.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.temp 27
.option seed=1
.include ../../spice/ladder.spice

vbg vbg 0 1.2

* Samples
xladder0 vbg 0 t5_0 t6_0 t7_0 t8_0 t9_0 t10_0 t11_0 ladder
xladder1 vbg 0 t5_1 t6_1 t7_1 t8_1 t9_1 t10_1 t11_1 ladder
xladder2 vbg 0 t5_2 t6_2 t7_2 t8_2 t9_2 t10_2 t11_2 ladder
xladder3 vbg 0 t5_3 t6_3 t7_3 t8_3 t9_3 t10_3 t11_3 ladder
xladder4 vbg 0 t5_4 t6_4 t7_4 t8_4 t9_4 t10_4 t11_4 ladder
xladder5 vbg 0 t5_5 t6_5 t7_5 t8_5 t9_5 t10_5 t11_5 ladder
xladder6 vbg 0 t5_6 t6_6 t7_6 t8_6 t9_6 t10_6 t11_6 ladder
xladder7 vbg 0 t5_7 t6_7 t7_7 t8_7 t9_7 t10_7 t11_7 ladder
xladder8 vbg 0 t5_8 t6_8 t7_8 t8_8 t9_8 t10_8 t11_8 ladder
xladder9 vbg 0 t5_9 t6_9 t7_9 t8_9 t9_9 t10_9 t11_9 ladder
xladder10 vbg 0 t5_10 t6_10 t7_10 t8_10 t9_10 t10_10 t11_10 ladder
xladder11 vbg 0 t5_11 t6_11 t7_11 t8_11 t9_11 t10_11 t11_11 ladder
xladder12 vbg 0 t5_12 t6_12 t7_12 t8_12 t9_12 t10_12 t11_12 ladder
xladder13 vbg 0 t5_13 t6_13 t7_13 t8_13 t9_13 t10_13 t11_13 ladder
xladder14 vbg 0 t5_14 t6_14 t7_14 t8_14 t9_14 t10_14 t11_14 ladder
xladder15 vbg 0 t5_15 t6_15 t7_15 t8_15 t9_15 t10_15 t11_15 ladder
xladder16 vbg 0 t5_16 t6_16 t7_16 t8_16 t9_16 t10_16 t11_16 ladder
xladder17 vbg 0 t5_17 t6_17 t7_17 t8_17 t9_17 t10_17 t11_17 ladder
xladder18 vbg 0 t5_18 t6_18 t7_18 t8_18 t9_18 t10_18 t11_18 ladder
xladder19 vbg 0 t5_19 t6_19 t7_19 t8_19 t9_19 t10_19 t11_19 ladder

.control
op
let samples = 20
let sigma_max_pct = 0
let k = 5
while k le 11
  let ratio = vector(samples)
  let i = 0
  while i lt samples
    let ratio[i] = v(t$&k{_}$&i) / v(vbg) * 12 / k - 1
    let i = i + 1
  end
  let mean_ppm = mean(ratio) * 1e6
  let sigma_pct = sqrt(mean((ratio - mean(ratio))^2) * samples / (samples - 1)) * 100
  echo "tap$&k{_}mean_ppm = $&mean_ppm"
  echo "tap$&k{_}sigma_pct = $&sigma_pct"
  if sigma_pct gt sigma_max_pct
    let sigma_max_pct = sigma_pct
  end
  let k = k + 1
end
let tap_sigma_max_pct = sigma_max_pct
print tap_sigma_max_pct
.endc
.end
