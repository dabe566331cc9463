* ------------------------------------------------------------------------------
* majvref_buffer.spice   Power-gated test buffer from VREF to the pad
* ------------------------------------------------------------------------------

.subckt majvref_buffer vdd vss test_en in fb pad

* ------------------------------------------------------------------------------
* Enable and power gate
* ------------------------------------------------------------------------------
XEN_P         test_en_b test_en   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ twice the nfet width for even edges
XEN_N         test_en_b test_en   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device
XHEADER       vdd_amp   test_en_b vdd     vdd sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58   $ about 10 mV drop at 28 uA, hvt for off leakage

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The source has its gate on vss and runs only while vdd_amp is up, so the
* branch needs no start-up. Its current follows the supply (0.37, 0.67 and
* 1.05 uA at ss, tt and ff).
XBIAS_SOURCE  nbias     vss       vdd_amp vdd sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long channel sets the bias current
XBIAS_DIODE   nbias     nbias     vss     vss sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ mirror reference, length shared with tail and sink
XBIAS_CLAMP   nbias     test_en_b vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ holds tail and sink off in normal mode

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XTAIL         tail      nbias     vss     vss sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ half the bias current, tail node 0.28 V at ss
XPAIR_IN      stage1    in        tail    vss sky130_fd_pr__nfet_01v8     w=30   l=4    ad=8.7    as=8.7    pd=60.58  ps=60.58   $ 120 um2 per side for 0.45 mV offset sigma
XPAIR_FB      mirror    fb        tail    vss sky130_fd_pr__nfet_01v8     w=30   l=4    ad=8.7    as=8.7    pd=60.58  ps=60.58   $ matched to XPAIR_IN
XLOAD_DIODE   mirror    mirror    vdd_amp vdd sky130_fd_pr__pfet_01v8     w=40   l=7    ad=11.6   as=11.6   pd=80.58  ps=80.58   $ large area keeps load offset low, Vsg near 1 V at ss
XLOAD_MIRROR  stage1    mirror    vdd_amp vdd sky130_fd_pr__pfet_01v8     w=40   l=7    ad=11.6   as=11.6   pd=80.58  ps=80.58   $ matched to XLOAD_DIODE

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Keep the pad load under about 250 pF. Above that the phase margin at ff
* falls below 45 deg.
XOUT_P        pad       stage1    vdd_amp vdd sky130_fd_pr__pfet_01v8     w=80   l=0.5  ad=23.2   as=23.2   pd=160.58 ps=160.58  $ moderate inversion at 11 to 25 uA for the output pole
XOUT_N        pad       nbias     vss     vss sky130_fd_pr__nfet_01v8     w=40   l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58   $ 20 times the bias diode, 10 to 24 uA
XMILLER       stage1    pad                   sky130_fd_pr__cap_mim_m3_1  w=58   l=58                                            $ 6.7 pF for 60 deg at ff into 100 pF

* ------------------------------------------------------------------------------
* Normal-mode clamps
* ------------------------------------------------------------------------------
* Both stage nodes are tied to the pad rather than to a rail. The Miller
* capacitor then enters test mode discharged, and stage1 rides up with the
* pad, which lifts the pad most of the way to VREF within about 1 us instead
* of slewing from vss. It also keeps XOUT_P off for any pad voltage up to vdd.
* Entry draws up to 1.1 mA from vdd for about 0.2 us while the pad charges.
XCLAMP_STAGE1 stage1    test_en_b pad     vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ fast release at entry
XCLAMP_MIRROR mirror    test_en_b pad     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

.ends majvref_buffer
