.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met and their fixes
.. ----------------------------------------------------------------------------

=========================
majvref design failures
=========================

Each entry gives what failed, its cause and the fix. The figures come from
schematic runs at the corners named, made while designing with scratch
decks outside the project. Those runs were not kept, so only the sign-off
run of README.md section 1 stands for the finished design.

1. Divider current runaway above 50 C
=====================================

What failed
   With MN1 sized 0.6/10 um to raise the PTAT voltage, the divider current
   rose without bound above 50 C at tt, and VREF jumped to 1.14 V.

Cause
   MN1 entered strong inversion. The divider's loop gain is 1/(n + 1) with
   every device in weak inversion, but with MN1 in strong inversion it passes
   one and the only stable point is at the mirrors' limit.

Fix
   MN1 is 8/2 um, which keeps it in weak inversion up to ff_hot. The current
   is set by the width of MN2 and MN3 instead.

2. VREF strongly PTAT with a small output diode
===============================================

What failed
   With MP4 at 8/1 um, VREF rose by 98 mV from 0 to 70 C at tt (about
   1700 ppm/C).

Cause
   MP4 sat near moderate inversion, where its log term grows faster with the
   core current than the threshold difference falls.

Fix
   MP4 is two 550/0.5 um fingers (S = 2200), deep in weak inversion. VREF is
   then 0.59 V, not the 0.85 V first estimated.

3. Drift slope differs between process corners
==============================================

What failed
   No single S4 holds the drift under the 150 ppm/C allocation at both
   ss_cold and ff_hot. The slope at ss is 0.16 mV/K below the slope at ff.

Cause
   The kit's corners move more than the thresholds (the ff/ss current ratio
   is not constant over temperature), so the PTAT term of MP4 differs by
   corner.

Fix
   S4 is chosen so that ss_cold and ff_hot are balanced, at about 190 ppm/C
   each against the 200 ppm/C limit. The allocation is missed and this is
   recorded in the datasheet figures.

4. Keeper could not hold the entry charge
=========================================

What failed
   With a keeper holding buf_in at vref's level, test-mode entry still took
   0.22 to 0.33 pC from vref. vref dipped 93 to 112 mV and the pad needed
   56 us to settle at ss.

Cause
   Powering the buffer changes its input pair's channel charge, and that
   charge came from vref.

Fix
   buf_in is parked on a replica of VREF. The buffer powers up and settles
   on the replica, and vref is switched in after a delay made
   from a current source and a MOS capacitor.

5. Replica far above the real VREF
==================================

What failed
   The replica, sized for the first 0.85 V estimate, sat 180 to 230 mV above
   the real VREF at tt and ss_cold.

Cause
   Its diodes were 1 um long against MP4's 0.5 um.

Fix
   The replica is 320/0.5 um, which leaves 0 to 170 mV and at most 30 fC at
   switch-over.

6. Decoder shifted a wrong bit in simulation
============================================

What failed
   In the pad bench at ss, and in 9 of 60 mismatch runs of the tester, the
   key 8'hCA left test_en low. A shift stage took its neighbour's new bit.

Cause
   Two causes were found. The kit's cell netlists carry no junction areas,
   so ngspice's step control does not see the flip-flops' inner nodes and a
   step of about 1 ns across a clock edge resolved a slave latch before its
   clock had risen. A decoder-only run at ss with a 20 ps maximum step shifted
   the key in correctly. Separately, the 5 ns edges of test_clk exceed the
   flip-flops' 1.5 ns clock transition, and with mismatch a stage can open
   before its neighbour's master has closed.

Fix
   Every 5 ns edge of the key sources is written as 50 straight segments
   (tester/stimulus.py, benches/key.spice), so each corner is a breakpoint
   and the step stays at 100 ps through the edges. Synthesis puts a
   clkbuf_2 between test_clk and the flip-flops. A decoder-only run of 20
   mismatch samples at each of tt, ss 0 C, ss 27 C, ff 27 C and ff 70 C
   passed every sample with segmented edges and failed most without them.

7. Tester chose a code with test mode off
=========================================

What failed
   The runs above reported code 0 and a trim error under 6 % although the
   pad read 0 V at every code.

Cause
   The tester chose the code nearest the nominal without checking that the
   pad followed VREF at all.

Fix
   The tester refuses to choose when any pad reading lies more than 50 mV
   from the internal VREF, and the run then fails.
