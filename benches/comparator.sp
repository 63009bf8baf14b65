HEARS comparator delay with the converter's loads
.include $ROOT/circuits/hears_core.spice

* The core is driven here by testbench sources with 100 ps edges in place of the controller. The
* input is sampled at -1, +1 and -1 mV in turn with the DAC at mid reference and the integrator
* cleared, and each sample is decided once, so that the last two decisions flip the output latch.
* Supply, reference and common mode ramp in 10 ns from empty capacitors.
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp_source vrefp_s 0 pwl(0 0 10n {vref})
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 0
rrefn vrefn_s vrefn 50
vcm cm 0 pwl(0 0 10n {vcm})
vdiff diff 0 pwl(0 -1m 140n -1m 140.1n 1m 290n 1m 290.1n -1m)
bsource_p vinp_s 0 v = v(cm)*(1 + v(diff)/(2*{vcm}))
bsource_n vinn_s 0 v = v(cm)*(1 - v(diff)/(2*{vcm}))
rsource_p vinp_s vinp 1k
rsource_n vinn_s vinn 1k

* The switches stay off for the first 40 ns, while their boost capacitors charge.
vsample sample 0 pwl(0 0 40n 0 40.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd} 250n {vdd} 250.1n 0
+ 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
vshare share 0 pwl(0 0 40n 0 40.1n {vdd} 70n {vdd} 70.1n 0)
vclear clear 0 pwl(0 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0)
vclock comp_clk 0 pwl(0 0 120n 0 120.1n {vdd} 135.625n {vdd} 135.725n 0
+ 270n 0 270.1n {vdd} 285.625n {vdd} 285.725n 0 420n 0 420.1n {vdd} 435.625n {vdd} 435.725n 0)
vlow low 0 0

xcore vinp vinn vrefp vrefn sample comp_clk
+ low low low low low low low low low low low low low low low low
+ low low share clear outp outn vdd 0 hears_core

.control
set num_threads=1
save comp_clk outp outn vdd
tran 20p 440n 0 200p uic

let half = vecmax(v(vdd))/2
meas tran delay_up trig v(comp_clk) val=$&half td=260n rise=1 targ v(outp) val=$&half td=260n rise=1
meas tran delay_down trig v(comp_clk) val=$&half td=410n rise=1 targ v(outn) val=$&half td=410n rise=1
let delay_ns = 1e9*max(delay_up, delay_down)
let rise_ns = 1e9*delay_up
let fall_ns = 1e9*delay_down
echo "outp_delay_ns = $&rise_ns"
echo "outn_delay_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
