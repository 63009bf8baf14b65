* StrongARM comparator with aux pair
.subckt comparator inp inn auxp auxn clk outp outn vdd vss

* buffer clock
xck1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; light load on the clock bridge
xck1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2      ; twice the NMOS for a balanced edge
xck2n clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=2     ; drives about 25 fF of tail and precharge gates, 105 ps clk to clki at ss_cold
xck2p clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4     ; twice the NMOS for a balanced edge

* switch tail
xtail tail clki vss vss sg13_lv_nmos w=2.3u l=0.5u ng=2    ; current limit keeps the pairs near weak inversion, long L narrows the corner spread of T_int

* sense inputs
xinp xn inp tail vss sg13_lv_nmos w=5.2u l=0.2u ng=4       ; 12.6 fF at 0.6 V and 13.8 fF at 1.1 V (ff_hot), highest W/L under the 15 fF limit
xinn xp inn tail vss sg13_lv_nmos w=5.2u l=0.2u ng=4       ; same as xinp
xauxp xn auxp tail vss sg13_lv_nmos w=15.6u l=0.2u ng=12   ; three times xinp with the same 1.3 um fingers sets the gain ratio to 3
xauxn xp auxn tail vss sg13_lv_nmos w=15.6u l=0.2u ng=12   ; same as xauxp

* regenerate
xlnn latn latp xn vss sg13_lv_nmos w=2u l=0.4u ng=2        ; 0.8 um2 holds its offset share near 3 mV, long L for a low threshold at ss_cold
xlpn latp latn xp vss sg13_lv_nmos w=2u l=0.4u ng=2        ; same as xlnn
xlnp latn latp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2    ; small, a larger one loads the latch node and slows regeneration
xlpp latp latn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2    ; same as xlnp

* precharge to vdd
xprn latn clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; resets about 20 fF well within the 15.6 ns low phase
xprp latp clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; same as xprn
xprxn xn clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; resets about 110 fF well within the low phase
xprxp xp clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; same as xprxn

* load integration nodes
xcxn vss xn vss vss sg13_lv_nmos w=18u l=0.5u ng=8         ; 100 fF sets T_int for the noise limit, a MOS cap tracks the corners where a MIM cap would not
xcxp vss xp vss vss sg13_lv_nmos w=18u l=0.5u ng=8         ; same as xcxn

* sense latch nodes
xsetn set latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; small load on the latch node
xsetp set latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; twice the NMOS for a mid-supply threshold
xrstn rst latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; same as xsetn
xrstp rst latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; same as xsetp

* hold decision
* The latch is ratioed with no stacked devices. A NOR latch left its series node floating, and
* each reset kicked it 0.2 V above vdd until the next decision.
xqn1 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; reset pull-down, five times the strength of xqp2
xqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; latch inverter
xqp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1         ; weak latch pull-up, loses to xqn1
xqbn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; same as xqn1
xqbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; same as xqn2
xqbp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; same as xqp2

* drive outputs
xopn outp qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; drives a digital input of about 5 fF
xopp outp qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; twice the NMOS for a balanced edge
xonn outn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; same as xopn
xonp outn q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; same as xopp
.ends
