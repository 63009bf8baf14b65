HEARS plain and shaping conversions for the model agreement
.include $ROOT/circuits/hears_core.spice
.include $ROOT/benches/hears_harness.spice

.include $ROOT/benches/hears_sources.spice

* modes: plain for the first five conversions, then shaping
vplain plain 0 pwl(0 {vdd} 2515.625n {vdd} 2516.625n 0)
vforce force 0 0
vtcode tcode 0 0

* input: the plain testbench's -0.9, -0.45, 0, 0.45 and 0.9 V, then 0.3 V for four shaping
* conversions, each changed 250 ns before its conversion starts (conversion k starts at
* 265.625 ns + k * 500 ns)
.param t1=515.625n t2=1015.625n t3=1515.625n t4=2015.625n t5=2515.625n
vdiff diff 0 pwl(0 -0.9 {t1} -0.9 {t1+1n} -0.45 {t2} -0.45 {t2+1n} 0 {t3} 0 {t3+1n} 0.45
+ {t4} 0.45 {t4+1n} 0.9 {t5} 0.9 {t5+1n} 0.3)

xadc vinp vinn vrefp vrefn vdd 0 clk rst_n plain force
+ tcode tcode tcode tcode tcode tcode tcode tcode tcode code decision hears

.control
set num_threads=1
set xtrtol=7
save code
tran 100p 4733.75n 0 2n uic

* read each code in cycle 29 of its conversion
let k = 0
while k < 9
  let t = 265.625e-9 + k*500e-9 + 29.5*15.625e-9
  let code_read = -1
  meas tran code_read find v(code) at=$&t
  echo "code_$&k = $&code_read"
  let k = k + 1
end

* one DAC unit's capacitance, for the mismatch draw shared with the model's block runs
let unit_ff = @c.xadc.xcore.xdac_p.xch8_0.c1[capacitance]*1e15
echo "unit_ff = $&unit_ff"

rusage traniter
.endc
.end
