HEARS shaping loop alone: comparator delay at 1 mV

* The top plates are loaded by the DAC's 1.09 pF a side and driven from the bench through
* 1 kohm at -1, +1 and -1 mV in turn. The integrator is joined to the top plates and then cleared
* before the first decision, as after reset. Supply and common mode ramp in 10 ns.
vdd vdd 0 pwl(0 0 10n {vdd})
vcm cm 0 pwl(0 0 10n {vcm})
vdiff diff 0 pwl(0 -1m 140n -1m 140.1n 1m 290n 1m 290.1n -1m)
bsource_p top_p_s 0 v = v(cm)*(1 + v(diff)/(2*{vcm}))
bsource_n top_n_s 0 v = v(cm)*(1 - v(diff)/(2*{vcm}))
rsource_p top_p_s top_p 1k
rsource_n top_n_s top_n 1k
xdac_p top_p 0 cap_cmim w=26.9u l=26.9u
xdac_n top_n 0 cap_cmim w=26.9u l=26.9u

* control lines with 100 ps edges; the switches' boost capacitors charge for 40 ns first
vshare share 0 pwl(0 0 40n 0 40.1n {vdd} 70n {vdd} 70.1n 0)
vclear clear 0 pwl(0 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0)
vclock comp_clk 0 pwl(0 0 120n 0 120.1n {vdd} 135.625n {vdd} 135.725n 0
+ 270n 0 270.1n {vdd} 285.625n {vdd} 285.725n 0 420n 0 420.1n {vdd} 435.625n {vdd} 435.725n 0)

* next stage: 150 um of route back to the controller and its input gate
xload_p outp 0 cparasitic c=30f
xload_n outn 0 cparasitic c=30f

xloop top_p top_n int_p int_n comp_clk share clear outp outn vdd 0 shaping_loop

.control
set num_threads=1
save comp_clk outp outn vdd
tran 20p 440n 0 200p uic

let half = vecmax(v(vdd))/2
meas tran delay_up trig v(comp_clk) val=$&half td=260n rise=1 targ v(outp) val=$&half td=260n rise=1
meas tran delay_down trig v(comp_clk) val=$&half td=410n rise=1 targ v(outn) val=$&half td=410n rise=1
let delay_ns = 1e9*max(delay_up, delay_down)
echo "delay_ns = $&delay_ns"
.endc
.end
