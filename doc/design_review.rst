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

3. Second plan review
=====================

A second reading of the plan against the specification found three more
cases. Each held for the plan as it stood and was confirmed on the first
landed circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Supply current and start-up judged at the default code only. The VREF
       branch grows with the code, so code 15 drew 214 nA at tt, and code 0
       (a cleared trim register) gives the weakest branch at ss_cold.
     - Serious
     - Trim legs in half units, so code 15 draws 150 nA. The idd bench runs
       codes 0, 6 and 15, and the startup and pad benches run the default
       code and code 0.
     - idd bench at tt, startup bench at every corner, pad bench on every
       sample
   * - 9
     - The start-up kick stays on while rst_n is low, so a reset released
       1 ms after the supply leaves VREF 17 to 20 % high.
     - Serious
     - The timer is re-armed only by a pulse on the falling edge of rst_n.
       Since replaced by the re-arm of finding 17, which a held reset cannot
       hold either.
     - startup bench, held-reset case (rst_n low until 2.1 ms)
   * - 10
     - The rejection bench takes its figure from an operating point steered
       by a nodeset, which a dead core passes, because its filter holds
       VREF.
     - Serious
     - psrr_db is printed only when the operating point agrees within 2 %
       in VREF and supply current with a start-up transient from a 0 V
       supply.
     - psrr bench at every corner

4. Review of the first landed circuit
=====================================

The first landed circuit was simulated at the locked corners, at sf and fs
and at the crossings. Each repair below is kept as a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - rst_n held low kept the kick on (case 9 above, measured).
     - Serious
     - Falling-edge re-arm of the timer. The settle time comes from VREF,
       the supply current and the timer node, with no device probe, so the
       bench also runs on the extracted core.
     - startup bench, held-reset case, and the planted fault
       timer_never_charges
   * - 12
     - Supply current over 200 nA at code 15 (case 8 above, measured).
     - Serious
     - Half-unit trim legs, default code 6.
     - idd bench at codes 0, 6 and 15
   * - 13
     - Rejection read from an unchecked operating point (case 10 above).
     - Serious
     - Start-up check in the deck. The path products moved to make
       psrr-paths, which runs on the schematic only.
     - psrr bench at every corner
   * - 14
     - Start-up figure read through device probes, which an extracted
       netlist renumbers.
     - Serious
     - Node voltages and the supply current only.
     - startup bench on the extracted core
   * - 15
     - Trim range off centre: ff picked codes 1 and 2 of 0 to 15, and the
       skewed corners sf and fs lie at +14 % and -14 %.
     - Moderate
     - Range re-centred on the locked corners (the 20 samples chose codes 9
       to 12 at ss_cold and 2 to 4 at ff_hot). The skewed corners are recorded and listed, because a
       current trim moves VREF only by n*VT*ln(K2).
     - trim bench on every sample, make crossings at sf and fs
   * - 16
     - Supply current of 8 nA to 3.4 uA over the locked corners.
     - Moderate
     - MN1 deeper in weak inversion with MP4 rebalanced. ff_hot falls to
       2.8 uA at the default code without cost to any locked row.
     - idd bench at every corner, recorded in the README

5. Review of the work beyond the specification
==============================================

The plan for the cascoded divider and the brown-out output was reviewed by
working cases through it with single-device operating points, and by
simulating the landed extracted core at the corners, at sf and fs and at the
crossings. Findings 17, 18 and 20 to 24 are findings 1 to 7 of section 4 of
the majvref plan review, in that order; finding 19 came from the extracted core
of this work. Findings 21 and 22 were closed with the brown-out output, and findings
20, 23 and 24 with its test path.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A 10 us rst_n pulse at a steady supply discharged the timer, so the
       kick lifted VREF by 14.4 % at ss_cold (282 us to return within 1 %),
       11.6 % at tt and 5.4 % at ff_hot.
     - Serious
     - The timer is discharged only while rst_n is low and a current sense
       reports the core stopped. One mirror unit's worth of pull-up on b
       against a unit copied from MN1 holds run high in a running core. In a
       dip the mirror collapses while a holds its charge, so run falls and
       the timer is discharged. The copy is opened while the timer is low,
       and a PMOS of the kick's size pulls run up while the kick conducts,
       because the kick lifts a (failures entries 28 and 34).
     - reset bench (reset_disturbance, 1, 10 and 200 us pulses at codes 0,
       6 and 15), startup bench dip and held-reset cases, every corner
   * - 18
     - The recorded native cascode, nfet_03v3_nvt at 5/0.9 um, is not a size
       that the kit's models bin, and its start-up left 12 % margin on the
       schematic before extraction.
     - Serious
     - nfet_03v3_nvt at 4/0.5 um, a binned size, with its gate on vss so
       that MN2's drain sits near 0.37 V. A 0.4 pF MIM capacitor from x
       to a holds the core current's undershoot after the kick to about
       0.5 % at ss_cold; 1 pF slowed start-up to 862 us (failures entry
       27). Drawn, DRC clean and LVS matched.
     - startup and psrr benches on the extracted core, planted fault
       cascode_gate_on_drain
   * - 19
     - With the cascode, the extracted core kept 23 to 27 dB from 10 kHz to
       10 MHz, because trim-leg drains and b followed vdd beside vref's
       tracks and straps.
     - Moderate
     - Track and strap orders keep vref, the divider's gates and every leg's
       drain apart from the nets that follow vdd, with vss shields in the
       mirror rows. A 1.6 pF filter reached 30.1 dB but broke the pad's
       settling margin and the tester, so the filter stays at 0.2 pF and
       psrr_wideband stays in signoff/pending with its best figure
       (failures entries 30 and 32).
     - psrr bench (psrr_wideband) at codes 0, 6 and 15, every corner
   * - 20
     - The test buffer's diode load leaves the feedback device in triode
       above about 1.05 V at 1.62 V and ss_cold, so it cannot follow VBOR.
     - Serious
     - The first stage is a folded cascode. An NMOS pair of 20/2.5 um
       feeds PMOS current-source loads whose drains sit 0.22 to 0.35 V
       below the buffer's supply, through PMOS cascodes into an NMOS
       mirror. The pair is small so that the mux's replicas can move its
       input quickly (doc/failures.rst, entry 47).
     - loop bench on both outputs (buffer_phase_margin), pad bench
       (pad_error, vbor_pad_error, pad_settling, vbor_pad_settling), every
       corner
   * - 21
     - NMOS trim switches on a node near 1.2 V pass under a picoampere at
       1.62 V and ss_cold, which leaves the VBOR trim dead.
     - Serious
     - pfet_01v8 switches of 1/0.5 um on the legs' drains, each gate driven
       by an inverter on vdd from its trimb pin. The drop across leg 3's
       switch at code 15 was 5.8 mV at ff_hot and 1.98 V. At 1.50 V and
       code 5 the on legs kept 271 mV at ff_hot and 294 mV at ss_cold, with
       at most 2.6 mV across a switch, and at code 15 and ff_hot 216 mV
       (schematic runs of the vref bench with probes on the legs' drains,
       commit b450059).
     - line bench (vbor_low_supply, 0.083 % at worst), model bench
       (model_vbor, VBOR codes 5 and 14, 3.01 mV at worst), every corner, CI
       run of commit 1d79eff
   * - 22
     - The VBOR branch was budgeted at half its current, which would put
       both trims at code 15 at 197 nA against 200 nA.
     - Serious
     - A narrow unit carries 0.77 of a full unit's current in this kit, not
       a quarter, so the mirror is a base of two narrow units and legs of
       four and two narrow units in series, one and two, and each diode is
       eight of MP4's fingers (failures entries 40 to 42).
     - idd bench at the lowest, default and highest codes of both trims
       (supply_current): 170.3 nA at tt with both at code 15 in the CI run
       of commit 1d79eff
   * - 23
     - Entering test mode lifts the internal vref by 33 mV at ss_cold, which
       VBOR would carry into the brown-out comparator.
     - Moderate
     - The buffer's input rests on a fine replica of the selected output
       before the switch closes: diodes of the output's own kind at its own
       current density, fed by one narrow unit of VBOR's mirror through a
       new core port, rep, so the replica tracks the output over corners
       and temperature. A coarse source lifts it while the buffer powers
       up. Pass and park switches never overlap (failures entries 45 and
       46). VREF stays within 1 % at every corner and VBOR at tt and
       ff_hot, but at ss_cold the fine VBOR replica is still tens of
       millivolts off when the switch closes, so entry_disturbance and
       vbor_pad_settling stay open there (entry 55).
     - pad bench (entry_disturbance), both outputs through VREF's entry at
       codes 6 and 0, VREF's exit, VBOR's entry and exit, every corner;
       open at ss_cold in signoff/pending
   * - 24
     - A second key that is a shift of 8'hCA would switch the selected output
       while the switch is closed.
     - Moderate
     - The second key, 8'h95, is itself a one-bit shift of 8'hCA. A key
       match for the other output while test_en is high only drops
       test_en, and test_sel changes only on an edge where test_en is
       already low. 8'hCA followed by 8'h95 therefore leaves VREF's mode at
       the first bit of 8'h95 and enters VBOR's at its eighth.
     - decoder testbench on the RTL and the gates (logic_bench), planted
       fault selection_from_wrong_key

The same review noted that the trim moves drift (box over 0, 35 and 70 C at
ss and 1.62 V from 312 ppm/C at code 0 to 89 ppm/C at code 15). The drift at
codes 0, 6 and 15 and at the code that the tester chooses is recorded in the
datasheet from make curves.

6. Review of the cascoded core
==============================

The landed cascoded core was run on its extracted layout with cases that the
benches did not hold. Findings 25 to 27 are findings 1 to 3 of section 5 of
the majvref plan review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - With the trim pins' high level taken from vdd after its 10 ohm source,
       as the microcontroller drives them, the least rejection from 10 Hz to
       10 MHz fell to 20.6 dB at ss_cold (code 15, 316 kHz), 21.0 dB at tt
       and 22.4 dB at ff_hot, because the trim tracks ran between the legs'
       drains with 12 to 13 fF to each.
     - Serious
     - Every bench drives trim3 to trim0 and rst_n through two kit inverters
       on a copy of vdd and 1 kohm. The pins stop at drivers at the cell's
       top edge, whose second inverters sit on a rail filtered by six long
       pfet_01v8 and a 4.7 pF MOS capacitor, and the switches are 0.42 um
       wide. Each leg's drain lies between tracks of its own inverted pin,
       and b between tracks that follow vdd (failures entries 35 to 38).
     - psrr bench with the pins on the supply and its pins-only path
       (psrr_wideband, psrr_1khz, psrr_100hz_stretch) at codes 0, 6 and 15,
       every corner: 30.29, 31.70 and 32.56 dB at ss_cold, tt and ff_hot in
       the CI run of commit 460d0ce; planted fault switch_gates_from_pins
   * - 26
     - A VBOR switch gate at vdd, run as a track beside an on leg's drain,
       would put about 12 fF of supply onto VBOR, whose output resistance
       is several times VREF's.
     - Serious
     - Each VBOR leg's drain lies between tracks of its own switch gate, in
       the mirror array, the start-up row and the spine. The gate is at vss
       while the leg is on and its drain is vbor, and follows vdd with the
       drain while the leg is off. vbor lies between vss shields. Gates on
       the drivers' filtered rail instead cost VREF 0.8 dB of wideband
       rejection (failures entry 43).
     - psrr bench (vbor_psrr_100hz and VBOR's least rejection to 10 MHz,
       printed) at the lowest, default and highest codes, every corner:
       40.2, 49.5 and 51.0 dB at 100 Hz and 26.2, 27.7 and 29.3 dB least at
       ss_cold, tt and ff_hot, with psrr_wideband at 30.69 dB at ss_cold, in
       the CI run of commit 1d79eff
   * - 27
     - VBOR's mirror gate area on b slows the start-up, about 17 to 20 us a
       unit of gate area at ss_cold, and the extracted core already took
       733 us.
     - Serious
     - Narrow units, 2.75 unit gate areas on b in all. The two finest legs
       are series stacks of narrow units, because a narrow unit carries
       most of a full unit's current (failures entry 40). With a base of
       one narrow unit VBOR took 1296 us at code 0, so the base is two
       (entry 42).
     - startup bench with VBOR on the extracted core at codes default and 0
       (startup_time, vbor_start): 932 us and 718 us at ss_cold in the CI
       run of commit 1d79eff, against 770 us for the core before VBOR

7. Other notes
==============

The locked configuration of kind models runs no DRC, LVS or extraction. The
drawn core gets its own configuration of kind analog when it is laid out.
