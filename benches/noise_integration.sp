HEARS comparator integration time
* The comparator decides 1 mV with its latch nodes free. T_int runs from the clock edge until the
* mean of the two latch nodes has fallen 0.4 V, where the cross-coupled pair takes over.
vdd vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
vcm cm 0 {vcm}
vmain_p inp 0 {vcm + 0.5m}
vmain_n inn 0 {vcm - 0.5m}
vlow low 0 0
xloop inp inn cm cm clk low low outp outn vdd 0 shaping_loop
xload_p outp 0 cparasitic c=5f
xload_n outn 0 cparasitic c=5f

.control
set num_threads=1
save clk xloop.xcomparator.latn xloop.xcomparator.latp vdd
tran 10p 40n 0 50p
let half = vecmax(v(vdd))/2
let level = vecmax(v(vdd)) - 0.4
let latch_mean = (v(xloop.xcomparator.latn) + v(xloop.xcomparator.latp))/2
meas tran integration trig v(clk) val=$&half rise=2 targ latch_mean val=$&level fall=2
let integration_ns = integration*1e9
echo "integration_ns = $&integration_ns"
.endc
.end
