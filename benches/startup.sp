HEARS conversions after power-up
.include $ROOT/circuits/hears_core.spice
.include $ROOT/benches/hears_harness.spice

* Supply, reference and input ramp together from 0 V in 100 ns with every capacitor empty;
* reset is released at 150 ns, so conversion k starts at 390.625 ns + k * 500 ns.
vdd vdd 0 pwl(0 0 100n {vdd})
vrefp_source vrefp_s 0 pwl(0 0 100n {vref})
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 0
rrefn vrefn_s vrefn 50
vclk clk 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
vrst rst_n 0 pwl(0 0 150n 0 150.1n {vdd})
vcm cm 0 pwl(0 0 100n {vcm})
vdiff diff 0 pwl(0 0 100n 0.45)
bsource_p vinp_s 0 v = v(cm) + v(diff)/2
bsource_n vinn_s 0 v = v(cm) - v(diff)/2
rsource_p vinp_s vinp 1k
rsource_n vinn_s vinn 1k

vplain plain 0 pwl(0 0 100n {vdd})
vforce force 0 0
vtcode tcode 0 0

xadc vinp vinn vrefp vrefn vdd 0 clk rst_n plain force
+ tcode tcode tcode tcode tcode tcode tcode tcode tcode code decision hears

.control
set num_threads=1

* XSPICE devices cut trtol to 1 by default, which doubles the run time; reltol stays tight.
set xtrtol=7
save code
tran 100p 1858.75n 0 2n uic

let codes = vector(3)
let k = 0
while k < 3
  let t = 390.625e-9 + k*500e-9 + 29.5*15.625e-9
  let code_read = -1
  meas tran code_read find v(code) at=$&t
  let codes[k] = code_read
  let k = k + 1
end
if vecmin(codes) lt 0
  echo "startup: a code was not read"
  quit 1
end
* 0.45 V is code 371 on an ideal converter
if abs(codes[2] - 371) gt 30
  echo "startup: the third code does not follow the 0.45 V input"
  quit 1
end
let first_code = codes[0]
let third_code = codes[2]
let code_shift_lsb = abs(codes[0] - codes[2])
echo "first_code = $&first_code"
echo "third_code = $&third_code"
echo "code_shift_lsb = $&code_shift_lsb"

* run cost, read by the post script
rusage traniter
rusage trantime
.endc
.end
