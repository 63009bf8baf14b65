* HEARS analog core
.subckt hears_core vinp vinn vrefp vrefn sample comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 down8 down7 down6 down5 down4 down3 down2 down1
+ residue_p residue_n share clear outp outn vdd vss

* sampling switches
xswitch_p vinp top_p sample vdd vss bootstrap_switch
xswitch_n vinn top_n sample vdd vss bootstrap_switch

* DAC halves, the n side with up and down exchanged
xdac_p top_p up8 up7 up6 up5 up4 up3 up2 up1 down8 down7 down6 down5 down4 down3 down2 down1
+ residue_p vrefp vrefn vdd vss cdac
xdac_n top_n down8 down7 down6 down5 down4 down3 down2 down1 up8 up7 up6 up5 up4 up3 up2 up1
+ residue_n vrefp vrefn vdd vss cdac

* comparator and integrator
xloop top_p top_n int_p int_n comp_clk share clear outp outn vdd vss shaping_loop

* estimated wire loads
* The comparator and the integrator are drawn and extracted, so only the routes between the
* blocks are estimated. Top plates: 60 um of Metal4 across the DAC array to the shaping loop and
* the sampling switches. Clock lines: 150 um of Metal2 from the controller's edge. Comparator
* outputs: the same route back, with the controller's input gate. The controller's bridges drive
* the control lines with fixed 100 ps edges, so those loads draw charge from the bridges but do
* not slow the edges.
xwire_top_p top_p vss cparasitic c=12f
xwire_top_n top_n vss cparasitic c=12f
xwire_sample sample vss cparasitic c=25f
xwire_comp_clk comp_clk vss cparasitic c=25f
xwire_share share vss cparasitic c=25f
xwire_clear clear vss cparasitic c=25f
xwire_outp outp vss cparasitic c=30f
xwire_outn outn vss cparasitic c=30f
.ends hears_core
