HEARS forced-mode decisions
.include $ROOT/circuits/hears_core.spice
.include $ROOT/benches/hears_harness.spice
.include $ROOT/benches/hears_sources.spice

* The deck runs twice at the same corner and sample. With forced=0 it converts -0.9 and 0.9 V in
* plain mode; with forced=1 it forces the six levels that the first run's line gives (conversion
* k starts at 265.625 ns + k * 500 ns).
.param forced=0 tstop=1233.75n
.param level0=-0.9 level1=0.9 level2=0 level3=0 level4=0 level5=0
vplain plain 0 {(1-forced)*vdd}
vforce force 0 {forced*vdd}

* tester codes 64, 64, 256, 256, 448, 448
vtcode8 tcode8 0 pwl(0 0 1165.625n 0 1165.725n {vdd})
vtcode7 tcode7 0 pwl(0 0 2165.625n 0 2165.725n {vdd})
vtcode6 tcode6 0 pwl(0 {vdd} 1165.625n {vdd} 1165.725n 0 2165.625n 0 2165.725n {vdd})
vtcode_low tcode_low 0 0

vdiff diff 0 pwl(0 {level0} 515.625n {level0} 516.625n {level1} 1015.625n {level1} 1016.625n {level2}
+ 1515.625n {level2} 1516.625n {level3} 2015.625n {level3} 2016.625n {level4}
+ 2515.625n {level4} 2516.625n {level5})

* Charge drawn from both integrator nodes in cycle 24 of the first forced conversion, after its
* decision, leaves the integrator common mode 100 mV low as the second forced conversion begins.
iint_p xadc.xcore.int_p 0 pwl(0 0 640.75n 0 640.85n {forced*33u} 650.75n {forced*33u} 650.85n 0)
iint_n xadc.xcore.int_n 0 pwl(0 0 640.75n 0 640.85n {forced*33u} 650.75n {forced*33u} 650.85n 0)

xadc vinp vinn vrefp vrefn vdd 0 clk rst_n plain force
+ tcode8 tcode7 tcode6 tcode_low tcode_low tcode_low tcode_low tcode_low tcode_low code decision hears

.tran 100p {tstop} 0 2n uic

.control
set num_threads=1

* XSPICE devices cut trtol to 1 by default, which doubles the run time; reltol stays tight.
set xtrtol=7
save code decision force vdd xadc.xcore.top_p xadc.xcore.top_n xadc.xcore.int_p xadc.xcore.int_n
run
let half = vecmax(v(vdd))/2

if vecmax(v(force)) lt half
  * plain run: codes in cycle 29 of conversions 0 and 1
  let k = 0
  while k < 2
    let t = 265.625e-9 + k*500e-9 + 29.5*15.625e-9
    let code_read = -1
    meas tran code_read find v(code) at=$&t
    echo "line_code_$&k = $&code_read"
    let k = k + 1
  end
else
  * forced run: decisions in cycle 20; common modes and both differentials just before the
  * comparator clock rises in cycle 18
  let k = 0
  while k < 6
    let start = 265.625e-9 + k*500e-9
    let t = start + 20.5*15.625e-9
    let decided = -1
    meas tran decided find v(decision) at=$&t
    let bit = decided gt half
    if decided lt 0
      let bit = -1
    end
    echo "decision_$&k = $&bit"
    let t = start + 17.9*15.625e-9
    let int_p = -1
    let int_n = -1
    let top_p = -1
    let top_n = -1
    meas tran int_p find v(xadc.xcore.int_p) at=$&t
    meas tran int_n find v(xadc.xcore.int_n) at=$&t
    meas tran top_p find v(xadc.xcore.top_p) at=$&t
    meas tran top_n find v(xadc.xcore.top_n) at=$&t
    if int_p lt -0.5 or int_n lt -0.5 or top_p lt -0.5 or top_n lt -0.5
      echo "forced: the nodes of decision $&k were not read"
      quit 1
    end
    let offset = 500*(int_p + int_n - top_p - top_n)
    echo "cm_offset_$&k = $&offset"
    let residue = 1000*(int_p - int_n)
    echo "residue_$&k = $&residue"
    let plates = 1000*(top_p - top_n)
    echo "top_diff_$&k = $&plates"
    let k = k + 1
  end

  * check that the disturbance landed: the common-mode offset as conversion 1 begins
  let t = 265.625e-9 + 500e-9 - 0.5*15.625e-9
  let int_p = -1
  let int_n = -1
  let top_p = -1
  let top_n = -1
  meas tran int_p find v(xadc.xcore.int_p) at=$&t
  meas tran int_n find v(xadc.xcore.int_n) at=$&t
  meas tran top_p find v(xadc.xcore.top_p) at=$&t
  meas tran top_n find v(xadc.xcore.top_n) at=$&t
  let disturbed = 500*(int_p + int_n - top_p - top_n)
  echo "disturbed_cm_offset_mv = $&disturbed"
  if int_p lt -0.5 or int_n lt -0.5 or top_p lt -0.5 or top_n lt -0.5 or disturbed gt -50
    echo "forced: the integrator did not start conversion 1 at least 50 mV low"
    quit 1
  end
end

* run cost, read by benches/forced_bench.py
rusage traniter
rusage trantime
.endc
.end
