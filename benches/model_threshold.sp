HEARS comparator threshold search for the real-number model
.include $ROOT/circuits/hears_core.spice

* The whole core in the converter's instance order. A search module in d_cosim clocks the
* comparator and sets the input level, with the integrator loaded 10 mV above and below zero
* through the tracking top plates, as a share leaves it. The DAC rests at mid reference.
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp_source vrefp_s 0 pwl(0 0 10n {vref})
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 0
rrefn vrefn_s vrefn 50
vcm cm 0 pwl(0 0 10n {vcm})
vclk clk 0 pulse(0 {vdd} 0 1n 1n 2.90625n 7.8125n)
vlow low 0 0

* search module
ain [clk outp] [d_clk d_decision] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asearch [d_clk d_decision] [d_sample d_comp_clk d_share d_mark d_l11 d_l10 d_l9 d_l8 d_l7 d_l6
+ d_l5 d_l4 d_l3 d_l2 d_l1 d_l0] search
.model search d_cosim simulation="ivlng" sim_args=["threshold_search.vvp"]
aout [d_sample d_comp_clk d_share] [sample comp_clk share] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
alevel [d_mark d_l11 d_l10 d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0]
+ [mark l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* input through 1 kohm a side, 62.5 uV a level step
bdiff diff 0 v = 62.5u*(2048*v(l11) + 1024*v(l10) + 512*v(l9) + 256*v(l8) + 128*v(l7) + 64*v(l6)
+ + 32*v(l5) + 16*v(l4) + 8*v(l3) + 4*v(l2) + 2*v(l1) + v(l0) - 2048)
bsource_p vinp_s 0 v = v(cm)*(1 + v(diff)/(2*{vcm}))
bsource_n vinn_s 0 v = v(cm)*(1 - v(diff)/(2*{vcm}))
rsource_p vinp_s vinp 1k
rsource_n vinn_s vinn 1k

xcore vinp vinn vrefp vrefn sample comp_clk
+ low low low low low low low low low low low low low low low low
+ low low share low outp outn vdd 0 hears_core

.control
set num_threads=1
set xtrtol=7
save xcore.top_p xcore.top_n xcore.int_p xcore.int_n mark diff
tran 50p 1360n 0 2n uic

* find both probe marks
* Each time starts at -1 because a failed meas keeps the value it held before.
let probe_1 = -1
let probe_2 = -1
meas tran probe_1 when v(mark)=0.5 rise=1
meas tran probe_2 when v(mark)=0.5 rise=2

* refuse a missing mark or marks out of order
if probe_1 le 0 or probe_2 le probe_1
  echo "threshold search: probe marks at $&probe_1 and $&probe_2 s, not two in order"
  quit 1
end
let probes = vector(2)
let probes[0] = probe_1
let probes[1] = probe_2

* nodes just before each pass's probe mark
let k = 1
while k <= 2
  let probe = probes[k-1]
  let t = probe - 0.2e-9
  meas tran top_p find v(xcore.top_p) at=$&t
  meas tran top_n find v(xcore.top_n) at=$&t
  meas tran int_p find v(xcore.int_p) at=$&t
  meas tran int_n find v(xcore.int_n) at=$&t
  meas tran level find v(diff) at=$&t
  let top = top_p - top_n
  let int = int_p - int_n
  echo "search_probe_$&k = $&probe"
  echo "search_top_$&k = $&top"
  echo "search_integrator_$&k = $&int"
  echo "search_input_$&k = $&level"
  let k = k + 1
end
rusage traniter
.endc
.end
