* ------------------------------------------------------------------------------
* majvref_buffer.spice   Power-gated test buffer for VREF and VBOR
* ------------------------------------------------------------------------------

.subckt majvref_buffer vdd vss test_en in fb pad

* ------------------------------------------------------------------------------
* Enable and power gate
* ------------------------------------------------------------------------------
XEN_P         test_en_b   test_en   vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ twice the nfet width for even edges
XEN_N         test_en_b   test_en   vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device
XHEADER       vdd_amp     test_en_b vdd         vdd  sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58   $ about 10 mV drop at 28 uA, hvt for off leakage

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The source has its gate on vss and runs only while vdd_amp is up, so the
* branch needs no start-up. Its current follows the supply (0.37, 0.67 and
* 1.05 uA at ss, tt and ff).
XBIAS_SOURCE  nbias       vss       vdd_amp     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long channel sets the bias current
XBIAS_DIODE   nbias       nbias     vss         vss  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ mirror reference, length shared with tail and sinks
XBIAS_CLAMP   nbias       test_en_b vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ holds the sinks off in normal mode

* Load gate
* pbias also drives the cascodes. The diode runs in strong inversion and the
* cascodes in weak inversion, which leaves the folding nodes 0.27 to 0.44 V
* below vdd_amp, enough to keep the loads saturated.
XPBIAS_SINK   pbias       nbias     vss         vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ half the bias current, as the tail
XPBIAS_DIODE1 pbias       pbias     pbias_mid1  vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58   $ 5/5.5 of a load, so each load carries 1.1 times the tail
XPBIAS_DIODE2 pbias_mid1  pbias     pbias_mid2  vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58   $ as XPBIAS_DIODE1
XPBIAS_DIODE3 pbias_mid2  pbias     vdd_amp     vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58   $ as XPBIAS_DIODE1
* pbias is tied to the pad in normal mode, like stage1. The pad rests at vss
* before entry, so the loads and cascodes start fully on. Released from
* vdd_amp, the large load gates would take about 7 us at ss to reach their
* bias. A clamp to vss would instead let a pad driven high in normal mode
* leak through the cascodes and loads into the sinks.
XPBIAS_CLAMP  pbias       test_en_b pad         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* The pair's drains sit on the folding nodes, which barely move. A small
* pair keeps the input's charge small, which the test mux's replicas must
* move as buf_in falls onto them. A pair of 40/5 um with its body on its
* tail made the buffer drag its input below the fine replica while it
* slewed.
XTAIL         tail        nbias     vss         vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ half the bias current
XPAIR_IN      fold_in     in        tail        vss  sky130_fd_pr__nfet_01v8     w=20   l=2.5  ad=5.8    as=5.8    pd=40.58  ps=40.58   $ 50 um2 a side, wide for a low Vgs at 0.55 V
XPAIR_FB      fold_fb     fb        tail        vss  sky130_fd_pr__nfet_01v8     w=20   l=2.5  ad=5.8    as=5.8    pd=40.58  ps=40.58   $ matched to XPAIR_IN

* Loads
* Each load carries 1.1 times the tail current, so the pair cannot starve a
* folding node while it slews.
XLOAD_IN1     fold_in     pbias     load_in1    vdd  sky130_fd_pr__pfet_01v8     w=5.5  l=20   ad=1.595  as=1.595  pd=11.58  ps=11.58   $ 330 um2 a side at W/L 0.09 for a low offset
XLOAD_IN2     load_in1    pbias     load_in2    vdd  sky130_fd_pr__pfet_01v8     w=5.5  l=20   ad=1.595  as=1.595  pd=11.58  ps=11.58   $ as XLOAD_IN1
XLOAD_IN3     load_in2    pbias     vdd_amp     vdd  sky130_fd_pr__pfet_01v8     w=5.5  l=20   ad=1.595  as=1.595  pd=11.58  ps=11.58   $ as XLOAD_IN1
XLOAD_FB1     fold_fb     pbias     load_fb1    vdd  sky130_fd_pr__pfet_01v8     w=5.5  l=20   ad=1.595  as=1.595  pd=11.58  ps=11.58   $ matched to XLOAD_IN1
XLOAD_FB2     load_fb1    pbias     load_fb2    vdd  sky130_fd_pr__pfet_01v8     w=5.5  l=20   ad=1.595  as=1.595  pd=11.58  ps=11.58   $ as XLOAD_FB1
XLOAD_FB3     load_fb2    pbias     vdd_amp     vdd  sky130_fd_pr__pfet_01v8     w=5.5  l=20   ad=1.595  as=1.595  pd=11.58  ps=11.58   $ as XLOAD_FB1

* Cascodes and sinks
XCASCODE_IN   stage1      pbias     fold_in     vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58    $ weak inversion for a low folding-node impedance
XCASCODE_FB   mirror      pbias     fold_fb     vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58    $ matched to XCASCODE_IN
XSINK_DIODE1  mirror      mirror    mirror_mid  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=20   ad=0.435  as=0.435  pd=3.58   ps=3.58    $ 60 um2 a side, as more area costs phase margin at ff
XSINK_DIODE2  mirror_mid  mirror    vss         vss  sky130_fd_pr__nfet_01v8     w=1.5  l=20   ad=0.435  as=0.435  pd=3.58   ps=3.58    $ as XSINK_DIODE1
XSINK_OUT1    stage1      mirror    sink_mid    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=20   ad=0.435  as=0.435  pd=3.58   ps=3.58    $ matched to XSINK_DIODE1
XSINK_OUT2    sink_mid    mirror    vss         vss  sky130_fd_pr__nfet_01v8     w=1.5  l=20   ad=0.435  as=0.435  pd=3.58   ps=3.58    $ as XSINK_OUT1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Keep the pad load under about 250 pF. Above that the phase margin at ff
* falls below 45 deg.
XOUT_P        pad         stage1    vdd_amp     vdd  sky130_fd_pr__pfet_01v8     w=80   l=0.5  ad=23.2   as=23.2   pd=160.58 ps=160.58  $ moderate inversion at 11 to 25 uA for the output pole
XOUT_N        pad         nbias     vss         vss  sky130_fd_pr__nfet_01v8     w=40   l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58   $ 20 times the bias diode, 10 to 24 uA
XMILLER       stage1      pad                        sky130_fd_pr__cap_mim_m3_1  w=56   l=56                                             $ 6.3 pF, 60 deg at ff against slew rate at ss

* ------------------------------------------------------------------------------
* Normal-mode clamps
* ------------------------------------------------------------------------------
* stage1 is tied to the pad rather than to a rail. The Miller capacitor then
* enters test mode discharged, and stage1 rides up with the pad, which lifts
* the pad to about vdd less one PMOS threshold within 2 us instead of slewing
* from vss. It also keeps XOUT_P off for any pad voltage up to vdd.
XCLAMP_STAGE1 stage1      test_en_b pad         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ fast release at entry
* sink_mid is held at vss. Left floating between two off devices, it chatters
* by a few microvolts in ngspice while the supply ramps, and the pad bench then
* ran 9 and 16 times longer at tt and ff.
XCLAMP_SINK   sink_mid    test_en_b vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum device

.ends majvref_buffer
