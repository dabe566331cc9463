* ------------------------------------------------------------------------------
* majvref_mux.spice   Test switch from vref or vbor, with replica parking
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* Three-input NAND, three-input NOR and inverter of minimum size
.subckt majvref_mux_nand3 vdd vss a b c y
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XN2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XN3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends majvref_mux_nand3

.subckt majvref_mux_nor3 vdd vss a b c y
XP1 y a m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 m1 b m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 m2 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends majvref_mux_nor3

.subckt majvref_mux_inverter vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends majvref_mux_inverter

.subckt majvref_mux vdd vss test_en test_sel vref vbor rep buf_in

* ------------------------------------------------------------------------------
* Enable and selection
* ------------------------------------------------------------------------------
XEN_P            test_en_b    test_en      vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ twice the nfet width for even edges
XEN_N            test_en_b    test_en      vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device
XSEL_P           sel_b        test_sel     vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ as XEN_P
XSEL_N           sel_b        test_sel     vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

* ------------------------------------------------------------------------------
* Replicas
* ------------------------------------------------------------------------------
* Each output has a replica node that buf_in rests on until the switch
* closes. Two sources feed it. A coarse source of 0.19 to 0.53 uA lifts it
* 0.1 to 0.35 V above its output while the buffer powers up and takes its
* input pair's channel charge. Then one narrow mirror unit of the core (rep)
* carries it alone, into diodes of the output's own kind at the output's own
* current density, so the node falls back to within a few millivolts of its
* output at every corner and temperature, and the switch moves almost no
* charge. A coarse replica held near the output's level would be as slow as
* the core itself (doc/failures.rst, entry 47).
XSTEER_REF       rep          steer_ref_b  replica_ref  vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ l=0.5 for low off leakage from the mirror
XSTEER_BOR       rep          steer_bor_b  replica_bor  vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSTEER_REF

* The VREF replica runs one narrow unit (0.77 of a mirror unit) through four
* fingers of MP4's, which carries 7 units at the default code through 34.
XFINE_REF        vss          vss          replica_ref  replica_ref  sky130_fd_pr__pfet_01v8 w=17.3 l=0.5  ad=5.017  as=5.017  pd=35.18  ps=35.18  m=4    $ MP4's density at the default code, own well
XCOARSE_REF_EN   coarse_ref1  ready        vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ off once the first delay has run
XCOARSE_REF1     coarse_ref2  test_en_b    coarse_ref1  vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ two in series give 0.19 to 0.53 uA
XCOARSE_REF2     replica_ref  test_en_b    coarse_ref2  vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ second half of the source

* The VBOR replica stacks two diodes, each in its own well on its source, of
* VBOR's fingers at VBOR's density at its default code (3.4 narrow units
* through eight fingers).
XFINE_BOR_UPPER  bor_mid      bor_mid      replica_bor  replica_bor  sky130_fd_pr__pfet_01v8 w=21.9 l=0.5  ad=6.351  as=6.351  pd=44.38  ps=44.38  m=2    $ VBOR's density at its default code, own well
XFINE_BOR_LOWER  vss          vss          bor_mid      bor_mid      sky130_fd_pr__pfet_01v8 w=21.9 l=0.5  ad=6.351  as=6.351  pd=44.38  ps=44.38  m=2    $ as XFINE_BOR_UPPER
XCOARSE_BOR_EN   coarse_bor1  ready        vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XCOARSE_REF_EN
XCOARSE_BOR1     coarse_bor2  test_en_b    coarse_bor1  vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XCOARSE_REF1
XCOARSE_BOR2     replica_bor  test_en_b    coarse_bor2  vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XCOARSE_REF2

* Steering, on in test mode for the selected output only
XSTR_P1          steer_ref_b  test_en      vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ off in normal mode, longer for leakage
XSTR_P2          steer_ref_b  sel_b        vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSTR_P1
XSTR_N1          steer_ref_b  test_en      steer_ref_m  vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum NAND
XSTR_N2          steer_ref_m  sel_b        vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum NAND
XSTB_P1          steer_bor_b  test_en      vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSTR_P1
XSTB_P2          steer_bor_b  test_sel     vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSTR_P1
XSTB_N1          steer_bor_b  test_en      steer_bor_m  vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum NAND
XSTB_N2          steer_bor_m  test_sel     vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum NAND

* ------------------------------------------------------------------------------
* Entry delays
* ------------------------------------------------------------------------------
* Two ramps of the same kind in turn. The first (22, 16 and 13 us at ss, tt
* and ff) has its sources' gates at vss in test mode, like the buffer bias
* source, so it tracks the buffer's settling, and ends the coarse sources.
* The second, on a larger capacitor, gives the mirror unit time to bring the
* replica down to its output before the switch closes.
XDELAY_SOURCE1   delay_stack1 test_en_b    vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ eight in series give 0.05 to 0.13 uA
XDELAY_SOURCE2   delay_stack2 test_en_b    delay_stack1 vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE3   delay_stack3 test_en_b    delay_stack2 vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE4   delay_stack4 test_en_b    delay_stack3 vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE5   delay_stack5 test_en_b    delay_stack4 vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE6   delay_stack6 test_en_b    delay_stack5 vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE7   delay_stack7 test_en_b    delay_stack6 vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE8   ramp         test_en_b    delay_stack7 vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_RESET     ramp         test_en_b    vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ empties the ramp within nanoseconds
XDELAY_CAP       vss          ramp         vss          vss          sky130_fd_pr__nfet_01v8 w=24   l=18   ad=6.96   as=6.96   pd=48.58  ps=48.58   $ about 3.6 pF of gate capacitance
* The ramp crosses the detector at only 0.02 to 0.04 V/us, and the long
* channel keeps its crowbar current under 1.3 uA.
XDETECT_P        ramp_b       ramp         vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long channel for low crowbar current
XDETECT_N        ramp_b       ramp         vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long channel for low crowbar current
XREADY_P         ready        ramp_b       vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ off in normal mode, longer for leakage
XREADY_N         ready        ramp_b       vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

XSETTLE_SOURCE1  settle_stack1 ramp_b      vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ starts when the first ramp ends
XSETTLE_SOURCE2  settle_stack2 ramp_b      settle_stack1 vdd         sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSETTLE_SOURCE1
XSETTLE_SOURCE3  settle_stack3 ramp_b      settle_stack2 vdd         sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSETTLE_SOURCE1
XSETTLE_SOURCE4  settle_stack4 ramp_b      settle_stack3 vdd         sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSETTLE_SOURCE1
XSETTLE_SOURCE5  settle_stack5 ramp_b      settle_stack4 vdd         sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSETTLE_SOURCE1
XSETTLE_SOURCE6  settle_stack6 ramp_b      settle_stack5 vdd         sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSETTLE_SOURCE1
XSETTLE_SOURCE7  settle_stack7 ramp_b      settle_stack6 vdd         sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSETTLE_SOURCE1
XSETTLE_SOURCE8  settle       ramp_b       settle_stack7 vdd         sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XSETTLE_SOURCE1
XSETTLE_RESET    settle       test_en_b    vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ empties the ramp within nanoseconds
XSETTLE_CAP      vss          settle       vss          vss          sky130_fd_pr__nfet_01v8 w=48   l=18   ad=13.92  as=13.92  pd=96.58  ps=96.58   $ twice the first ramp's capacitance
XSETTLED_P       settle_b     settle       vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long channel for low crowbar current
XSETTLED_N       settle_b     settle       vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long channel for low crowbar current
XSETTLED_P2      settled      settle_b     vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ off in normal mode, longer for leakage
XSETTLED_N2      settled      settle_b     vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

* ------------------------------------------------------------------------------
* Switch control
* ------------------------------------------------------------------------------
* test_en drives the NAND directly, so at exit the output is disconnected
* before the buffer loses its supply. close_late follows close by two gate
* delays. A pass switch closes only when both are high and a park switch only
* when both are low, so the output and its replica are never joined.
XNAND_P1         close_b      test_en      vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ minimum NAND
XNAND_P2         close_b      settled      vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ minimum NAND
XNAND_N1         close_b      test_en      nand_mid     vss          sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ doubled for the series pair
XNAND_N2         nand_mid     settled      vss          vss          sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ doubled for the series pair
XCLOSE_P         close        close_b      vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ off in normal mode, longer for leakage
XCLOSE_N         close        close_b      vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device
XLATE1_P         late_b       close        vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ slow on purpose, a few ns
XLATE1_N         late_b       close        vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ slow on purpose, a few ns
XLATE2_P         close_late   late_b       vdd          vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ slow on purpose, a few ns
XLATE2_N         close_late   late_b       vss          vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ slow on purpose, a few ns

* A pass switch closes when close, close_late and its selection are high, and
* a park switch when close and close_late are low and its output is selected.
XPASS_REF_GATE   vdd vss close close_late sel_b    pass_ref_b  majvref_mux_nand3
XPASS_REF_INV    vdd vss pass_ref_b  pass_ref                  majvref_mux_inverter
XPASS_BOR_GATE   vdd vss close close_late test_sel pass_bor_b  majvref_mux_nand3
XPASS_BOR_INV    vdd vss pass_bor_b  pass_bor                  majvref_mux_inverter
XPARK_REF_GATE   vdd vss close close_late test_sel park_ref    majvref_mux_nor3
XPARK_REF_INV    vdd vss park_ref    park_ref_b                majvref_mux_inverter
XPARK_BOR_GATE   vdd vss close close_late sel_b    park_bor    majvref_mux_nor3
XPARK_BOR_INV    vdd vss park_bor    park_bor_b                majvref_mux_inverter

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
XPARK_REF_N      replica_ref  park_ref     buf_in       vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPARK_REF_P      replica_ref  park_ref_b   buf_in       vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPARK_BOR_N      replica_bor  park_bor     buf_in       vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPARK_BOR_P      replica_bor  park_bor_b   buf_in       vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPASS_REF_N      vref         pass_ref     buf_in       vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPASS_REF_P      vref         pass_ref_b   buf_in       vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPASS_BOR_N      vbor         pass_bor     buf_in       vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPASS_BOR_P      vbor         pass_bor_b   buf_in       vdd          sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection

.ends majvref_mux
