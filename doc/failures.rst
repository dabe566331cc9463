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

8. Reset held low kept the kick on
==================================

What failed
   With rst_n held low until 2 ms after a 100 us ramp, VREF sat 17 % (tt)
   and 20 % (ss_cold) above its final value at 1.1 ms, and the IP drew 4.8
   and 1.9 uA.

Cause
   MN5 discharged the timer for as long as rst_n was low, so the kick stayed
   on for the whole reset.

Fix
   The timer is discharged only by a pulse on the falling edge of rst_n. MN5
   and MN7 are in series, MN7 driven by rst_late, a copy of rst_n whose fall
   is slowed by a weak pull-down and a MOS capacitor. A reset held low then
   leaves the timer to MP5, while a dip that pulls rst_n low still re-arms
   the kick. The startup bench runs a held-reset case at the default code and
   at code 0.

9. Supply current over the limit at the highest trim code
=========================================================

What failed
   At tt, code 15 drew 214 nA against the 200 nA limit, because the VREF
   branch grew from 8 to 19 mirror units.

Cause
   The trim legs were 1, 2, 4 and 8 whole units over a base of 4, a range of
   -4.1 % to +5.3 % about the default code, far wider than the corner spread
   of about 1.8 % each way at 27 C.

Fix
   The legs are 0.5, 1, 2 and 4 units (leg 0 is two units in series) over the
   same base, and the default code is 6. The range is -3.3 % to +3.0 %, the
   largest step 0.85 %, and code 15 draws 150 nA at tt.

10. Rejection check started from the nodeset
============================================

What failed
   The first version of the rejection bench's start-up transient used uic,
   and its settled supply current at ss_cold lay 11 % below the operating
   point, so a running core looked dead.

Cause
   With uic, ngspice starts the transient from the .nodeset values. The core
   began from an unphysical state (node b above vdd) and had not settled by
   2 ms.

Fix
   The transient runs without uic. Its own operating point is taken with the
   supply and reset ramps at 0 V, where every node is at 0 V, so it is still
   independent of the operating point that it checks. The two then agree
   within 0.02 % at ss_cold.

11. Smaller timer released the kick too early
=============================================

What failed
   With the timer capacitor cut from 0.13 pF to 35 fF to speed up start-up,
   VREF at ss_cold code 0 took 549 us to settle instead of 314 us, and the
   supply current 955 us.

Cause
   MP5 charges the timer from the kicked core current, so a small timer
   released the kick before MN3's gate node had settled. The divider then
   crept to its point on its own current.

Fix
   MN4 stays at 4/4 um (0.13 pF).

12. Lower core current left a slow divider
==========================================

What failed
   A core with MN1 at 12/2 um and MP4 at 2 x 215/0.5 um drew a third less
   (1.9 uA at ff_hot) and kept the drift at 162 ppm/C, but at ss_cold, with the 35 fF timer of entry 11, its supply
   current took 820 to 900 us to settle within 1 %.

Cause
   MN3's gate node time constant grows as the current falls, and at ss_cold
   the divider current was near 1 nA.

Fix
   MN1 is 16/2 um and MN2 and MN3 are each ten 106/2 um devices, which keeps
   the divider current near its earlier value while MN1 sits deeper in weak
   inversion. Start-up at ss_cold is then 600 us.

13. Drift of ss_cold and ff_hot could not both reach 180 ppm/C
==============================================================

What failed
   With MN1 at 8/2 um, no MP4 size brought both ss_cold and ff_hot under
   180 ppm/C. VREF changed by -7.0 mV from 0 to 70 C at ss_cold and by
   +6.4 mV at ff_hot.

Cause
   MN1 reached moderate inversion at the fast corners, so the divider's PTAT
   term differed between corners. The ss and ff slopes drew closer as MN1's
   current density fell (13.4 mV apart at 8 um, 11.3 mV at 16 um).

Fix
   MN1 is 16/2 um and MP4 was rebalanced, which gave 157 ppm/C at both
   ss_cold and ff_hot with MN2, MN3 and MP4 drawn as a few wide devices.
   Drawn in 26.5 um and 18.5 um fingers, which the tap rules need, the same
   core gave 186 ppm/C at ss_cold, because the models depend on the finger
   width. The schematic now lists every finger as drawn, MP4 was rebalanced
   to 34 fingers of 18.5/0.5 um, and the extracted core gives 173 ppm/C at
   ss_cold and 171 ppm/C at ff_hot. VREF is 0.598 V at tt, so the nominal
   was recorded again from the extracted typical run.

14. Reset release stepped the extracted VREF
============================================

What failed
   On the first extracted core, VREF at ss_cold fell by 8.6 mV (1.4 %) when
   rst_n was released after a held reset, and took 20 us to return, so the
   held-reset case missed its 1 % band.

Cause
   In the start-up row the metal2 track of the series node between MN5 and
   MN7 ran 0.2 um beside the vref track for most of the cell's width (6 fF).
   That node falls by the full supply when rst_n rises, and at ss_cold vref
   is a 10 Mohm node.

Fix
   The start-up row's tracks are in a fixed order with vdd between the reset
   nets and timer, a and vref. The coupling to the series node is gone,
   3.3 fF to rst_b remains, and the held-reset case then settles in 725 us
   at ss_cold.

15. Supply rejection at 100 Hz short of the 40 dB stretch row
=============================================================

What failed
   On the schematic the core gave 31.8 dB at ss_cold, 40.5 dB at tt and
   38.5 dB at ff_hot, measured with
   ``signoff sim signoff/majvref.toml psrr --corner CORNER --schematic --samples 0``.
   Rejection was about 40 dB at 1 Hz. At ss_cold it fell above a zero near
   40 Hz, while at ff_hot it stayed flat up to 1 kHz.

Cause
   VREF carries about two thirds of the residue of the mirror's VSG on
   node b, and MN2's drain sat on b. Its output
   conductance sets the flat part, which limits ff_hot. Its drain junction
   and gate overlap put a large capacitance from b to quiet nodes, and at
   ss_cold the divider loop raises b's impedance enough to turn that
   charge into the zero near 40 Hz. In scratch runs, zeroing MN2's drain
   areas lifted ss_cold to 35.5 dB, and an ideal cascode on MN2's drain
   gave 64.0 dB at ss_cold and 66.9 dB at tt. The mirror's own output
   conductance is no limit. ``make psrr-paths`` summed only two of the 34
   MP4 fingers and ten of the 40 MN2 fingers, so it printed path_mp3 as
   46.8 dB and path_b as 48.6 dB at ss_cold. It now counts every finger and
   prints 71.4 dB and 36.6 dB.

Fix
   None in the drawn core, which keeps 29.6 dB at ss_cold and misses the
   stretch row. The best attempt, on the schematic only, moves MN2's drain
   to a new node y under a native cascode, XMNC (nfet_03v3_nvt, 5/0.9 um)
   with its gate on a, with MN1 at 15.5/2 um. Two
   earlier sizings each broke a binding row. The first cascode was an lvt
   device (4/2 um) biased from c, a diode-connected lvt device (4/2 um)
   between MP1 and a, with the kick moved to c. With the kick left on a,
   c had no path and the core never started. The second used the native
   cascode with MN1 at 14/2 um, which put VREF back on the nominal but
   left too much PTAT voltage at ff_hot. A cascode costs start-up time in
   every sizing. MN2's drain capacitance on b used to draw extra mirror
   current while b rose after the kick, so the core approached its point
   from above. With b lightly loaded, the ss_cold current undershoots by
   about 15 % with the native cascode (by almost half with the lvt one)
   and creeps back while x settles. A scratch run with 1 pF
   from b to ground restored 690 us, but 0.3 pF already cut ss_cold to
   38.7 dB.

The schematic rows of each sizing are given below. Each was measured with
``signoff sim signoff/majvref.toml BENCH --corner CORNER --schematic --samples 0``,
the supply current at tt only and the other rows at tt, ss_cold and ff_hot.
The columns give the worst figure over the corners.

========================  =======  =====  ======  ========  ==========  ========  ========
Sizing                    ss_cold  tt     ff_hot  Code 15   Drift       Start-up  VREF, tt
                          (dB)     (dB)   (dB)    (nA)      (ppm/C)     (us)      (%)
========================  =======  =====  ======  ========  ==========  ========  ========
No cascode                31.8     40.5   38.5    148.6     173.3       591       0.00
lvt cascode, diode on c   59.8     64.2   66.3    126.1     177.9       1308      -0.97
Native cascode, MN1 14    55.6     61.1   60.2    148.5     235.3       819       0.00
Native cascode, MN1 15.5  55.2     61.2   60.5    134.4     180.2       878       -0.60
========================  =======  =====  ======  ========  ==========  ========  ========

The last sizing meets every row that was run, but its start-up at ss_cold
keeps only 12 % margin on the schematic, and the drawn core has added
about 135 us there before, which would likely break the start-up row. Its
VREF sits 0.60 % below the recorded nominal. The trim, pad, loop, leakage
and model rows were not run, and the native device was neither drawn nor
checked against its layout rules, so the cascode was not taken into the
core.

16. Gate capacitor on b too small to hold the mirror's VSG
==========================================================

What failed
   Ten pfet_01v8 devices of 20/20 um, gate on b and source, drain and well
   on vdd in the mirror's own well (4000 um2, about a quarter of the cell),
   gave 32.9 dB at ss_cold, 40.5 dB at tt and 38.5 dB at ff_hot with the psrr
   command of entry 15, against 31.8, 40.5 and 38.5 dB without them.

Cause
   The capacitor helps only where the charge path dominates. Holding b on
   vdd above a few hertz at ss_cold would take close to 1 nF, and scratch
   runs with an ideal capacitor from b to vdd gave 32.3 dB at 5 pF, 34.9 dB
   at 20 pF and 45.1 dB at 100 pF. At b's voltage the gate sits in weak
   inversion, and the devices behaved like roughly 8 pF, a quarter of their
   oxide capacitance. At
   ff_hot the rejection is set by MN2's output conductance and is flat to
   1 kHz, so no capacitor on b can lift it.

Fix
   None. The capacitor was removed. Supply current, drift and start-up were
   not run.

17. Longer channels moved rejection between corners
===================================================

What failed
   Three changes of length were measured with the psrr command of entry 15.
   Every pfet mirror unit on b at l=16 instead of l=8, trim legs and MP5
   included, changed no corner by more than 0.05 dB. MN2 and MN3 at l=4 with
   the same forty fingers gave 28.1 dB at ss_cold, 43.4 dB at tt and 43.6 dB
   at ff_hot. MN2 and MN3 at l=4 with eighty fingers each, which keeps S=530,
   gave 32.4, 43.5 and 41.0 dB.

Cause
   A longer MN2 cuts its output conductance, which lifts the flat part that
   limits tt and ff_hot. The charge path through MN2's drain stays with the
   same fingers and doubles with eighty, so ss_cold does not improve. The
   threshold of the lvt devices also moves with length. With forty fingers
   the core current at tt fell to 62 nA and VREF to 0.578 V (-3.4 %). With
   eighty it rose to 244 nA at the default code and VREF to 0.627 V
   (+4.9 %), which would break the supply current row. The mirror's output
   conductance is not in the dominant path, so its length does nothing.

Fix
   None. The lengths were restored. The cascode of entry 15 removes both
   paths of MN2's drain instead.

18. Model comparison stepped the code within one run
====================================================

What failed
   The first model bench switched the core from code 4 to code 11 at 2 ms
   and read VREF 0.3 ms later. At tt and 0 C the core's supply current then
   sat 3.5 % above the bias block's prediction, and it was still falling
   after 1 ms (19.90 nA at 2.3 ms, 19.66 nA at 3 ms).

Cause
   At 2.5 nA the divider's nodes recover slowly from the step that the
   switched legs couple onto node b, as they do at start-up.

Fix
   benches/model/core_compare.sp starts the core afresh for each code and
   temperature, and reads the last 100 us of a 2 ms transient, as the drift
   bench does.

19. Weak-inversion diode law left 3 mV of fit error
===================================================

What failed
   Fitted with eq. (10) as it stands, MP4's source-gate voltage was off by up
   to 3.1 mV at tt (70 C, the highest current), against 2 mV for the whole
   model.

Cause
   At the highest codes and at 70 C, MP4 carries up to 1.7 uA and reaches an
   inversion level near 1, where the logarithm of eq. (10) no longer holds.

Fix
   The model takes eq. (10) in its ACM form, F(i_f) in place of ln(i_f),
   with I_SQP fitted on a grid. The worst fit error fell to 0.77 mV at tt,
   and model_error_mv to 0.64 mV.

20. Line runs of the bias block at the wrong temperature
========================================================

What failed
   The bias block's runs at 1.62 V and 1.98 V both gave less current than
   the run at 1.8 V, so the fitted line coefficient was meaningless.

Cause
   ngspice's reset, needed after alterparam, returns the temperature to the
   header's .temp, so those runs were at 27 C, not at 30 C.

Fix
   benches/model/bias_block.sp sets the temperature after each reset.

21. Current check caught the trim-leg fault as a crash
======================================================

What failed
   With leg 2 one unit too wide, the model bench stopped at its current
   check (7.9 % off) instead of printing model_error_mv, and a bench that
   stops catches no fault.

Cause
   The check predicted the core's current at codes 4 and 11 with the binary
   K2 of the model, so a trim leg's error counted against the bias block.

Fix
   The core is also run at code 0, the base leg alone, and only that run is
   checked against the bias block. With the fault, the bench now prints
   model_error_mv = 6.9 mV at tt.

22. Key entry took most of the pad and trim CPU time
====================================================

What was tried
   The sign-off took 183 CPU-minutes against an aim of 90, most of it in the
   pad bench and the tester. Counting accepted time points showed that the
   key entry took about 4200 of the pad bench's 4670 points for each entry
   and 4080 of the tester's 5174. Each 5 ns key edge was written as 50
   segments. Every segment corner is a breakpoint, after which ngspice
   restarts at a tenth of the step, so each 100 ps segment cost about four
   steps. The edges were cut to 10 segments in the pad bench
   (benches/key.spice) and 20 in the tester (tester/procedure.py).

Result
   The CPU time below is user plus system time from
   ``/usr/bin/time -v signoff sim signoff/majvref.toml BENCH --corner CORNER
   --samples 0``, on the extracted core without mismatch. The same deck
   varied by up to 1.8 times from run to run on the shared host, so each
   pair was run back to back and the time points are given too.

   ========  =======  =============  =============  ===========  ===========
   Bench     Corner   CPU-s before   CPU-s after    Points       Points
                                                    before       after
   ========  =======  =============  =============  ===========  ===========
   pad       ss_cold  70.2           38.8           4670, 4656   1526, 1523
   pad       tt       85.2           48.8           4687, 4682   1522, 1520
   pad       ff_hot   78.8           42.8           4676, 4678   1547, 1548
   trim      ss_cold  62.0           34.8           5174         2817
   trim      tt       51.8           35.9           5183         2814
   trim      ff_hot   43.9           31.5           5186         2799
   ========  =======  =============  =============  ===========  ===========

   The figures moved as the next table shows (codes 6 and 0 for the pad).
   The tester chose the same code at every corner, and its readings at
   ss_cold and 27 C moved by at most 0.1 uV.

   ========  =======================  =======================  =============
   Corner    pad_error_mv             settle_us                trim_code,
                                                               trim_error_pct
   ========  =======================  =======================  =============
   ss_cold   0.2597, 0.2345 before    38.231, 48.476 before    10, 0.0504
             0.2592, 0.2364 after     38.268, 48.459 after     10, 0.0503
   tt        0.0871, 0.0914 before    22.909, 24.333 before    6, 0.0006
             0.0874, 0.0912 after     22.692, 23.866 after     6, 0.0006
   ff_hot    0.0580, 0.0549 before    14.389, 14.285 before    2, 0.2981
             0.0560, 0.0552 after     14.392, 14.320 after     2, 0.2981
   ========  =======================  =======================  =============

   The ss_cold trim figures are from ``--at temp=27``, the temperature of
   the sign-off row. At 0 C the tester refused before and after alike,
   because at code 2 the pad still moved by -0.368 mV across its read
   window. A run with a 50 ns maximum step at tt gave settle_us of 20.695 us
   and 21.209 us, so the shorter settling after the change lies nearer the
   reference.

Cause
   Fewer segments make longer steps through the edges, and the decoder then
   relies on ngspice's own step control. Decoder-only runs of 20 mismatch
   samples at each of tt, ss 0 C, ss 27 C, ff 27 C and ff 70 C, with the
   pad bench's options (trtol=1), shifted the key in on 100 of 100 runs
   with 10 segments, and 5 segments passed 60 of 60 at ss 0 C and at ff.
   With the tester's options (Gear, default trtol), 10 segments latched a
   wrong bit in 5 of 100 runs, all at ff, where the second stage took the
   first stage's new bit. The trapezoidal method at the default trtol
   failed 5 of 40 at ff and Gear at trtol=1 passed 40 of 40, so trtol
   decides. The tester with 20 segments passed 100 of 100, as did 50
   segments in 40 of 40 at ff. Plain 5 ns ramps failed 13 of 20 at ss 0 C.

Fix
   Ten segments in the pad bench and 20 in the tester are kept. With two
   mismatch samples at ss_cold the pad bench took 45.2 CPU-s a run against
   93.9 and the tester 35.8 against 56.6, with the same codes, pad errors
   within 0.004 mV and settling within 0.24 us.

23. Looser Newton tolerance moved the tester's readings
=======================================================

What was tried
   With the 10 and 20 segment edges in place, reltol was raised from the
   default 1e-3 to 2e-3 in both benches, which cuts the Newton iterations
   through the key edges. Two other options were run once on a scratch copy
   of the pad deck with ten segments at ss_cold: bypass=1 and Gear's
   method.

Result
   At ss_cold, measured as in entry 22, the pad bench took 35.6 CPU-s
   against 34.6 to 56.4 CPU-s in six runs of the deck without the change,
   with 1437 and 1431 points against 1526 and 1523. The tester took 28.1
   CPU-s against 34.1 to 43.3 in three runs, with 2670 points against 2817.
   The pad figures moved to 0.2644 and 0.2429 mV and to 38.179 and
   48.257 us. The tester chose code 10 at 27 C with a trimmed error of
   0.0490 % against 0.0503 %, but its readings moved by up to 0.028 mV and
   the drift at code 12 rose from 0.057 to 0.071 mV against the tester's
   0.1 mV limit. At 0 C the readings moved by up to 0.17 mV. bypass=1 moved
   the pad error from 0.26 mV to 1.48 mV, and Gear's method moved the
   settling at code 0 by 0.79 us.

Cause
   The key edges are set by breakpoints, so a looser tolerance saves
   mainly Newton iterations there, while it adds error to every slow
   analog node. The saving is 5 to 6 % of the time points and lies within
   the run-to-run spread.

Fix
   None of the three is kept. Errors of 0.03 mV in the readings would let
   the tester choose a different code near a tie and pass or fail its
   settling check on numerical error.

24. Second pad entry parsed the deck again
==========================================

What was tried
   The pad bench stepped from code 6 to code 0 with alterparam and reset,
   and reset parses the deck and the kit's models again. The four trim
   sources are now altered in place between the two runs.

Result
   The figures at ss_cold are identical to the last digit (0.2592 and
   0.2364 mV, 38.268 and 48.459 us), as are the time points. A scratch deck
   that only parses and solves the operating point took 1.8 CPU-s, and 2.8
   to 3.3 CPU-s with a reset and a second operating point, so about 1 to
   1.5 CPU-s a run is saved. Three alternating runs of
   ``signoff sim signoff/majvref.toml pad --corner ss_cold --samples 0``
   took 37.2, 51.3 and 34.6 CPU-s before and 47.6, 35.9 and 42.4 CPU-s
   after, so the saving is smaller than the run-to-run spread there.

Cause
   The parse is a small part of a run once the key edges are cheap.

Fix
   The in-place change is kept, because it saves a known 1 to 1.5 CPU-s a
   run and leaves the figures unchanged.

25. Native cascode at a size the kit does not bin
=================================================

What failed
   The cascode of entry 15, nfet_03v3_nvt at 5/0.9 um, is not a size that
   the kit's models bin: that device's bins stop at L = 0.5, 0.6 and
   0.8 um, so its figures came from a model outside its fit.

Cause
   The size was chosen for its gain without reading the bins.

Fix
   XMNC is 4/0.5 um, a binned size. On the schematic, before the layout,
   the psrr bench gave 50.5, 58.1 and 56.8 dB at 100 Hz and 34.7, 37.0 and
   37.1 dB for the least rejection from 10 Hz to 10 MHz at ss_cold, tt and
   ff_hot. These were scratch runs of
   ``signoff sim signoff/majvref.toml psrr --corner CORNER --schematic --samples 0``
   that were not kept.

26. Cascode gate on a lifted y above b
======================================

What failed
   With XMNC's gate on a, as in entry 15, the native device's VGS of about
   -0.4 to -0.6 V put its source y above its drain b at the binned size,
   so it could not act as a cascode.

Cause
   A native device conducts at zero VGS, so its source sits 0.4 to 0.6 V
   above its gate, and with the gate on a that is above b.

Fix
   The gate goes on vss. y then sits near 0.37 V, above MN2's saturation
   voltage at every corner. A gate on x, tried for line sensitivity
   (entry 31), did no better.

27. Divider capacitor and the start-up margin at ss_cold
=========================================================

What failed
   With b lightly loaded under the cascode, the core current undershot
   after the kick at ss_cold in scratch runs of the startup bench on an
   earlier start-up circuit (entry 15 gives about 15 % on the schematic).
   XCAX, a MIM capacitor of about 1 pF from x to a, was added to damp the
   divider: in those runs 0.7 to 1 pF removed the undershoot, and 0.3, 0.5
   and 2 pF started more slowly. A 0.5 pF capacitor from b to vdd, tried
   for wideband rejection (entry 30), stretched start-up at ss_cold to
   1057 us and was dropped. On the extraction of the final track orders
   (entry 32) with the 1 pF XCAX drawn, the startup bench gave 862 us at
   ss_cold, against the 850 us that leaves 15 % margin on the start-up
   row.

Cause
   The last percent of the core current sets the start-up time, and XCAX
   both slows it and damps its undershoot. Scratch copies of the ss_cold
   startup run with XCAX changed in the extracted netlist gave these worst
   times over the ramp and dip cases at codes 6 and 0 (the held-reset case
   stays near 730 us in every one):

   =====================  ==========
   XCAX                   Worst (us)
   =====================  ==========
   25 by 25 um, 1.3 pF    955
   22 by 22 um, 1.0 pF    862
   19 by 19 um, 0.75 pF   786
   16 by 16 um, 0.53 pF   724
   =====================  ==========

   Larger timer capacitors (MN4 at 4/5 and 5/5 um) and a weaker or
   stronger kick (MP6 at 0.42/6 and 0.42/3 um) moved the worst time by
   under 15 us. The core redrawn without XCAX took 848 us at code 6: the
   supply current fell 1.04 % below its final value at about 800 us and
   crept back, just outside the bench's 1 % band, while code 0 took
   581 us. With XCAX added back to that extraction at 10, 12, 14 and
   16 um a side, the ramp and dip cases took at most 623, 644, 668 and
   699 us, and the undershoot at code 0 was 0.62, 0.50, 0.38 and 0.26 %
   (0.73 and 0.60 % at code 6 for 10 and 12 um).

Fix
   XCAX is 14 by 14 um, about 0.4 pF, which keeps the undershoot near
   0.4 to 0.5 % and the start-up within 15 % margin.

28. A short reset pulse kicked the running core
===============================================

What failed
   A 10 us rst_n pulse at a steady supply moved VREF by 14.4 % at ss_cold
   on the extracted core.

Cause
   Every rst_n edge discharged the timer through a pulse circuit (rst_late,
   MP8, MN8A, MN8B and MN9), so the kick came on in a running core.

Fix
   The pulse circuit is gone. The timer is discharged through MN5 and MN7
   only while rst_n is low and the core has stopped, which a sense of the
   core current decides: MPR copies the mirror into run against MNR, a
   quarter of MN1. The first cut of the sense had no MNT. The kick lifts
   a, so with rst_n held low the copy of MN1 held run low during the kick,
   the timer was discharged as fast as it charged and the kick never
   ended. MNT opens the copy while the timer is low. The reset bench then
   gave 0.076, 0.094 and 0.105 % at ss_cold, tt and ff_hot, and the held
   reset and the 0.6 V dip of the startup bench still restart the core.

29. Reset edge beside b in the drawn core
=========================================

What failed
   With the reset bench of entry 28 on the first extraction, VREF moved by
   0.64 % at ss_cold.

Cause
   The rst_b gate track ran beside the b gate track above the start-up
   row, and each reset edge lifted b by about 5 mV.

Fix
   The trim lines, driven from outside, now lie between the reset tracks
   and b. The same bench gave 0.10 % at ss_cold.

30. Wideband rejection of the drawn core short of 30 dB
=======================================================

What failed
   On the extracted core the least rejection from 10 Hz to 10 MHz was
   22.9 dB at ss_cold with the first drawing of the cascode, against
   34.7 dB on the schematic (entry 25). The project's psrr_wideband row
   asks for at least 30 dB.

Cause
   Tracks of nets that follow vdd at high frequency (b, m0, timer and an
   off trim leg's drain) ran beside vref and the divider's gates, and the
   0.2 pF output filter is small against that coupling.

What was tried
   Each figure is the least rejection at ss_cold from scratch runs of the
   psrr bench on the extracted core, which were not kept.

   - Track orders that keep vref and the divider's gates away from those
     nets: 22.9 dB rose to 24.6 dB.
   - The filter at 28 by 28 um (1.6 pF) with vss shields: 29.4 dB.
   - Orders of the mirror rows' tracks: 31.5 dB at code 6, but 29.5 dB at
     code 15, where every on leg's drain is vref.
   - Free places beside vref in the mirror rows, then the cascode at
     W = 4 um: 30.1 dB. With the 1.6 pF filter the pad bench's settling
     rose to 95.8 us against its 100 us limit in 20 mismatch samples at
     ss_cold, and the tester refused dies, so the filter went back to
     10 by 10 um (0.2 pF) and the row fell to 27.0 dB.
   - A 0.5 pF capacitor from b to vdd: start-up at ss_cold took 1057 us.

Fix
   None meets the row without breaking the pad or start-up rows. The track
   orders of entry 32 then gave 28.1, 28.6 and 29.2 dB at ss_cold, tt and
   ff_hot in the CI run of commit e89b569, each least at code 6, at 16 kHz,
   160 kHz and 2.5 MHz. The row stays in signoff/pending with that figure.

31. Line sensitivity at ff_hot just above 2 mV/V
================================================

What failed
   The line bench gave 1.31, 1.27 and 2.10 mV/V at ss_cold, tt and ff_hot
   on the extracted core (1.92, 2.01 and 2.10 mV/V at codes 0, 6 and 15 at
   ff_hot), against the project's line_sensitivity row of at most
   2 mV/V.

What was tried
   Scratch runs of the line bench at ff_hot, not kept:

   - the native cascode at W = 10 um: 2.02 mV/V, and at W = 20 um:
     2.03 mV/V;
   - its gate on x instead of vss: 2.096 mV/V;
   - a 5 V native device, nfet_05v0_nvt at 10/0.9 um, gate on a:
     2.096 mV/V;
   - MP1 at 8/16 um: 4.27 mV/V, and at 3/6 um: 2.27 mV/V.

Cause
   Not isolated. The cascode's width and gate leave the figure within
   0.1 mV/V, so MN2's output conductance no longer sets it. The path bench
   was not rerun at ff_hot for the line figure.

Fix
   None. The row stays in signoff/pending with its best figure.

32. Trim-leg drains beside the divider's gates broke the tester
===============================================================

What failed
   With the track orders of entry 30, the tester refused all 20 mismatch
   samples at ss_cold and 27 C, because at codes 1 and 2 the pad still
   moved by 0.10 to 0.16 mV across its read window.

Cause
   The new orders put the trim legs' drains d0 to d3 beside a, x and y in
   the spine, the start-up row and the mirror rows. A leg's drain moves by
   about 1 V when the leg switches, and the extraction gave 21.9, 17.9,
   15.0 and 8.8 fF from a to d2, d1, d3 and d0, 9.5 fF from y to d0 and
   9.0 fF from x to d3. A scratch copy of the extraction without those
   capacitors passed the tester.

Fix
   The divider's gates get their own places: a, y and x sit between stop
   and vss in the spine, a's track below the start-up row lies at the end
   of the bundle beside vss, and in the mirror rows vss shields
   lie between a and every leg's drain. The extraction then gave at most
   1.2 fF from a to any leg's drain and none from x or y. With the trim
   lines beside the legs' drains in the spine and the start-up row, every
   leg's drain also moved away from b and timer, which an on leg carries
   into vref.

33. Tester step too short for the cascoded core at ss_cold
==========================================================

What failed
   After entry 32, the tester refused one die of 20 mismatch samples at
   ss_cold and 27 C, ``signoff sim signoff/majvref.toml trim --corner
   ss_cold --samples 20``: at code 8 the pad still moved by 0.104 mV across
   its read window, against the tester's 0.1 mV.

Cause
   A code change that turns legs off lets their drains rise to vdd, which
   pulls on b and the divider, and the tail grows with the number of legs
   turned off. Across the 20 dies the drift was about -0.035 mV at every
   odd code, where only leg 0 turns on, and +0.04, +0.08, +0.09 to +0.10
   and +0.07 to +0.08 mV at codes 2, 4, 8 and 12. Re-running that die's
   deck with longer steps gave 0.067 mV at 170 us and 0.045 mV at 190 us.

Fix
   The tester's step is 180 us, which adds 0.48 ms to each die's test. The
   same 20 dies then passed, the worst at 0.060 mV. The core's own settling
   after a code change is not a row of the specification, so no figure was
   eased.

34. Held reset kept the kick on at ss, 1.98 V and 0 C
=====================================================

What failed
   ``make crossings`` on commit 8bfb5b8 gave no start-up time for the
   held-reset case at ss_cold_high_vdd (ss, 1.98 V, 0 C) at codes 6 and 0:
   with rst_n held low, the timer stood at 0.58 V and the kick held the
   supply current at 2.7 uA. The locked corners and the other crossings
   started.

Cause
   MNT, gated by the timer, lets MNR's copy of MN1 back into run once the
   timer passes MNT's threshold, but MP6 conducts until the timer is within
   a PMOS threshold of vdd, so between the two the kick lifts a, the copy
   pulls run low, stop rises and MN5 and MN7 discharge the timer against
   MP5. At 1.98 V the gap between the two thresholds is widest.

Fix
   MPK, a PMOS of MP6's size with its gate on the timer, pulls run up for
   as long as the kick conducts, and MNR copies only a quarter of the kick.
   A scratch copy of the crossing's extracted netlist with MPK added then
   took 653 to 762 us over every case, and copies at tt, ss_cold and ff_hot
   took at most 185, 732 and 100 us. MPK is drawn in the start-up row, and
   the startup bench on the extraction then gave 656 to 758 us at the
   crossing and at most 733 us at ss_cold.

35. Trim pins on the supply cut the wideband rejection
======================================================

What failed
   With the trim and reset pins driven from vdd after its 10 ohm source,
   through 1 kohm, as the microcontroller drives them, the psrr bench on the
   extracted core of commit 04a20a1 gave a least rejection from 10 Hz to
   10 MHz of 20.62 dB at ss_cold (code 15, at 316 kHz), against 28.11 dB
   with the pins on quiet sources. The path from the pins alone peaked at
   -23.8 dB at 5 MHz.

Cause
   The trim tracks ran between the legs' drains as shields, with 12 to
   13 fF from each track to each neighbouring drain, and at code 15 every
   drain is vref. Scratch runs on copies of that extraction, with the
   capacitors from the trim tracks removed, left 27.6 dB at code 15 through
   the switches' own gates (w = 1 um), 28.8 dB with switches of
   w = 0.42 um, and 29.2 dB with the narrow switches' gates behind a 7 kHz
   RC filter, against 29.5 dB with quiet pins.

Fix
   The switches are 0.42 um wide and driven by majvref_trimdrive, whose
   second inverters sit on a rail filtered by six long pfet_01v8 in series
   and a 4.7 pF MOS capacitor. The pins stop at the drivers, at the top
   edge of the cell. Three drawings followed, each judged by the psrr bench
   on its extraction at codes 0, 6 and 15:

   - vss shields between the legs' drains, in the spine, the start-up row
     and the mirror rows: 27.54, 28.30 and 28.83 dB at ss_cold, tt and
     ff_hot, each least at code 6. Scratch runs that removed one coupling
     capacitor at a time at ss_cold and code 6 named b to vss (44 fF,
     +1.7 dB), leg 0's drain to vss (52 fF, +1.2 dB) and leg 3's drain to
     vss (82 fF, +0.7 dB). An off leg sits in triode with its channel on b,
     so a still neighbour of its drain loads b, and b's own neighbours must
     follow vdd.
   - Each leg's drain between tracks of its own inverted pin, which is vss
     while the leg is on and vdd while it is off, and b beside vdd in the
     mirror rows: 32.70, 30.48 and 28.98 dB at ss_cold for codes 0, 6 and
     15, 30.82 dB at tt and 31.97 dB at ff_hot. The last mirror row took b
     beside leg 0's inverted pin (14.3 fF), which is vss at code 15. Its
     fourteen tracks would need a row pitch that puts the middle row's
     diffusion 15.8 um from a tap (LU.3), so that row keeps twelve tracks
     with one vss shield between its two legs' drains.
   - b beside m0 and vdd at the top of every mirror row: 30.32, 31.63 and
     32.70 dB at ss_cold, tt and ff_hot (30.32 dB at code 15 at ss_cold).
     psrr_wideband is met at every corner with the pins on the supply. The
     track orders of entry 38 then left 30.29, 31.70 and 32.56 dB.

36. Pin drivers as controlled sources slowed the pad bench
==========================================================

What failed
   With the trim pins driven by voltage-controlled sources and rst_n by a
   behavioural source, both taking their level from vdd, one pad run at tt
   took over 7 minutes instead of 16 s, and 20 samples at ss_cold ran for
   20 minutes without finishing.

Cause
   A scratch copy of the deck cut to 0.3 ms finished in about 1 s with
   either kind of source alone, or without KLU, and did not finish in
   100 s with both under KLU, or with behavioural sources on all five pins.
   The cause inside ngspice was not isolated.

Fix
   Every pin is driven by two kit inverters of the logic's drive strength
   (benches/logic_output.spice) on a copy of vdd, which also keeps the
   logic's own current out of the supply current. The pad run at tt then
   took 20 s.

37. The rail filter is not visible to any row
=============================================

What failed
   The first planted fault for the trim drivers powered their second
   inverters from vdd instead of the filtered rail. On its extraction the
   least rejection at ss_cold fell only from 30.32 to 30.15 dB, so
   psrr_wideband still passed and no row caught it.

Cause
   With switches 0.42 um wide and the drains shielded, little of the
   switch gates' ripple reaches vref, so the rail filter buys about 0.2 dB
   at ss_cold.

Fix
   The filter stays, because its 0.2 dB is most of the 0.32 dB margin of
   psrr_wideband at ss_cold. The planted fault is a different slip in the
   trim drive, the second inverters taking the pins instead of the first
   inverters' outputs, which inverts the code and puts every on leg's drain
   beside its inverted pin at vdd: 16.5, 16.6 and 17.9 dB at ss_cold, tt and
   ff_hot, and 1.24 % on vref_typical at tt.

38. A timer beside b slowed the start-up past 1 ms
==================================================

What failed
   With the drawing of entry 35, the startup bench gave 1199 us at ss_cold
   (ramp and held-reset cases at codes 6 and 0) and the crossing with low
   passives 1221 us, against 1000 us. The first run of that drawing, before
   the reset nets were moved below b's bundle, had given 730 us.

Cause
   The timer track lay beside b in the start-up row's gate bundle and
   beside the b gate track in the mirror array (14.2 fF), and beside leg 3's
   inverted pin below the row (7.8 fF). All three rise with vdd during the
   ramp, so the timer stood at 0.67 V at the end of the ramp instead of
   0.42 V, the kick gave a third of its current and the core current settled
   at 1.15 ms. A scratch copy of the extraction with 9.2 fF added from rst_n
   to run, as the drawing before had it, started in 611 us, because run then
   stayed low through the ramp and the timer was held discharged.

Fix
   The timer lies between vss shields below the start-up row and beside
   vss above it, and at the bottom of the middle mirror row under a vdd
   track, which leaves 1.1 fF from b to the timer. The startup bench then
   gave 709 to 770 us at ss_cold, the dip case worst, and 684 to 770 us at
   the crossing with low passives.

39. Noise analysis lost the core's flicker noise
================================================

What failed
   ``make curves`` on commit 7459ea4 gave 4.1 uV rms from 0.1 to 10 Hz at
   ff_hot, against 9.0 uV rms on commit e89b569, and the core's own devices
   no longer led the noise at low frequency. MN1 alone gave 11.6 uV/rtHz at
   0.1 Hz before and 0.06 nV/rtHz after.

Cause
   The benches' copy of vdd for the pin drivers was a voltage-controlled
   voltage source. Scratch copies of the noise deck restored the old
   spectrum when the copy was a fixed source or a transconductance into
   1 ohm, and kept the wrong one with a behavioural source. The ac and
   transient results did not change between these forms, which the psrr and
   pad benches confirmed on the extraction.

Fix
   The copy of vdd in benches/pins.spice and in the tester's deck is a
   transconductance into 1 ohm. The noise bench at ff_hot then gave
   372 nV/rtHz at 100 Hz, as on commit e89b569, and the psrr bench at ss_cold
   and the pad bench at tt gave the same figures as before the change.

40. Narrow mirror units do not scale with their width
=====================================================

What failed
   The first majvref_borgen on the schematic gave VBOR at 1.272 V at tt
   against 1.186 V for twice VREF. Its mirror followed the plan: a base of
   four units and legs of a half to four units, each unit a quarter of the
   bias mirror's width (w = 1, l = 8). The VBOR branch drew 39 nA at code 6
   and would have drawn 64 nA at code 15, which puts the whole IP near
   201 nA at tt against 200 nA.

Cause
   In this kit a narrow pfet passes far more than its width's share in weak
   inversion. A sweep of single devices at the bias mirror's gate voltage
   gave 0.77 of a full unit's current for w = 1 and 0.73 to 0.78 for any
   width from 0.64 to 2 um (tt, 27 C). Current per gate area is then about
   three times a full unit's, so four narrow units carry three units of
   current.

Fix
   A small base leg, and the two finest legs as series stacks of four and
   two narrow units (a quarter and a half). With a base of one narrow unit
   the branch drew 13 nA at the default code 5 and 27 nA at code 15 (entry
   42 doubled the base).

41. VBOR bent down at the hot end
=================================

What failed
   With the base of one narrow unit and diodes of eight fingers, at MP4's
   current density, the drift bench on the schematic gave 196.7 ppm/C for
   VBOR at ss_cold and 182.4 ppm/C at ff_hot, against 164.5 and 145.3 for
   VREF. VBOR fell by 15 mV from 40 to 70 C at ff_hot while VREF rose by
   6 mV.

Cause
   A narrow unit's share of a full unit's current fell from 0.75 at 40 C to
   0.58 at 70 C at ff_hot, as the units leave weak inversion and the narrow
   device's edge conduction counts for less. The VBOR diodes' current density
   falls with it, and each of the two diodes loses its PTAT share.

Fix
   A higher density in the diodes tilts VBOR back. Six fingers a diode gave
   113.6 ppm/C at ss_cold and 113.0 ppm/C at ff_hot on the schematic (seven
   gave 158.3 and 144.4). The design as built, a base of two narrow units
   with eight fingers a diode (entry 42), keeps about 1.6 times MP4's density
   and gave 82.0 and 95.8 ppm/C.

42. VBOR settled late at code 0
===============================

What failed
   The startup bench on the first drawn core with VBOR (ss_cold) gave
   vbor_settle_us of 1296 us after the ramp and after the held reset, at
   code 0 of both trims, against 1 ms. VREF and the default codes were
   within 710 us.

Cause
   At code 0 the VBOR branch is its base leg alone, one narrow unit, about
   0.45 nA at ss_cold. It charges the filter, both diodes' wells and 143 fF
   of wiring on vbor to 1.15 V, about 0.45 pC.

Fix
   A base leg of two narrow units, with eight fingers a diode to keep the
   density of entry 41. The range then runs from 2 to about 6 narrow units
   and code 5 stays near its middle. The startup bench on the drawn core
   then gave 704 us for VBOR at code 0, and the idd bench on the schematic
   170.3 nA at tt with both trims at code 15.

43. VBOR switch gates on the filtered rail cost VREF rejection
==============================================================

What failed
   The psrr bench on the first drawn core with VBOR gave 29.78 dB of least
   rejection at ss_cold (code 6, 15.8 kHz), against 30 dB and against
   30.29 dB before VBOR.

Cause
   The inverters that drive the VBOR switch gates sat on the drivers'
   filtered rail, so an off leg's gate, and its drain beside it, stood still
   above the rail's corner. A still neighbour of an off leg's drain loads b
   through the leg's channel. Removing the 52.9 fF between bor_gate1 and
   bd1 from a copy of the extraction alone gave 0.52 dB.

Fix
   The VBOR drivers sit on vdd. An on switch's gate is at vss either way,
   and an off gate now follows vdd with its drain. The psrr bench on the
   drawn core then gave 30.65 dB at ss_cold, with VBOR's own rejection at
   100 Hz unchanged at 40.2 dB.

44. A gate load on vbor broke the noise analysis at ff_hot
==========================================================

What failed
   ``make curves`` on commit 5909766 gave 4.2 uV rms from 0.1 to 10 Hz at
   ff_hot, against 9.0 uV rms on commit 460d0ce, with a flat spectrum of
   1.3 uV/rtHz below 10 Hz. The mux's off pass and park pfets led the noise
   with 1.0 and 0.95 uV/rtHz at 0.1 Hz, against 1e-8 uV/rtHz on the
   earlier core, and MN1's flicker noise, 11.6 uV/rtHz there before, was
   gone. The schematic core gave the same.

Cause
   The benches loaded vbor with the comparator's input gate, an nfet_01v8
   of 4/1 um with its drain, source and body on vss. A copy of the ff_hot
   noise run without that device gave the earlier spectrum again, with MN1
   at 11.6 uV/rtHz. The device's own noise was small and positive, and the
   cause inside ngspice was not isolated.

Fix
   The comparator's gate is a 32 fF capacitor in every bench and in the
   tester, its capacitance at VBOR at tt. A copy of the ff_hot noise run
   with it gave MN1 at 11.6 uV/rtHz at 0.1 Hz again.


45. The entry replica lifted VREF by 29 mV at ss_cold
=====================================================

What failed
   The pad bench at ss_cold on commit b283c19, with a probe added on vref
   after entry, gave vref 29.2 mV above its level before the key once the
   switch closed, and 25 us to return. The old mux parked the buffer's
   input on one replica fed from a fixed 0.19 to 0.53 uA source.

Cause
   That replica sat 158 mV above vref at ss_cold and 6 mV below it at
   ff_hot, because its current is fixed while the core's varies by two
   orders of magnitude over corners and temperature. The buffer's input
   then gave about 0.36 pF of charge to vref's 2 pF at the switch. With the
   replica replaced by an ideal copy of vref, the excursion fell to 0.1 mV,
   and with a copy 50 mV above vref it was 9.1 mV. Closing the switch
   through an RC of 10 or 30 us, and tying the pair's body to its tail,
   left 16.2 and 8.9 mV for the same 158 mV.

Fix
   One more narrow unit of VBOR's mirror (rep, a new core port) feeds fine
   replicas of both outputs in the mux, diodes of the outputs' own kind at
   their own current densities, so they track the outputs over corners and
   temperature. A coarse source lifts them above their outputs while the
   buffer powers up, and a second delay lets the mirror unit bring them
   down before the switch closes. The excursion at ss_cold fell to 0.16 %
   of vref at the default code with the old buffer.

46. The rep track beside b moved both outputs
=============================================

What failed
   With rep drawn as the top track of the upper narrow mirror row, VREF's
   entry at the default code moved vref by 0.39 % and VBOR's by 5.3 %
   (old buffer), and vbor rose 5 mV at VREF's exit, while the schematic
   with rep added by hand moved vref by 0.02 %.

Cause
   The extraction gave 11.1 fF from rep to b, because the top track of a
   row lies beside the b gate track. rep swings by about 1 V when its
   steering switch turns on, and the kick on b moves every mirror leg.

Fix
   rep is the third track of the row, between bm00 and bm01, and the row's
   last track is bm02, which follows vdd beside b as the other series
   nodes do. The rep to b capacitance fell below the extraction's
   threshold, and VREF's excursion at the default code to 0.16 %.

47. A slewing buffer dragged its input below the fine replica
=============================================================

What failed
   With the first folded-cascode buffer, whose input pair of 40/5 um had
   its body on its tail, VREF's entry at ss_cold moved vref by 5.1 % at
   the default code. The fine replica fell from 0.81 V to 0.45 V, against
   its level of 0.59 V, before the switch closed. A coarse replica held
   near the output's level instead was too slow to lift the input at all.

Cause
   The fine replica fell 220 mV from the coarse level in a few
   microseconds, faster than the buffer could follow into 100 pF. The pad
   lagged, and the tail and body, held by the feedback side, pulled the
   weakly held input below the replica through the gate's capacitance.
   A diode at the output's current density is as slow as the core itself,
   so the coarse replica cannot sit near the output's level and also charge
   the buffer's input quickly.

Fix
   The pair's body is on vss and the pair is 20/2.5 um, which keeps the
   input's charge small. The mux keeps the coarse source on the fine node
   and the second delay 1.33 times the first. At ss_cold the excursions
   were then 0.14 % at the default code and 0.47 % at code 0 on vref and
   0.60 % on vbor, with the phase margin at 60.3 deg or more on both
   outputs at every corner.

48. A decoder flip-flop changed state between clock edges at ff_hot
===================================================================

What failed
   The pad bench at ff_hot gave a pad error of 620 mV, because test_sel
   rose to 1.49 V at 1.0447 ms, 38 us after the last clock edge, and the
   mux closed onto vbor while VREF was selected.

Cause
   The kit's cell netlists carry no junction areas, so a flip-flop's inner
   nodes have no capacitance, and a 10 us time step let the solver settle
   the slave latch in its other state. The same deck with a 5 us or 3 us
   maximum step kept test_sel within 0.1 mV of vss.

Fix
   The pad bench's maximum step was set to 5 us. In the CI run of commit
   4c2c314 the same flip came back at ff_hot in mismatch sample 1, at
   1.045 ms, with a 5 us step. A copy of that sample's deck kept test_sel
   within 0.01 mV of vss with 3 us and with 2 us, and with Gear's method at
   10 us and 5 us. The pad bench's maximum step is now 2 us, which took 4482
   time points for that sample's first run against about 3900 at 5 us.
   The tester keeps Gear's method at 10 us, and none of its 60 runs in
   that CI run lost the key or its mode.

49. A resumed run dropped the key's segment corners
===================================================

What failed
   The tester pauses its run after the last VREF reading and resumes it for
   VBOR. A copy of the VREF deck paused at 100 us and resumed then took 566
   time points to 200 us against 2091 without the pause (tt), with the key's
   clock edges stepped at 0.05, 0.15, 0.35, 0.75 and 1.5 ns instead of at
   every 0.25 ns segment corner. test_en stayed low after the key.

Cause
   ngspice 45 sets the least spacing of breakpoints to 5e-5 of the maximum
   step when a paused transient resumes, 0.5 ns with the tester's 10 us. The
   first run uses ten times delmin, 1e-15 s, so the key's corners are kept
   there and dropped after a pause.

Fix
   The tester's deck sets minbreak to 1e-10 of the maximum step, the value of
   the first run. The paused copy then gave the same 2091 time points and a
   pad within 2 nV of the run without the pause, and the tester's VREF
   readings with the pause matched the run before it within 0.02 uV at tt
   and ss_cold.

50. A controlled source on the trim pins stalled the supply ramp
================================================================

What failed
   The chosen VREF code is added to the tester's stepped trim levels by a
   source whose value is altered at the pause. As a VCVS (gain 0 or 1 on a
   5 ns ramp), the deck took 30212 Newton iterations and about 100 s to reach
   100 us at tt, against 785 iterations and 2.6 s with the fix below, and
   reported too many iterations without convergence.

Cause
   Not isolated. A VCVS of gain 1 stalled the ramp in the same way, so the
   gain of 0 is not the cause.

Fix
   A behavioural source adds the chosen level, v(trim_step) + v(chosen) *
   v(apply), where Vchosen is a DC source altered to 0 or 1 at the pause.
   The ramp then took 785 iterations again.
+
51. The VBOR half nearly doubled the tester's run
=================================================

What failed
   With the key edges in 20 even segments, the tester with its VBOR half
   took 6152 time points at tt against 3135 without it, and 88 to 101 CPU-s
   against 41 to 53 in runs on the shared host. The key 8'h95 alone took
   about 2000 points and 7200 Newton iterations, the 16 VBOR steps about
   1000 points and 3800 iterations.

What was tried
   Each was run on the extracted core at tt unless named, with the times
   from ngspice's rusage in runs side by side.

   * Ten even segments at trtol=1, with the run paused around each key to
     switch trtol: the first key took 1437 points and 18.1 s against 1956
     points and 20.4 s.
   * bypass=1 during the first key: 18.6 s against 24.3 s, with other time
     points than the run without it.
   * A 20 us maximum step: 5951 points against 6218, with VREF readings
     moved by up to 0.012 mV and VBOR readings by up to 0.017 mV at ss_cold,
     and no CPU time saved that the host's spread could show.
   * VBOR steps of 140 us instead of 180 us: 6175 points against 6235 at
     ss_cold.
   * Falling clock edges and data edges as plain ramps, with the data moved
     to a quarter period before the rising edge: in a decoder-only run at tt
     the second flip-flop took the first one's new bit on a falling edge.

Cause
   Every segment corner of a key edge is a breakpoint and costs about four
   time points, at three to four Newton iterations each, and each key has
   16 clock edges. Both edges of the clock need the short steps.

Fix
   Each key edge is cut into 0.25 ns segments from 30 % to 80 % of its
   swing, where the clock buffer and the flip-flops switch, and into one
   segment either side. The tester then took 5003 points and 19142 Newton
   iterations at tt against 3135 and 11570 for the VREF-only tester, and
   5039 points and 19572 iterations at ss_cold against 3141 and 11498, with
   VREF and VBOR readings unchanged within 0.05 uV. Decoder-only runs of 20
   mismatch samples at each of tt, ss 0 C, ss 27 C, ff 27 C and ff 70 C
   shifted both keys in on 100 of 100 runs, and plain ramps failed on 3 of 3
   samples at ss 0 C.

52. The folded cascode slewed at 10 mV/us
=========================================

What failed
   The first folded-cascode buffer, with its PMOS loads carrying less than
   the tail current, took 73 us to bring the pad within 3 mV of a 1.22 V
   input at ss_cold after entry.

Cause
   While the pair slewed, the input side's folding node collapsed, and the
   pad moved at about 10 mV/us.

Fix
   Each load carries 1.1 times the tail current, so neither folding node is
   starved. The load gates take about 7 us at ss to reach their bias from
   vdd, so pbias rests on the pad in normal mode and the loads start fully
   on. The same entry then took 40.7 us.

53. A bias clamp to vss let a driven pad leak
=============================================

What failed
   With pbias clamped to vss in normal mode, a pad driven from outside above
   1.1 V drew 30 to 180 nA at ff_hot into the unpowered buffer.

Cause
   With their gates at vss the cascodes and loads are on, so a pad above
   1.1 V leaks through them into the sinks.

Fix
   pbias is clamped to the pad, as stage1 is. The largest pad leakage with
   the pad forced from 0 V to vdd was then 84 pA at ff_hot, against 91 pA
   for the earlier buffer.

54. A floating sink node slowed the pad bench tenfold
=====================================================

What failed
   The pad bench took 446 s of CPU at tt and 732 s at ff_hot with the
   folded-cascode buffer, against 48 s and 45 s with the earlier buffer.

Cause
   In normal mode the node between the two series devices of the output
   sink floated between two devices that are off, and chattered by
   microvolts while the supply ramped, which held ngspice to short steps.

Fix
   A minimum nfet holds that node at vss in normal mode. The pad bench then
   took 42 s at ff_hot for one code.

55. VBOR's entry moved vbor by about 1 % at ss_cold in mismatch
===============================================================

What failed
   The pad bench at ss_cold with four mismatch samples moved vbor by up to
   1.20 % through its own entry (sample 2), against the aim of 1 %, and its
   pad settled in up to 92.3 us against the limit of 100 us. The nominal
   die gave 0.53 % and 78.0 us. In the CI run of commit 4c2c314, 20
   samples at ss_cold gave up to 2.12 % (sample 15) and 100.84 us
   (sample 13).

Cause
   At ss_cold the single rep unit carries about 0.55 nA, and the fine VBOR
   replica, two diodes in series under the buffer's input, falls with a
   time constant of about 22 us. At VBOR's entry the pad still holds VREF's
   level from the mode before, and slews up at about 21 mV/us, which drags
   the buffer's input and stalls the replica near 1.39 V for about 15 us.
   In sample 2 the replica was still 54 mV above vbor when the switch
   closed, and vbor took about a quarter of that.

What was tried
   Each was run on the extracted core at ss_cold, in a copy of the pad
   bench's sample 2.

   * An input pair of 10/2.5 um instead of 20/2.5 um: 0.55 % and 79.4 us,
     but the buffer's offset sigma rose from 0.90 to 1.14 mV (20 samples of
     the buffer alone at 0.59 V, worst 2.27 mV), against the pad error
     limit of 3 mV, so the pair stayed at 20/2.5 um.
   * A pair of 14/2.5 um: 0.77 % and 83.7 us.
   * A coarse replica held near the output's level, entry 47: too slow to
     charge the buffer's input at all.
   * A second delay of 1.25 times the one kept (its capacitor 60 instead of
     48 um wide), in copies of the CI run's samples 13, 15 and 16 of commit
     4c2c314 with a 2 us step: the excursion fell from 1.49, 2.10 and
     1.59 % to 0.95, 1.25 and 1.08 %, but VBOR's settling went from 100.7,
     91.4 and 93.9 us to 102.8, 89.7 and 94.7 us, because the switch closes
     later.

Fix
   None yet. More rep current, from further narrow units on b, would
   shorten the fine replica's settling in proportion, at about 5 us of
   start-up at ss_cold for each unit, but every track of the narrow rows
   is in use, and a row's end tracks lie beside b, as in entry 46.
   entry_disturbance and vbor_pad_settling stay listed in signoff/pending
   with their best figures.
