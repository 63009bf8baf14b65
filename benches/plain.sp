HEARS plain-mode conversions
.include $ROOT/circuits/hears_core.spice
.include $ROOT/benches/hears_harness.spice

.include $ROOT/benches/hears_sources.spice

* modes
vplain plain 0 {vdd}
vforce force 0 0
vtcode tcode 0 0

* input: -0.9, -0.45, 0, 0.45, 0.9 V, each changed 250 ns before its conversion starts
* (conversion k starts at 265.625 ns + k * 500 ns)
.param t1=515.625n t2=1015.625n t3=1515.625n t4=2015.625n
vdiff diff 0 pwl(0 -0.9 {t1} -0.9 {t1+1n} -0.45 {t2} -0.45 {t2+1n} 0 {t3} 0 {t3+1n} 0.45
+ {t4} 0.45 {t4+1n} 0.9)

xadc vinp vinn vrefp vrefn vdd 0 clk rst_n plain force
+ tcode tcode tcode tcode tcode tcode tcode tcode tcode code decision hears

.control
set num_threads=1

* XSPICE devices cut trtol to 1 by default, which doubles the run time; reltol stays tight.
set xtrtol=7
save code
tran 100p 2733.75n 0 2n uic

* read each code in cycle 29 of its conversion
let codes = vector(5)
let k = 0
while k < 5
  let t = 265.625e-9 + k*500e-9 + 29.5*15.625e-9
  let code_read = -1
  meas tran code_read find v(code) at=$&t
  let codes[k] = code_read
  let k = k + 1
end

* line through the -0.9 V and 0.9 V codes
let slope = (codes[4] - codes[0])/1.8
let intercept = (codes[4] + codes[0])/2
let error_m045 = abs(codes[1] - (intercept - 0.45*slope))
let error_000 = abs(codes[2] - intercept)
let error_p045 = abs(codes[3] - (intercept + 0.45*slope))
* round to 0.001 LSB, so that floating-point residue never prints as a figure
let line_error_lsb = floor(1000*max(error_m045, max(error_000, error_p045)) + 0.5)/1000
let offset_mv = floor(1e6*abs(255.5 - intercept)/slope + 0.5)/1000

let code_m090 = codes[0]
let code_m045 = codes[1]
let code_000 = codes[2]
let code_p045 = codes[3]
let code_p090 = codes[4]
* Print nothing if a code was not read or the codes do not rise with the input, which is what a
* controller that failed to load gives, so that the rows stay unmeasured.
if vecmin(codes) lt 0
  echo "plain: a code was not read"
  quit 1
end
if codes[4] - codes[0] lt 300
  echo "plain: the codes do not follow the input"
  quit 1
end
echo "code_m090 = $&code_m090"
echo "code_m045 = $&code_m045"
echo "code_000 = $&code_000"
echo "code_p045 = $&code_p045"
echo "code_p090 = $&code_p090"
echo "line_error_lsb = $&line_error_lsb"
echo "offset_mv = $&offset_mv"

* one DAC unit's capacitance, which the model testbench's block runs must draw alike
let unit_ff = @c.xadc.xcore.xdac_p.xch8_0.c1[capacitance]*1e15
echo "unit_ff = $&unit_ff"

* run cost, read by the post script
rusage traniter
rusage trantime
.endc
.end
