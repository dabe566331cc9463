* ------------------------------------------------------------------------------
* majvref_mux.spice   VREF test switch with replica parking
* ------------------------------------------------------------------------------

.subckt majvref_mux vdd vss test_en vref buf_in

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XEN_P            test_en_b    test_en   vdd          vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ twice the nfet width for even edges
XEN_N            test_en_b    test_en   vss          vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

* ------------------------------------------------------------------------------
* Replica of VREF
* ------------------------------------------------------------------------------
* buf_in rests on a replica of VREF, not on vref. Powering the buffer moves
* about 0.3 pC of channel charge in its input pair, which the replica
* supplies, and vref is switched in only once the buffer has settled.
*
* The replica has MP4's channel length, so it tracks VREF over corners. At
* its higher current density it sits 0 to 170 mV above vref, which costs at
* most 30 fC at switch-over, returned by the core within 7 us at ss_cold.
* Long sources are series stacks because the models bin lengths only up to
* 20 um.
XREPLICA_SOURCE1 replica_mid  test_en_b vdd          vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ two in series give 0.19 to 0.53 uA
XREPLICA_SOURCE2 replica      test_en_b replica_mid  vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ second half of the source
XREPLICA         replica      vss       vss          replica sky130_fd_pr__pfet_01v8 w=320 l=0.5    ad=92.8   as=92.8   pd=640.58 ps=640.58  $ MP4's length, 0.19 to 0.53 uA

* ------------------------------------------------------------------------------
* Entry delay
* ------------------------------------------------------------------------------
* In test mode the stack has its gate at vss, like the buffer bias source, so
* the delay (22, 16 and 13 us at ss, tt and ff) tracks the buffer settling.
XDELAY_SOURCE1   delay_stack1 test_en_b vdd          vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ eight in series give 0.05 to 0.13 uA
XDELAY_SOURCE2   delay_stack2 test_en_b delay_stack1 vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE3   delay_stack3 test_en_b delay_stack2 vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE4   delay_stack4 test_en_b delay_stack3 vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE5   delay_stack5 test_en_b delay_stack4 vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE6   delay_stack6 test_en_b delay_stack5 vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE7   delay_stack7 test_en_b delay_stack6 vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_SOURCE8   ramp         test_en_b delay_stack7 vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ as XDELAY_SOURCE1
XDELAY_RESET     ramp         test_en_b vss          vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ empties the ramp within nanoseconds
XDELAY_CAP       vss          ramp      vss          vss     sky130_fd_pr__nfet_01v8 w=24   l=18   ad=6.96   as=6.96   pd=48.58  ps=48.58   $ about 3.6 pF of gate capacitance
* The ramp crosses the detector at only 0.02 to 0.04 V/us, and the long
* channel keeps its crowbar current under 1.3 uA.
XDETECT_P        ramp_b       ramp      vdd          vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long channel for low crowbar current
XDETECT_N        ramp_b       ramp      vss          vss     sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long channel for low crowbar current
XREADY_P         ready        ramp_b    vdd          vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ off in normal mode, longer for leakage
XREADY_N         ready        ramp_b    vss          vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

* ------------------------------------------------------------------------------
* Switch control
* ------------------------------------------------------------------------------
* test_en drives the NAND directly, so at exit vref is disconnected before
* the buffer loses its supply.
XNAND_P1         close_b      test_en   vdd          vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ minimum NAND
XNAND_P2         close_b      ready     vdd          vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ minimum NAND
XNAND_N1         close_b      test_en   nand_mid     vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ doubled for the series pair
XNAND_N2         nand_mid     ready     vss          vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ doubled for the series pair
XCLOSE_P         close        close_b   vdd          vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ off in normal mode, longer for leakage
XCLOSE_N         close        close_b   vss          vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
XPARK_N          replica      close_b   buf_in       vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPARK_P          replica      close     buf_in       vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPASS_N          vref         close     buf_in       vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection
XPASS_P          vref         close_b   buf_in       vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size for low injection

.ends majvref_mux
