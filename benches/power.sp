HEARS supply and reference power
.include $ROOT/circuits/hears_core.spice
.include $ROOT/benches/hears_harness.spice
.include $ROOT/benches/hears_sources.spice

* shaping mode, a 0.8 V peak sine at 31.25 kHz (one period in 64 conversions)
vplain plain 0 0
vforce force 0 0
vtcode tcode 0 0
vdiff diff 0 sin(0 0.8 31.25k)

xadc vinp vinn vrefp vrefn vdd 0 clk rst_n plain force
+ tcode tcode tcode tcode tcode tcode tcode tcode tcode code decision hears

.control
set num_threads=1

* XSPICE devices cut trtol to 1 by default, which doubles the run time; reltol stays tight.
set xtrtol=7
save vdd vrefp_s i(vdd) i(vrefp_source) code
tran 100p 2268.75n 0 2n uic

* the codes must follow the rising input, or the controller did not run
let codes = vector(4)
let k = 0
while k < 4
  let t = 265.625e-9 + k*500e-9 + 29.5*15.625e-9
  let code_read = -1
  meas tran code_read find v(code) at=$&t
  let codes[k] = code_read
  let k = k + 1
end
if vecmax(codes) - vecmin(codes) lt 30
  echo "power: the codes do not follow the input"
  quit 1
end

* average over the three conversions that follow the first, which clears the integrator
meas tran vdd_current avg i(vdd) from=765.625n to=2265.625n
meas tran vrefp_current avg i(vrefp_source) from=765.625n to=2265.625n
let supply = vecmax(v(vdd))
let reference = vecmax(v(vrefp_s))
let vdd_uw = -1e6*supply*vdd_current
let vrefp_uw = -1e6*reference*vrefp_current
let total_uw = vdd_uw + vrefp_uw
echo "vdd_uw = $&vdd_uw"
echo "vrefp_uw = $&vrefp_uw"
echo "total_uw = $&total_uw"

* run cost, read by the post script
rusage traniter
rusage trantime
.endc
.end
