HEARS top-plate and integrator capacitance by charge steps
.include $ROOT/circuits/hears_core.spice

* The core is driven by testbench sources with 100 ps edges in place of the controller. It
* tracks a zero input with the integrator connected, holds from 100 ns with the DAC at mid
* reference and the comparator in reset, as at the sampling instant, and then takes 10 fC on
* top_p at 150 ns and 30 fC on int_p at 200 ns from bench current sources.
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp_source vrefp_s 0 pwl(0 0 10n {vref})
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 0
rrefn vrefn_s vrefn 50
vcm cm 0 pwl(0 0 10n {vcm})
rsource_p cm vinp 1k
rsource_n cm vinn 1k

* The switches stay off for the first 40 ns, while their boost capacitors charge.
vsample sample 0 pwl(0 0 40n 0 40.1n {vdd} 100n {vdd} 100.1n 0)
vshare share 0 pwl(0 0 40n 0 40.1n {vdd} 90n {vdd} 90.1n 0)
vlow low 0 0

* charge steps
itop 0 xcore.top_p pwl(0 0 150n 0 150.1n 10u 151n 10u 151.1n 0)
iint 0 xcore.int_p pwl(0 0 200n 0 200.1n 30u 201n 30u 201.1n 0)

xcore vinp vinn vrefp vrefn sample low
+ low low low low low low low low low low low low low low low low
+ low low share low outp outn vdd 0 hears_core

.control
set num_threads=1
save xcore.top_p xcore.int_p
tran 20p 220n 0 200p uic
meas tran top_before find v(xcore.top_p) at=145n
meas tran top_after find v(xcore.top_p) at=160n
meas tran int_before find v(xcore.int_p) at=195n
meas tran int_after find v(xcore.int_p) at=210n
echo "top_charge_fc = 10"
echo "integrator_charge_fc = 30"
.endc
.end
