.. ----------------------------------------------------------------------------
.. design_review.rst   Plan review findings and their cover
.. ----------------------------------------------------------------------------

=====================
majvref design review
=====================

1. Scope
========

The plan was reviewed once before design work. Each finding is a concrete
case worked through the plan at its worst corner, with real loads. Every
number in the failing cases is a hand estimate from the review, and the bench
in the last column is what now checks the design against it. No limit was
changed as a result.

2. Findings
===========

The table lists each finding, its severity, the change made and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up timer left uncharged: the kick keeps 1 to 7 uA flowing into
       the divider and VREF settles 70 to 90 mV high. A start-up time judged
       against its own end value still passes.
     - Serious
     - settle_us is the later of VREF entering 1 % of its end value for good
       and the kick falling below 1 % of the divider current. A kick that
       never releases gives no value. The same fault is declared against the
       supply current too.
     - startup and idd benches, planted fault timer_never_charges (two
       entries)
   * - 2
     - Buffer input parked at vss: entry takes Cin*VREF (0.1 to 0.5 pC) from
       vref, which only the 4 to 5 nA VREF branch returns at ss_cold. vref is
       held low for 60 to 150 us and the pad misses 100 us.
     - Serious
     - buf_in is precharged from a replica of VREF while the buffer powers up,
       and the mux closes onto vref only after a delay made from a current
       source and a MOS capacitor. The pad is judged against VREF sampled
       before entry.
     - pad bench, 20 mismatch samples at every corner
   * - 3
     - MP4's well on vdd: VREF rises by about 0.18 V and follows the supply by
       (n - 1)/n, giving 15 to 17 dB of rejection.
     - Serious
     - MP4 sits in its own n-well tied to vref. Its well capacitance is part
       of the filter.
     - psrr bench at every corner, and LVS once the core is drawn
   * - 4
     - Supply dip to 0.6 V for 50 us: the timer stays near 1 V, the kick
       stays off and the core takes about 0.3 s to restart.
     - Moderate
     - MN5 discharges the timer while rst_n is low.
     - startup bench, dip case
   * - 5
     - Start-up budget without the divider's own settling: MN3's gate node
       has a time constant near 22.5 us times (L/1 um) squared at ss_cold.
     - Moderate
     - MN2 and MN3 are 2 um long. The budget is the ramp plus the longer of
       Cf*VREF/(K2*I) and 2.8 time constants of that node.
     - startup bench at ss_cold
   * - 6
     - A 100 ppm/C drift allocation with MP4 near moderate inversion cannot
       be reached at the worst corner.
     - Moderate
     - The allocation is 150 ppm/C and the limit stays 200 ppm/C. S4 and the
       PTAT ratio were chosen from drift runs at ss_cold and ff_hot together.
       MP4 ends deep in weak inversion, which puts VREF near 0.59 V.
     - drift bench at every corner
   * - 7
     - The exponential form of the rejection formula gives hundreds of dB
       and so no budget. The real limits are gm4*rds3 of the MP3 legs and
       node B's residue 2/(1 + 2*gmP2*rdsN2).
     - Moderate
     - Each path is budgeted at 46 dB. The psrr bench prints both products at
       its operating point, with the core current.
     - psrr bench at every corner

3. Other notes
==============

The locked configuration of kind models runs no DRC, LVS or extraction. The
drawn core gets its own configuration of kind analog when it is laid out.
