HEARS shaping-mode conversions
.include $ROOT/circuits/hears_core.spice
.include $ROOT/benches/hears_harness.spice
.include $ROOT/benches/hears_sources.spice

* two plain conversions for the line, then shaping from conversion 2
* (conversion k starts at 265.625 ns + k * 500 ns)
vplain plain 0 pwl(0 {vdd} 1165.625n {vdd} 1165.725n 0)
vforce force 0 0
vtcode tcode 0 0

* input: -0.9 V, 0.9 V, then 0.3 V
vdiff diff 0 pwl(0 -0.9 515.625n -0.9 516.625n 0.9 1015.625n 0.9 1016.625n 0.3)

xadc vinp vinn vrefp vrefn vdd 0 clk rst_n plain force
+ tcode tcode tcode tcode tcode tcode tcode tcode tcode code decision hears

.control
set num_threads=1

* XSPICE devices cut trtol to 1 by default, which doubles the run time; reltol stays tight.
set xtrtol=7
save code xadc.xcore.top_p xadc.xcore.top_n xadc.xcore.int_p xadc.xcore.int_n
tran 100p 6233.75n 0 2n uic

* read codes in cycle 29 and common modes in the first decision (cycle 7)
let codes = vector(12)
let offsets = vector(12)
let k = 0
while k < 12
  let start = 265.625e-9 + k*500e-9
  let t = start + 29.5*15.625e-9
  let code_read = -1
  meas tran code_read find v(code) at=$&t
  let codes[k] = code_read
  let t = start + 7.5*15.625e-9
  meas tran int_p find v(xadc.xcore.int_p) at=$&t
  meas tran int_n find v(xadc.xcore.int_n) at=$&t
  meas tran top_p find v(xadc.xcore.top_p) at=$&t
  meas tran top_n find v(xadc.xcore.top_n) at=$&t
  let offsets[k] = 500*(int_p + int_n - top_p - top_n)
  let k = k + 1
end

* alpha from the shares of conversions 2 to 11: before the share (end of cycle 24) the top
* plates hold the residue, and after it (cycle 27) Vint - Vres has fallen by alpha
let sum_xy = 0
let sum_xx = 0
let k = 2
while k < 12
  let start = 265.625e-9 + k*500e-9
  let t = start + 24.9*15.625e-9
  meas tran int_p find v(xadc.xcore.int_p) at=$&t
  meas tran int_n find v(xadc.xcore.int_n) at=$&t
  meas tran top_p find v(xadc.xcore.top_p) at=$&t
  meas tran top_n find v(xadc.xcore.top_n) at=$&t
  let residue = top_p - top_n
  let before = int_p - int_n - residue
  let t = start + 27.5*15.625e-9
  meas tran int_p find v(xadc.xcore.int_p) at=$&t
  meas tran int_n find v(xadc.xcore.int_n) at=$&t
  let after = int_p - int_n - residue
  let sum_xy = sum_xy + before*after
  let sum_xx = sum_xx + before*before
  let k = k + 1
end
let loop_alpha = floor(1e5*sum_xy/sum_xx + 0.5)/1e5

* line through the -0.9 V and 0.9 V codes, and the mean of conversions 4 to 11
let slope = (codes[1] - codes[0])/1.8
let intercept = (codes[1] + codes[0])/2
let kept = codes[4,11]
let mean_code = mean(kept)
* round to 0.001 LSB, so that floating-point residue never prints as a figure
let mean_error_lsb = floor(1000*abs(mean_code - (intercept + 0.3*slope)) + 0.5)/1000

* integrator swing over the shaping conversions
let t_shaping = 265.625e-9 + 2*500e-9
let int_diff = v(xadc.xcore.int_p) - v(xadc.xcore.int_n)
meas tran int_high max int_diff from=$&t_shaping to=6233.75n
meas tran int_low min int_diff from=$&t_shaping to=6233.75n
let integrator_peak_mv = 1000*max(abs(int_high), abs(int_low))

* worst common-mode difference over the kept conversions, with its sign
let kept_offsets = offsets[4,11]
let worst = 0
let k = 0
while k < 8
  if abs(kept_offsets[k]) gt abs(worst)
    let worst = kept_offsets[k]
  end
  let k = k + 1
end
let integrator_cm_offset_mv = worst

if vecmin(codes) lt 0
  echo "shaping: a code was not read"
  quit 1
end
if codes[1] - codes[0] lt 300
  echo "shaping: the codes do not follow the input"
  quit 1
end
let k = 4
while k < 12
  let value = codes[k]
  echo "code_$&k = $&value"
  let k = k + 1
end
echo "mean_code = $&mean_code"
echo "mean_error_lsb = $&mean_error_lsb"
echo "integrator_peak_mv = $&integrator_peak_mv"
echo "integrator_cm_offset_mv = $&integrator_cm_offset_mv"
echo "loop_alpha = $&loop_alpha"

* run cost, read by the post script
rusage traniter
rusage trantime
.endc
.end
