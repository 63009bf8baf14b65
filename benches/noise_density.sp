HEARS comparator noise density at the integration-phase bias
* The clock is held high and the two latch nodes are held at their reset level (vdd) by
* sources, whose current difference is the output. A .noise analysis refers it to a differential
* source on the main pair; an .ac run with the source on the aux pair gives the gain ratio g.
* The comparator is measured inside the shaping loop, with the integrator's switches held open.
.options klu=0
vdd vdd 0 {vdd}
vclock clk 0 {vdd}
vcm cm 0 {vcm}
vmain main 0 dc 0 ac 1
emain_p inp cm main 0 0.5
emain_n inn cm main 0 -0.5
vaux aux 0 dc 0 ac 0
eaux_p auxp cm aux 0 0.5
eaux_n auxn cm aux 0 -0.5
vlow low 0 0
xloop inp inn auxp auxn clk low low outp outn vdd 0 shaping_loop
vhold_n xloop.xcomparator.latn 0 {vdd}
vhold_p xloop.xcomparator.latp 0 {vdd}
hsense_p sense_p 0 vhold_p 1
hsense sense sense_p vhold_n -1

.control
set num_threads=1
noise v(sense) vmain dec 20 1k 100G
setplot noise1
wrdata density.txt inoise_spectrum
setplot noise2
ac lin 1 1Meg 1Meg
let main_gain = abs(v(sense))
echo "main_gain = $&main_gain"
alter vmain acmag=0
alter vaux acmag=1
ac lin 1 1Meg 1Meg
let aux_gain = abs(v(sense))
echo "aux_gain = $&aux_gain"
.endc
.end
