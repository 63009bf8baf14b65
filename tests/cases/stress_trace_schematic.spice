* Sense cell for the stress tracing tests
.subckt sense inp inn outp outn clk vdd vss

* sense inputs
xinp xn inp tail vss sg13_lv_nmos w=2u l=0.2u ng=2
xinn xp inn tail vss sg13_lv_nmos w=2u l=0.2u ng=2
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* end dummies with open drains
xdml dl vss vss vss sg13_lv_nmos w=1u l=0.2u ng=1
xdmr dr vss vss vss sg13_lv_nmos w=1u l=0.2u ng=1

* regenerate
xlnp xn xp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlpp xp xn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* hold the tail
xkeep tail vdd vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* drive outputs
xbufp xn outp vdd vss buffer
xbufn xp outn vdd vss buffer wp={2 * 0.5u}
.ends sense

* two inverters
.subckt buffer in out vdd vss wp=1u
xn1 mid in vss vss sg13_lv_nmos w={wp / 2} l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn2 out mid vss vss sg13_lv_nmos w={wp / 2} l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends buffer
