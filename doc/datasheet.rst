.. ----------------------------------------------------------------------------
.. datasheet.rst   majvref voltage reference datasheet
.. ----------------------------------------------------------------------------

=====================================================================
majvref: resistorless 0.6 V and 1.2 V references for the 1.8 V domain
=====================================================================

1. Description
==============

majvref is a voltage reference for the always-on 1.8 V domain of a SKY130
microcontroller. It holds no resistor, draws about 122 nA at 1.8 V and 27 C at its default codes,
and gives VREF near 0.593 V (extracted core, run S of section 3.1). A 4-bit
code trims VREF in steps of 0.18 to 0.89 %. A second output, VBOR near
1.22 V with a 4-bit trim of its own, is the reference of the
microcontroller's brown-out comparator. A production test mode, unlocked by
one of two 8-bit serial keys, copies VREF or VBOR to a tester pad through a
buffer.

A self-biased MOS voltage divider (MN1 over the matched pair MN2 and MN3,
with MN2's drain under a native cascode) sets a bias current that carries
the NMOS threshold. A K2 mirror with
binary-weighted trim legs copies that current into MP4, a diode-connected
PMOS in its own n-well on vref, deep in weak inversion. VREF is then the
threshold difference plus two PTAT log terms, and MP4's term cancels the fall
of the threshold difference over temperature (Resistorless ultra-low-power
voltage reference with exceptional PSRR, section Method, equation (11)). A
start-up kick, released by a timer that one mirror unit charges, takes the
divider out of its zero-current state. The trim pins stop at drivers on a
filtered rail, so that a pin driven from the supply carries none of its
ripple to vref. A second mirror from the same bias line, built of narrow
units, feeds two stacked diodes of MP4's kind, each in its own n-well on its
source, and VBOR is the sum of their two source-gate voltages.

The block diagram shows the core, the test path and the decoder.

.. code-block:: text

                     rst_n
                       |
                 +-----v------+ kick  +------------------------+   b   +-------------------------+
                 | start-up   |------>| bias: MN1, MN2/MN3,    |---+-->| VREF generator: K2 trim |----+---> vref
                 | MP6, timer |<------| K1 mirror MP1/MP2      |   |   | mirror, MP4, filter     |    |
                 +------------+   b   +------------------------+   |   +-----^-------------------+    |
                                                                   | b       | switch[3:0]            |
                 +-------------------------+                       |         |                        |
      vbor <-----| VBOR generator: narrow  |<----------------------+         |                        |
                 | mirror, two diodes      |                                 |                        |
                 +-----^-------------------+                                 |                        |
                       | bor_gate[3:0]                                       |                        |
                       |                                          +----------+-----------+            |
                       +------------------------------------------| trim drivers, VREF's |            |
                                                     trim[3:0] -->| on a filtered rail,  |            |
                                                    trimb[3:0] -->| VBOR's on vdd        |            |
                                                                  +----------------------+            |
      test_clk  +----------------+  test_en  +----------------------+ buf_in +-----------------+      |
      test_data | unlock decoder |---------->| mux: replicas, rep,  |------->| buffer, folded  |----------> pad
      rst_n --->| keys 8'hCA and |  test_sel | delays, switch from  |        | cascode, Miller,|      |
                | 8'h95          |---------->| vref or vbor         |        | power gate      |      |
                +----------------+           +----------------------+        +-----------------+      |
                                                ^    ^    ^-------------------------------------------+ vref
                                                |    +------ vbor
                                                +----------- rep, one narrow unit of VBOR's mirror

2. Ports
========

The top cell majvref has the ports below. Every digital input is a 1.8 V
CMOS level from the always-on domain.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V always-on supply
   * - vss
     - supply
     - ground
   * - vref
     - output
     - reference voltage, filtered, for gate loads only (section 3.3)
   * - vbor
     - output
     - brown-out reference, filtered, for gate loads only (section 3.4)
   * - trim3 to trim0
     - input
     - VREF trim code, default 6 (0110b), held by the microcontroller's
       always-on logic on vdd; each pin is the gate of one driver inverter
   * - trimb3 to trimb0
     - input
     - VBOR trim code, default 5 (0101b), held in the same way; each pin is
       the gate of one driver inverter
   * - rst_n
     - input
     - power-on reset. Low forces test mode off, and while it is low a
       stopped core's start-up timer is discharged, so the kick re-arms. It
       must be low at every power-up until vdd is within its range, because
       the decoder can otherwise wake in test mode.
   * - test_clk
     - input
     - key shift clock, rising edge, 1 MHz at most
   * - test_data
     - input
     - key serial data, most significant bit first
   * - pad
     - output
     - buffered VREF (key 8'hCA) or VBOR (key 8'h95) in test mode, high
       impedance otherwise

3. Electrical characteristics
=============================

3.1 Conditions and sources
--------------------------

Figures are given at the three locked corners: tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, high passives) and ff_hot (ff, 1.98 V, 70 C, low
passives). Minimum and maximum are over those corners, and over the 20
fixed-seed mismatch samples at each where a row has them. Typical is tt
without mismatch.

Each figure names its source and its run. The test-mode and trim rows come
from run T. The other rows are given from run S, because run T, with the rep
unit added to the core, moved none of them by more than 1.0 nA of supply
current, 8.0 us of start-up (VBOR's) or 0.17 dB of rejection. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - Command
   * - T
     - `signoff run signoff/majvref.toml` in the CI run (`bash .ci/run` on a clean clone) of
       commit 489e9cc (signoff 1.6c), the design of this datasheet, with VBOR's test path,
       the folded-cascode buffer and the rep unit on b
   * - S
     - `signoff run signoff/majvref.toml` in the CI run of commit 1d79eff (signoff 1.6c),
       before VBOR's test path, with a mux that served VREF only, the earlier two-stage
       buffer and no rep unit, which ended in SIGNOFF OPEN with only line_sensitivity
       missed
   * - R
     - `signoff sim signoff/majvref.toml idd --corner ss_cold,ff_hot --samples 0` at commit
       5909766, whose circuit is that of 1d79eff and whose benches loaded vbor with an nfet
       gate instead of its 32 fF (README section 1.2)
   * - B
     - `signoff sim signoff/majvref.toml vref --corner tt --samples 0 --at bcode=0,...,15` at
       commit 5909766, as run R (README section 1.3)
   * - C
     - `make curves` (benches/curves.toml, extracted core, no mismatch), commit 1d79eff
   * - L
     - `signoff sim signoff/majvref.toml loop --corner CORNER --at cpad=...`
       (extracted core before the cascode, schematic buffer), commit 4c62fb0
   * - M
     - `make model-record` (Verilog-A model fitted at each corner), commit 5909766, whose
       core and block runs are those of 1d79eff
   * - U
     - a dc sweep from 0.4 to 1.5 V of ip/majvref_buffer.spice alone in unity gain into
       1 Mohm and 100 pF at each corner, commit 489e9cc, from a scratch deck that is not
       in the repository: the pad was within 0.15, 0.06 and 0.23 mV of the input from
       0.55 to 1.35 V at ss_cold, tt and ff_hot

Extracted means the core as extracted from its drawn layout, with the mux,
buffer and decoder simulated from their schematics, since they are not
drawn.

3.2 Reference
-------------

The table below gives the reference figures. Rows marked C come from the
curve benches of section 4.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 7 21

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - VREF, untrimmed
     - code 6, each corner's own temperature
     - 0.5904
     - 0.5932
     - 0.6082
     - V
     - extracted, S
   * - VREF error against the nominal
     - code 6, 0.593228 V nominal
     - 
     - 0.00
     - 2.53
     - %
     - extracted, S
   * - VREF spread, untrimmed
     - code 6, 27 C, 20 samples, sigma
     - 1.66
     - 1.71
     - 1.79
     - mV
     - extracted, S
   * - Trimmed VREF error
     - one-point trim at 27 C, 20 samples
     - 0.003
     - 
     - 0.38
     - %
     - extracted, T
   * - Trim step
     - codes 0 to 15, 27 C, 20 samples
     - 0.18
     - 
     - 0.89
     - %
     - extracted, S
   * - Trim range about code 6
     - code 0 and code 15, 27 C, 20 samples
     - -3.43
     - 
     - +3.14
     - %
     - extracted, S
   * - Temperature coefficient
     - box method, 0 to 70 C, code 6
     - 
     - 95.2
     - 164.4
     - ppm/C
     - extracted, S
   * - Temperature coefficient by code
     - box method, 0 to 70 C, codes 0, 6, 15 and the tester's code
     - 76.0
     - 
     - 307.6
     - ppm/C
     - extracted, C
   * - Line sensitivity
     - VREF settled at 1.62 and 1.98 V, codes 0, 6 and 15
     - 
     - 1.28
     - 2.10
     - mV/V
     - extracted, S
   * - Supply rejection
     - 100 Hz, filter capacitor only, codes 0, 6 and 15
     - 46.2
     - 57.6
     - 
     - dB
     - extracted, S
   * - Supply rejection
     - 1 kHz, filter capacitor only, codes 0, 6 and 15
     - 31.9
     - 47.6
     - 
     - dB
     - extracted, S
   * - Supply rejection, least
     - 10 Hz to 10 MHz, codes 0, 6 and 15, trim and reset pins on the supply
     - 30.7
     - 31.3
     - 
     - dB
     - extracted, S
   * - Output noise
     - 0.1 to 10 Hz, code 6
     - 
     - 8.36
     - 9.00
     - uV rms
     - extracted, C
   * - Output noise
     - 10 Hz to 100 kHz, code 6
     - 
     - 53.1
     - 63.8
     - uV rms
     - extracted, C
   * - Output noise density
     - 100 Hz, code 6
     - 
     - 559
     - 1297
     - nV/rtHz
     - extracted, C
   * - Output noise density
     - 1 kHz, code 6
     - 
     - 441
     - 801
     - nV/rtHz
     - extracted, C
   * - Start-up time
     - to 1 % of VREF and of the supply current, ramp, held reset and dip, codes 6 and 0
     - 
     - 228
     - 932
     - us
     - extracted, S
   * - Start-up time, VREF alone
     - 100 us ramp, code 6
     - 
     - 142
     - 490
     - us
     - extracted, C
   * - VREF excursion through a reset pulse
     - rst_n low for 1, 10 and 200 us at a steady supply, codes 0, 6 and 15
     - 
     - 0.20
     - 0.20
     - %
     - extracted, S
   * - Model against transistors
     - VREF, 0 to 70 C, codes 4 and 11
     - 
     - 0.62
     - 0.64
     - mV
     - model and extracted, S

3.3 Supply current and output
-----------------------------

The supply current carries the NMOS threshold, so it spans about 330 times
between ss_cold and ff_hot. Only the tt figure is a limit of the
specification. The VBOR branch draws 18.6 nA of the 122.2 nA at the default
codes and 32.9 nA of the 170.3 nA at the highest codes at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 7 21

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Supply current, default codes
     - tt, VREF code 6, VBOR code 5
     - 
     - 122.2
     - 
     - nA
     - extracted, S
   * - Supply current, highest codes
     - tt, both trims at code 15 (limit 200 nA)
     - 
     - 170.3
     - 
     - nA
     - extracted, S
   * - Supply current, both trims at codes 0 to 15
     - ss_cold
     - 6.9
     - 
     - 12.4
     - nA
     - extracted, R
   * - Supply current, both trims at codes 0 to 15
     - ff_hot
     - 2260
     - 
     - 4045
     - nA
     - extracted, R
   * - Output resistance
     - 1 Hz, code 6
     - 0.036
     - 0.69
     - 8.4
     - Mohm
     - extracted, C
   * - VREF drop for a 1 nA DC load
     - code 6
     - 0.04
     - 0.70
     - 9.87
     - mV
     - extracted, C

vref is MP4's source, with an output resistance of m VT divided by MP4's
current, so it must drive gates only. A DC load of 1 nA pulls VREF down by 9.87 mV at ss_cold, 0.70 mV at tt and 0.04 mV at ff_hot (run C, code 6).

3.4 Brown-out reference
-----------------------

VBOR is the sum of the source-gate voltages of two stacked diodes of MP4's
kind, so it sits near twice VREF and follows the same law. The table below
gives its figures at its default code 5, with VREF at code 6. No row of the
specification bounds VBOR, so its limits are the project's own (README
section 1.1). The pins-only path to vbor peaks at -67.5 dB at tt and code
15, so a pin driven from the supply carries no more of its ripple to vbor
than to vref.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 7 21

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - VBOR, untrimmed
     - code 5, each corner's own temperature
     - 1.2065
     - 1.2173
     - 1.2288
     - V
     - extracted, S
   * - VBOR error against the nominal
     - code 5, 1.217289 V nominal
     - 
     - 0.00
     - 0.94
     - %
     - extracted, S
   * - Trimmed VBOR error
     - one-point trim at 27 C from pad readings, after VREF's, 20 samples
     - 0
     - 
     - 0.45
     - %
     - extracted, T
   * - Trim step
     - codes 0 to 15, 27 C, tt
     - 0.12
     - 
     - 0.89
     - %
     - extracted, B
   * - Trim range about code 5
     - code 0 and code 15, 27 C, tt
     - -2.97
     - 
     - +3.45
     - %
     - extracted, B
   * - Temperature coefficient
     - box method, 0 to 70 C, code 5
     - 
     - 60.1
     - 95.8
     - ppm/C
     - extracted, S
   * - Shift below the supply range
     - VBOR at 1.50 V against 1.62 V, code 5
     - 
     - 0.045
     - 0.083
     - %
     - extracted, S
   * - Line sensitivity
     - VBOR settled at 1.62 and 1.98 V, code 5
     - 
     - 3.24
     - 3.74
     - mV/V
     - extracted, S
   * - Supply rejection
     - 100 Hz, filter capacitor only, codes 0, 5 and 15
     - 40.2
     - 49.5
     - 
     - dB
     - extracted, S
   * - Supply rejection, least
     - 10 Hz to 10 MHz, codes 0, 5 and 15, trim and reset pins on the supply
     - 26.2
     - 27.7
     - 
     - dB
     - extracted, S
   * - Start-up time
     - VBOR to 1 % of its end value, ramp, held reset and dip, codes 5 and 0
     - 
     - 143
     - 718
     - us
     - extracted, S
   * - Model against transistors
     - VBOR, 0 to 70 C, codes 5 and 14
     - 
     - 2.93
     - 3.01
     - mV
     - model and extracted, S

VBOR's least rejection lies at 1.3 to 2.5 kHz at ss_cold, 20 to 200 kHz at
tt and above 1.5 MHz at ff_hot (run S). vbor is meant for gate loads only,
as vref is. At 1.50 V and code 5 the on mirror legs keep 271 mV at ff_hot
and 294 mV at ss_cold, with at most 2.6 mV across a switch, and leg 3's
switch drops 5.8 mV at code 15 at ff_hot and 1.98 V. At code 15 and 1.50 V
the legs keep 216 mV at ff_hot (schematic, vref bench with probes on the
legs' drains, commit b450059). The trim moves the drift, as it does VREF's. At VBOR codes 0 and 15 the box
drift is 204.3 and 112.5 ppm/C at ss_cold and 187.2 and 164.1 ppm/C at
ff_hot, against 82.0 and 95.8 ppm/C at code 5 (extracted core, `signoff sim
signoff/majvref.toml drift --corner ss_cold,ff_hot --samples 0 --at
bcode=0,15` at commit 1d79eff).

3.5 Test mode
-------------

The test mode figures are taken with 100 pF and 1 Mohm on the pad. VREF is
entered at codes 6 and 0, and VBOR once at the default codes, straight
after VREF's mode, as the tester does.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 7 21

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Pad error against internal VREF
     - codes 6 and 0, 20 samples
     - 0.001
     - 
     - 1.64
     - mV
     - extracted, T
   * - Pad error against internal VBOR
     - default codes, 20 samples
     - 0.007
     - 
     - 1.62
     - mV
     - extracted, T
   * - Pad settling to 3 mV of VREF
     - after test_en rises, codes 6 and 0, 20 samples
     - 25.1
     - 
     - 75.8
     - us
     - extracted, T
   * - Pad settling to 3 mV of VBOR
     - after test_en rises, 20 samples; 100.74 us at ss_cold sample 13 misses
       the project's 100 us (section 9.4)
     - 17.9
     - 
     - 100.74
     - us
     - extracted, T
   * - Largest VREF excursion through entries and exits
     - both entries and exits, 20 samples
     - 
     - 
     - 0.51
     - %
     - extracted, T
   * - Largest VBOR excursion through entries and exits
     - both entries and exits, 20 samples; 2.10 % at ss_cold misses the
       project's 1 % (section 9.4), 0.27 % at tt, 0.21 % at ff_hot
     - 
     - 
     - 2.10
     - %
     - extracted, T
   * - Buffer phase margin on VREF
     - 100 pF and 1 Mohm, ff_hot, tt and ss_cold
     - 63.5
     - 69.1
     - 74.9
     - deg
     - extracted core, schematic buffer, T
   * - Buffer phase margin on VBOR
     - 100 pF and 1 Mohm, ff_hot, tt and ss_cold
     - 60.6
     - 66.6
     - 74.2
     - deg
     - extracted core, schematic buffer, T
   * - Buffer input range, pad within 0.25 mV of the input
     - 0.55 to 1.35 V, vdd at each corner's supply
     - 0.55
     - 
     - 1.35
     - V
     - schematic buffer alone, U
   * - Supply current in test mode
     - ss_cold to ff_hot
     - 11.3
     - 
     - 32.1
     - uA
     - extracted, T
   * - VREF shift from the test path
     - test mode off, 70 C
     - 
     - 0.0001
     - 0.0001
     - mV
     - extracted, T

4. Typical curves
=================

The curves below come from runs C and M, on the extracted core unless the
caption says otherwise. Run C was made at commit 1d79eff with uncommitted
changes in the documents only. build/curves/summary.txt, written by
doc/plot_curves.py with the plots, holds every figure of run C and how it is
read.

.. figure:: vref_temperature.png

   VREF against temperature at the default code, three corners (run C).

.. figure:: vref_supply.png

   VREF against supply at each corner's process and temperature (run C).
   The line sensitivity at codes 0, 6 and 15 is 1.23, 1.26 and 1.28 mV/V at
   tt, 1.32, 1.31 and 1.32 mV/V at ss_cold, and 1.92, 2.01 and 2.10 mV/V at
   ff_hot.

.. figure:: vref_code.png

   VREF against trim code at 0, 27 and 70 C, three corners, from the
   Verilog-A model (run M).

.. figure:: vbor_temperature.png

   VBOR against temperature at its default code 5, three corners (run C).
   Its box drift is 62.1, 82.0 and 95.8 ppm/C at tt, ss_cold and ff_hot.

.. figure:: vbor_supply.png

   VBOR against supply from 1.40 to 1.98 V at code 5, at each corner's
   process and temperature (run C). From 1.62 V down to 1.50 V it falls by
   0.55, 0.55 and 1.01 mV at tt, ss_cold and ff_hot.

.. figure:: vbor_code.png

   VBOR against its trim code at 0, 27 and 70 C, three corners, from the
   Verilog-A model (run M).

.. figure:: psrr_frequency.png

   Supply rejection against frequency to 10 MHz, filter capacitors only,
   VREF at code 6 and VBOR at code 5 (run C). VREF is shown with the trim
   and reset pins driven from the supply (solid) and on a quiet source
   (dashed), VBOR with the pins on the supply (dotted). VREF's least is
   30.7, 31.3 and 32.1 dB at ss_cold, tt and ff_hot either way, and VBOR's
   27.3, 28.8 and 29.3 dB. Before the trim drivers, VREF's least at ss_cold
   over codes 0, 6 and 15 was 28.1 dB with quiet pins and 20.6 dB with the
   pins on the supply (psrr bench on commit 04a20a1).

.. figure:: vref_noise.png

   Output noise density of VREF at code 6 (run C). Integrated from 0.1 to
   10 Hz it is 8.36, 8.36 and 9.00 uV rms, and from 10 Hz to 100 kHz 53.1,
   63.8 and 36.3 uV rms at tt, ss_cold and ff_hot.

.. figure:: startup.png

   Start-up after a 100 us supply ramp with rst_n released at its end
   (run C).

.. figure:: pad_entry.png

   Test-mode entry: pad and vref around the eighth key edge (run C, with the
   earlier mux, which parked on a fixed replica, and the earlier buffer).

.. figure:: vref_untrimmed.png

   Untrimmed VREF at the default code and 27 C over the 20 mismatch samples
   of each corner, from the tester's readings in run S, by
   doc/plot_untrimmed.py.

.. figure:: majvref_core_layout.png

   The drawn core, 180.5 um x 210.1 um, from build/layout/majvref_core.gds by
   layout/plot.py. The trim drivers and their rail filter are the two rows at
   the top. VBOR's narrow units are the two upper rows of the mirror array,
   its two diodes the small wells under MP4's, and its switches sit in the
   start-up row.

The trim moves the drift, so the box drift over 0 to 70 C is given at the
lowest, default and highest codes and at the code that the production tester
chose at 27 C at each corner (run C, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Code
     - tt (ppm/C)
     - ss_cold (ppm/C)
     - ff_hot (ppm/C)
   * - 0
     - 208.7
     - 307.6
     - 121.8
   * - 6
     - 95.2
     - 164.4
     - 145.3
   * - 15
     - 149.2
     - 76.0
     - 273.5
   * - Tester's code (6, 10 and 3)
     - 95.2
     - 115.5
     - 85.5

The specification bounds the drift at the default code only. At codes 0 and
15 it passes 200 ppm/C at ss_cold and at ff_hot: the trim moves MP4's current,
and with it the PTAT term that balances the threshold difference at the
default code.

5. Operation
============

5.1 Start-up and reset
----------------------

At power-up the start-up timer is discharged, so the kick device MP6 drives
current into the divider until MP5, one mirror unit of the running core, has
charged the timer. The timer is discharged through MN5 and MN7 only while
rst_n is low and the core has stopped. A current sense decides that: MPR
copies the mirror into the node run against MNR, a quarter of MN1, so run is
high while the mirror carries current. In a supply dip the mirror collapses
while a holds its charge, run falls, and a reset that the power-on reset
gives then arms the kick for the return. A reset pulse at a steady supply
leaves a running core alone, and a reset held low does not hold the kick on,
because MNT opens the copy while the timer is low and MPK, of MP6's size,
pulls run up for as long as the kick conducts. The start-up bench covers
a 100 us ramp, rst_n held low until 2.1 ms and a dip to 0.6 V for 50 us, each
at codes 6 and 0, and the reset bench pulses rst_n low for 1, 10 and 200 us
at a steady supply at codes 0, 6 and 15.

5.2 Trim
--------

The trim legs are 0.5, 1, 2 and 4 mirror units over a base leg of 4 units,
against 2 units in MP2, so K2 is 2 + code/4. VREF moves with the logarithm
of MP4's current, which makes the steps larger at low codes. The code is read
continuously, with no latch, and the tester allows 180 us for a code
change to settle (section 6).

Each pin drives an inverter on vdd, whose output drives a second inverter
on a local rail, and that inverter drives the leg's NMOS switch (0.42/0.5
um). The rail is filtered by six pfet_01v8 of 0.42/16 um in series, fully
on, and a 4.7 pF MOS capacitor, a corner near 7 kHz at ss_cold and 12 kHz at
ff_hot. It carries only the drivers' leakage and stays within 0.05 mV of vdd
at ss_cold and ff_hot. In the layout each leg's drain runs between tracks
of its own first inverter's output, which is at vss while the leg is on and
at vdd while it is off, so that an on leg's drain, which is vref, sees no
ripple and an off leg's drain follows vdd as its channel does.

The VBOR trim has a base leg of two narrow units (w = 1 um, l = 8 um) and
legs of four narrow units in series, two in series, one and two, each
switched on its drain side by a pfet_01v8 of 1/0.5 um. In this kit a narrow
unit carries about 0.77 of a full unit's current in weak inversion, and a
series stack more than its geometric share, so the legs weigh about 0.37,
0.63, 1 and 2 narrow units. The steps at codes 4, 8 and 12 are therefore
small, but every step raises VBOR. Each switch gate is driven by one
inverter on vdd from its pin, so an on switch's gate is at vss and an off
switch's gate follows vdd together with its leg's drain, which runs between
tracks of that gate in the layout.

5.3 Test mode
-------------

In normal mode test_en is low, the mux is open, the buffer has no supply and
the pad is high impedance. The decoder shifts test_data in on each rising
test_clk. test_en and test_sel leave flip-flops: 8'hCA sets test_sel to 0
and shows vref on the pad, and 8'h95 sets it to 1 and shows vbor. One more
edge, or rst_n low, leaves test mode. A key for the other output while
test_en is high only drops test_en, so the selection changes only on an edge
where the switch is already open. 8'h95 is a one-bit shift of 8'hCA, so
8'hCA followed by 8'h95 leaves VREF's mode at the first bit of 8'h95 and
enters VBOR's at its eighth. 8'h95 must follow a 0 bit, as it does after
8'hCA or a reset, because a 1 before its first seven bits forms 8'hCA.

On entry the buffer powers up with its input on a replica of the selected
output. A coarse source lifts the replica 0.1 to 0.35 V above the output
while the buffer takes its input pair's channel charge. After a first delay
the coarse source turns off, and rep, one narrow unit of VBOR's mirror,
holds the replica alone at the output's own current density in diodes of the
output's own kind, so the replica falls to within a few millivolts of the
output at every corner and temperature. After a second delay the switch
closes onto the output, which then gives almost no charge. Pass and park
switches never overlap, and at exit the output is disconnected before the
buffer loses its supply. The buffer is a folded cascode with a Miller output
stage, and it follows any input from 0.55 to 1.35 V at 1.62 V.

6. Production test
==================

The production trim is a one-point trim at 27 C of each output, chosen from
pad readings. tester/ runs it on the extracted core through
`python3 -m tester` (the trim bench) in one simulation, and writes both
codes. The keys and their timing are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Keys
     - 8'hCA for VREF and 8'h95 for VBOR, most significant bit first
   * - test_clk
     - 1 MHz, rising edges sample test_data, 5 ns edges through 1 kohm
   * - test_data
     - changes 1 ns after the falling test_clk edge
   * - Entry
     - test_en rises on the eighth rising edge; the pad is within 3 mV of
       the selected output within 100 us
   * - Exit
     - one more test_clk edge, or rst_n low

The tester takes these steps:

1. Ramp the supply in 100 us with rst_n low, and release rst_n at the end of
   the ramp. The trim registers are cleared to VREF code 0, and VBOR's
   pins hold its default code 5.
2. Shift in 8'hCA from 120 us, while the core starts. The decoder does not
   need VREF.
3. Hold code 0 until 0.9 ms, then step the VREF codes 1 to 15 every 180 us.
4. Average the pad over the last 20 us of each step. A step whose pad moves
   more than 0.1 mV across that window is refused, and so is a pad that
   never left high impedance or does not follow the selected output.
5. Choose the VREF code whose pad reading is nearest the nominal VREF,
   0.593228 V, and write it to the trim register.
6. Shift in 8'h95 at once, with VBOR's code 0 on its pins. Hold that code
   for 300 us, then step VBOR's codes 1 to 15 every 180 us, read as in
   step 4.
7. Choose the VBOR code whose pad reading is nearest the nominal VBOR,
   1.217289 V, and write it to its trim register.

7. Model
========

model/majvref.va models VREF and the supply current against temperature,
trim code and supply with the equations of the technique. The divider
current follows equation (9), with its slope factor m from equation (7) and
a line coefficient for the supply. MP4's source-gate voltage at K2 times that
current follows equation (10) in its ACM form (Design of a self-biased
current source, section 2.1), and K2 keeps the binary weights of the trim
legs. vref leaves the model through MP4's own small-signal resistance.

`make model` compiles the model with OpenVAF and fits it at each corner from
two block runs on the schematic cells, because the extracted core is flat.
The bias block with its start-up gives the divider current over 0 to 70 C
and at both supply ends, and MP4 alone, with its mirror off, gives its
voltage against a forced current over the trim codes' range at each
temperature. Each bias run's current is checked against the extracted
core's settled current at code 0 within 2 %, so a divider resting at zero
current cannot be fitted. The model is never fitted to the VREF that it is
compared with.

The fitted parameters are effective values over 0 to 70 C. n1 and n2 take up
the temperature dependence of m and of the threshold slopes, which the
equations hold constant, so they are far from mobility exponents. The table
gives the fit at each corner in run S.

.. list-table::
   :header-rows: 1
   :widths: 24 20 18 18 18

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - a
     - A/K^(2-n1)
     - 3.17e-28
     - 1.27e-28
     - 1.69e-28
   * - n1
     - 
     - -6.99
     - -7.07
     - -7.14
   * - vthn0
     - V
     - 0.2941
     - 0.2962
     - 0.2867
   * - m
     - 
     - 1.043
     - 1.028
     - 1.062
   * - lambda
     - 1/V
     - 0.028
     - 0.027
     - 0.031
   * - isqp
     - A
     - 6.68e-10
     - 5.31e-10
     - 8.41e-10
   * - n2
     - 
     - -1.20
     - -0.70
     - -1.90
   * - vthp0
     - V
     - 1.2037
     - 1.2316
     - 1.1687
   * - betap
     - V/K
     - 1.515e-03
     - 1.591e-03
     - 1.414e-03
   * - mp
     - 
     - 1.342
     - 1.324
     - 1.367
   * - model_error_mv
     - mV
     - 0.619
     - 0.594
     - 0.640

b is ln(K1 S_MN2/S_MN1) = 4.887 from the drawn sizes, S_MP4 is 1258, K1 is
2, and K2 is 2 + code/4. Its worst residuals are 0.16 % on the divider
current (ss_cold) and 1.06 mV on MP4's voltage (ff_hot), and each bias run
agrees with the extracted core's current, with the VBOR base leg's block
current added, within 0.59 % (run S). With the
cascode, the fitted line coefficient lambda is 0.027 to 0.031 /V, against
0.247 to 0.258 /V in the fit of the core without it (make model-record at
commit f7a8abf).

VBOR is modelled from the same divider current and MP4's fitted diode law,
as two diodes of S = 296 in series, each carrying the VBOR branch's current,
with an output resistance of their own. Only the VBOR mirror has parameters
of its own. They are fitted from a third block run on the schematic cells
(benches/model/bor_block.sp), in which MP2 carries a forced current and
majvref_borgen has every switch on, at 0.8, 1 and 1.25 times the divider
current over 0 to 70 C. A narrow unit's share of a full unit's current
exceeds the geometric quarter by an amount that follows exp(share_tc (T -
tnom)) and a power share_exp of the unit current, and halves at the unit
current i_knee. The series legs exceed their geometric quarter and half by
an amount that halves at i_stack. The base leg is two narrow units. The table
gives the fit of run S.

.. list-table::
   :header-rows: 1
   :widths: 24 20 18 18 18

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - share
     - 
     - 0.785
     - 0.731
     - 0.813
   * - share_tc
     - 1/K
     - 1.67e-03
     - 3.76e-03
     - 7.40e-04
   * - share_exp
     - 
     - 0.028
     - -0.034
     - 0.060
   * - i_knee
     - A
     - 2.00e-07
     - 3.35e-07
     - 1.78e-07
   * - bor_leg0
     - narrow units
     - 0.373
     - 0.361
     - 0.403
   * - bor_leg1
     - narrow units
     - 0.632
     - 0.620
     - 0.663
   * - i_stack
     - A
     - 8.41e-09
     - 1.26e-08
     - 5.01e-09
   * - vbor_model_error_mv
     - mV
     - 2.93
     - 3.01
     - 2.14

bor_leg2 and bor_leg3 fit to 1.000 and 2.000 at every corner. The worst
residuals of the VBOR mirror's fit are 2.4 % on the share (ss_cold) and
4.4 % on the series legs (ff_hot). VBOR's model error is largest at code 14, with
-2.5 mV at 40 to 50 C and +3.0 mV at 70 C at ss_cold (run S).

8. Unlock decoder
=================

The decoder is rtl/majvref_unlock.sv, synthesised by Yosys to
sky130_fd_sc_hd and simulated at transistor level in every bench that
unlocks the test mode. Its two outputs, test_en and test_sel, leave
flip-flops. The table below gives its checks.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Check
     - Conditions
     - Result
     - Run
   * - Testbench failures, RTL and gates
     - 38782 checks in each view, Icarus
     - 0
     - T
   * - Worst setup slack
     - slow and fast Liberty, 5 % derate, routed
     - 18.674 ns
     - T
   * - Worst hold slack
     - slow and fast Liberty, 5 % derate, routed
     - 0.183 ns
     - T
   * - Routing and antenna violations
     - after detailed routing
     - 0
     - T

The testbench compares test_en and test_sel with a reference model of the
decoder on every clock edge, for both keys from reset, each single-bit error
of either key, all 256 keys, bits after each key, 8'hCA and 8'h95 back to
back in both orders, wrong keys after each key, each key after random bits,
and reset in the middle of a key or of either mode. A monitor fails any edge
on which test_sel changes while test_en was high, and the bench fails on any
unknown output after reset. The flow is the kit's stock OpenROAD flow
(sky130hd) driven by scripts/flow_unlock.sh, with test_clk at 1 MHz. Note
that the 5 ns pin edges exceed the cells' 1.5 ns slew limit on the three
input buffers, so their delays are extrapolated from the Liberty tables. The
transistor-level benches, which drive the pins with those edges, unlock the
decoder at every corner.

9. Limits of use
================

9.1 Trim coverage at the skewed corners
---------------------------------------

The trim covers the locked corners with at least two codes to spare at each
end. It cannot cover the skewed corners, because VREF follows ``|VTHP| - VTHN``,
which sf and fs move in opposite directions, while the trim moves VREF only
by m VT ln(K2). At sf the untrimmed VREF is 14.2 % above the nominal and code
0 leaves +10.7 %. At fs it is 13.8 % below, and code 15 leaves -10.8 %
(extracted core, the commands of `make crossings` and the tester at sf and
fs, commit 1d79eff, README section 1.4). VBOR is 13.3 % above its nominal at
sf and 13.0 % below at fs, outside its trim range of about -3 % to +3.5 %.
A coarse trim of the output diodes would be needed.

9.2 Current at ff_hot
---------------------

At ff_hot the core draws 2.3 to 4.0 uA with both trims over codes 0 to 15,
against 122 nA at tt at the default codes (extracted core, runs R and S). A supply budget for the always-on domain must take the ff_hot figure.

9.3 Pad load
------------

The earlier buffer, a two-stage amplifier with a diode-loaded first stage,
kept at least 45 degrees of phase margin up to about 270 pF of pad
capacitance, set by ff_hot (run L). Run L was taken on the core before the
cascode, and the table below is that buffer's. The folded-cascode buffer
has not been swept against the pad load in a run of this project; its
phase margin at 100 pF is in section 3.5. With the earlier buffer, the CI
run of commit 1d79eff, on the cascoded core, gave 61.6, 65.2 and 71.1 deg at
100 pF at ff_hot, tt and ss_cold, against 61.6, 65.2 and 70.9 deg in run L.

The table below gives the phase margin in degrees against the pad
capacitance, with 1 Mohm in parallel.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pad capacitance
     - ss_cold
     - tt
     - ff_hot
   * - 100 pF
     - 70.9
     - 65.2
     - 61.6
   * - 200 pF
     - 64.0
     - 56.3
     - 50.9
   * - 260 pF
     - 
     - 
     - 46.3
   * - 280 pF
     - 
     - 
     - 44.9
   * - 300 pF
     - 58.1
     - 49.5
     - 43.7
   * - 500 pF
     - 49.2
     - 40.4
     - 35.0
   * - 1 nF
     - 36.6
     - 29.4
     - 25.3

9.4 Open items
--------------

Each row that stays open in signoff/pending is listed below with its reason
and best figure.

.. list-table::
   :header-rows: 1
   :widths: 18 22 25 35

   * - Row
     - Aim
     - Best figure
     - Reason
   * - line_sensitivity
     - At most 2 mV/V from 1.62 to 1.98 V, codes 0, 6 and 15
     - 1.32 mV/V at ss_cold, 1.28 mV/V at tt, 2.10 mV/V at ff_hot (run S)
     - Three attempts on the cascode and on MP1 left ff_hot at 2.02 mV/V or above (doc/failures.rst, entry 31). The cause is not isolated.
   * - entry_disturbance
     - Each output within 1 % through test-mode entry and exit, every corner
     - 2.12 % at ss_cold (VBOR's entry), 0.45 % at tt, 0.28 % at ff_hot (CI run of commit 4c2c314)
     - At ss_cold one narrow mirror unit brings the fine VBOR replica to vbor too slowly, so the switch closes tens of millivolts away. Three attempts in doc/failures.rst, entries 45, 47 and 55.
   * - vbor_pad_settling
     - Pad within 3 mV of VBOR within 100 us of its entry
     - 100.84 us at ss_cold, 49.6 us at tt, 39.3 us at ff_hot (CI run of commit 4c2c314)
     - VBOR recovers from the same switch-over charge, entry 55.
   * - trim_skew_corners
     - Trim within 2 % at sf and fs
     - +10.7 % at sf, -10.8 % at fs (commit 1d79eff)
     - A current trim moves VREF only by m VT ln(K2), section 9.1. These corners are not locked corners.
