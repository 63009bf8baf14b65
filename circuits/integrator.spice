* passive switched-capacitor integrator
.subckt integrator top_p top_n int_p int_n share clear vdd vss

* buffer share control
xmsi_n share_b share vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; small input load for the bridge
xmsi_p share_b share vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; 2x NMOS for balanced edges
xmso_n share_on share_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; drives about 3 um of gate in two cells, 50 ps edges
xmso_p share_on share_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; 2x NMOS for balanced edges

* buffer clear control
xmci_n clear_b clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; same as share buffer
xmci_p clear_b clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; same as share buffer
xmco_n clear_on clear_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; same as share buffer
xmco_p clear_on clear_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; same as share buffer

* connect top plates to the integrator
xshare_p int_p top_p share_on share_off_p vdd vss boosted_switch wsw=0.5u   ; narrow, a wider switch takes more common-mode charge from the integrator each share
xshare_n int_n top_n share_on share_off_n vdd vss boosted_switch wsw=0.5u   ; matches xshare_p

* cancel share injection on the integrator side
* The dummies take the cell's off output, not share_b, so they switch with the main gate.
xmdum_p int_p share_off_p int_p vss sg13_lv_nmos w=0.25u l=0.13u ng=1   ; half of the 0.5 um share switch
xmdum_n int_n share_off_n int_n vss sg13_lv_nmos w=0.25u l=0.13u ng=1   ; half of the 0.5 um share switch

* equalize the integrator
xclear int_n int_p clear_on clear_off vdd vss boosted_switch wsw=0.5u   ; time constant about 11 ns at ss_cold on the extracted core, forced mode gives it 8 cycles

* integrate on 3.3 pF a side
xcint_p1 int_p vss cap_cmim w=23.4u l=23.4u   ; 825 fF unit, four a side for a common-centroid array
xcint_p2 int_p vss cap_cmim w=23.4u l=23.4u   ; 825 fF unit
xcint_p3 int_p vss cap_cmim w=23.4u l=23.4u   ; 825 fF unit
xcint_p4 int_p vss cap_cmim w=23.4u l=23.4u   ; 825 fF unit
xcint_n1 int_n vss cap_cmim w=23.4u l=23.4u   ; 825 fF unit
xcint_n2 int_n vss cap_cmim w=23.4u l=23.4u   ; 825 fF unit
xcint_n3 int_n vss cap_cmim w=23.4u l=23.4u   ; 825 fF unit
xcint_n4 int_n vss cap_cmim w=23.4u l=23.4u   ; 825 fF unit
.ends integrator

* bootstrapped NMOS switch
.subckt boosted_switch a b on off vdd vss wsw=1u

* switch the signal
xmsw b gate a vss sg13_lv_nmos w={wsw} l=0.13u ng=1   ; width set per instance

* store the boost
xcboost top bottom cap_cmim w=4.6u l=4.6u   ; 32 fF, boost 0.78 vdd on the extracted gate, 48 fF overstressed xmzp and the clear

* tie the bottom plate to both terminals
xmban1 bottom inner stack_a vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum, the stack cuts hold leakage into the grounded plate
xmban2 stack_a inner a vss sg13_lv_nmos w=0.15u l=0.13u ng=1        ; minimum, second device of the stack
xmbap bottom inner_b a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1         ; carries the plate above vdd - Vtn, 2x for PMOS mobility
xmbbn1 bottom inner stack_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; mirrors xmban1
xmbbn2 stack_b inner b vss sg13_lv_nmos w=0.15u l=0.13u ng=1        ; mirrors xmban2
xmbbp bottom inner_b b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1         ; mirrors xmbap

* tie the bottom plate to the lower terminal when the two lie far apart
* Start-up and forced mode join nodes up to 1.1 V apart. Linked to their midpoint, the plate
* would lift the gate 1.77 V above the lower one, so these paths pull it to the lower terminal.
xmxa1 bottom inner xa vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; link enable, minimum so that its channel charge barely kicks the plate
xmxa2 xa b a vss sg13_lv_nmos w=0.3u l=0.13u ng=1              ; on once b lies a threshold above a and outpulls xmbap; small, as its gate sits on a top plate
xmxb1 bottom inner xb vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; mirrors xmxa1
xmxb2 xb a b vss sg13_lv_nmos w=0.3u l=0.13u ng=1              ; mirrors xmxa2
xmbo bottom ground vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1        ; minimum, slow enough for the gate to follow the plate down

* recharge the top plate and pass it to the gate
xmtc top gate vdd top sg13_lv_pmos w=0.15u l=0.13u ng=1    ; minimum, 470 ns of off time to top up the boost
xmtg gate pass top top sg13_lv_pmos w=0.15u l=0.13u ng=1   ; minimum, charges the gate node in 0.1 to 0.2 ns
xmzv pass outer vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, holds xmtg off while idle
xmzn pass outer bottom vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum, ties xmtg gate to the plate up to vdd - Vtn
xmzp pass off bottom top sg13_lv_pmos w=0.15u l=0.13u ng=1     ; minimum, ties xmtg gate to the plate above vdd - Vtn

* pull the gate down
xmgc gate vdd gate_hold vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum cascode, little junction on the gate node
xmgn gate_hold off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; 2x cascode so the gate falls in under 100 ps
xmgp gate_hold off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; precharges the gate from vdd before the boost

* delay the control for the windows
xmd1s d1_n vdd vss vss sg13_lv_nmos w=0.15u l=3u ng=1     ; starving device, on-edge delay 0.3 to 0.7 ns
xmd1n on_d1n on d1_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum, keeps Miller kick off the slow node
xmd1p on_d1n on d1_p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1   ; minimum, keeps Miller kick off the slow node
xmd1r d1_p vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1     ; starving device, off-edge delay 0.4 to 1 ns
xcd1 on_d1n vss cap_cmim w=1.14u l=1.15u                  ; smallest MIM that meets the 1.30 um2 minimum area, load of the first tap
xmd2n on_d1 on_d1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum logic
xmd2p on_d1 on_d1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; minimum logic, 2x for PMOS
xmd3s d2_n vdd vss vss sg13_lv_nmos w=0.15u l=1u ng=1     ; starving device, second tap
xmd3n on_d2n on_d1 d2_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum, keeps Miller kick off the slow node
xmd3p on_d2n on_d1 d2_p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1   ; minimum, keeps Miller kick off the slow node
xmd3r d2_p vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1     ; starving device, holds the gate 0.2 to 0.3 ns after the plate is grounded
xmd4n on_d2 on_d2n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum logic
xmd4p on_d2 on_d2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; minimum logic, 2x for PMOS

* close the bottom-plate link last and open it first
* The bottom plate must never be grounded while linked, because that charge would come from the integrator.
xmin1 inner_b on_d1 inner_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; stacked NAND, 2x; late input on top keeps inner_m above ground
xmin2 inner_m on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; stacked NAND, 2x
xmip1 inner_b on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; minimum logic, 2x for PMOS
xmip2 inner_b on_d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; minimum logic, 2x for PMOS
xmiin inner inner_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; minimum logic
xmiip inner inner_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; minimum logic, 2x for PMOS

* ground the bottom plate only while the link is open
* The plate is grounded one gate after the link opens. Left floating until the first delay tap,
* the plate was kicked below ground by the links' channel charge (0.2 V at ff_hot with a 6.3 fF
* boost capacitor).
xmgr1 ground on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1          ; minimum logic
xmgr2 ground inner vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; minimum logic
xmgrp1 ground_m on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; stacked NOR, 2x
xmgrp2 ground inner ground_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; stacked NOR, 2x

* release the gate first and pull it down last
xmof1 off on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1          ; minimum logic
xmof2 off on_d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; minimum logic
xmofp1 off_m on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; stacked NOR, 2x
xmofp2 off on_d2 off_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; stacked NOR, 2x
xmoun outer off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; minimum logic
xmoup outer off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; minimum logic, 2x for PMOS
.ends boosted_switch
