# majvref

majvref is a resistorless voltage reference for the always-on 1.8 V domain of a SKY130 microcontroller. It draws 122 nA at 1.8 V and 27 C at its default codes and gives VREF near 0.593 V (CI run of commit 1d79eff, section 1), trimmed by a 4-bit code. A second output, VBOR, near 1.22 V with its own 4-bit trim, is the reference of the microcontroller's brown-out comparator. A production test mode, unlocked by one of two 8-bit keys, copies VREF or VBOR to a tester pad.

A self-biased MOS voltage divider (nfet_01v8_lvt MN1 over the matched pair MN2 and MN3) sets a bias current that carries the NMOS threshold. The current is mirrored by a binary-weighted K2 mirror into a diode-connected pfet_01v8, MP4, in its own n-well on vref. VREF is then the threshold difference plus two weighted PTAT log terms (Resistorless ultra-low-power voltage reference with exceptional PSRR, section Method, equation (11)). MP4 sits deep in weak inversion, where its PTAT term cancels the fall of the threshold difference over temperature. That balance puts VREF near 0.6 V in this kit.

```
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
```

## 1. Results

### 1.1 Sign-off

The table below is taken from spec/table.md of `signoff run signoff/majvref.toml` in the CI run of commit 489e9cc (`bash .ci/run` on a clean clone, signoff 1.6c, 2026-12-25), with the margin to each limit added. That run ended in SIGNOFF OPEN: every row of the specification is met, and the three project rows that it misses stand in signoff/pending. Every row simulates the core as extracted from its drawn layout (build/layout/majvref_core.gds, through `signoff extract`). The mux, the buffer and the decoder are not drawn, so they are simulated from their schematics, the decoder from the kit's cell netlists. signoff therefore reports the rows as met on the schematic, and the trim row, whose command includes the extracted core itself, as met. Mismatch rows are 20 fixed-seed samples at each corner. Every bench drives trim3 to trim0, trimb3 to trimb0 and rst_n through two kit inverters on a copy of vdd after its 10 ohm source, and through 1 kohm, as the microcontroller's always-on logic drives them (benches/pins.spice). The nominal VREF, 0.593228 V, was recorded once from the typical run of the vref bench on the extracted cascoded core at the default code (benches/nominal.spice names that run); the layout changes after it left the tt figure within 0.00006 %. The nominal VBOR, 1.217289 V, was recorded once in the same way at VBOR's default code, on the drawn core with majvref_borgen (benches/nominal_vbor.spice).

| Row | Limit | Worst | Unit | Where | Margin | Source |
|---|---|---|---|---|---|---|
| Supply current, normal mode, test path off (codes 0, default and 15 of both trims) | at most 200 | 171.27 | nA | tt, codes 15 | 14 % | extracted core |
| VREF drift by the box method, 0 to 70 C, untrimmed | at most 200 | 164.41 | ppm/C | ss_cold | 18 % | extracted core |
| Supply rejection at 100 Hz, filter capacitor only (codes 0, 6 and 15) | at least 25 | 46.131 | dB | ss_cold | 85 % | extracted core |
| Start-up to within 1 % of final VREF (ramp, held reset, dip; codes 6 and 0) | at most 1000 | 933.99 | us | ss_cold | 7 % | extracted core |
| Internal VREF after a one-point trim at 27 C | at most 2 | 0.3766 | % | ff_hot sample 2 | 81 % | extracted core |
| Pad voltage against internal VREF in test mode (codes 6 and 0) | at most 3 | 1.6402 | mV | ss_cold sample 15 | 45 % | extracted core |
| Pad settling after test-mode entry (codes 6 and 0) | at most 100 | 75.803 | us | ss_cold sample 7 | 24 % | extracted core |
| Model against transistors on VREF, 0 to 70 C, codes 4 and 11 | at most 2 | 0.641 | mV | ff_hot | 68 % | model against extracted core |
| Untrimmed VREF against the nominal, tt | at most 1 | 0 | % | tt | | extracted core |
| Untrimmed VREF against the nominal, every corner | at most 5 | 2.5257 | % | ff_hot | 49 % | extracted core |
| Test buffer loop phase margin into the pad load (on VREF and on VBOR) | at least 45 | 60.63 | deg | ff_hot, on VBOR | 35 % | extracted core, schematic buffer |
| Decoder testbench failures, RTL and gates | at most 0 | 0 | | | | Icarus |
| Decoder worst setup slack, slow and fast, 5 % derate | at least 0 | 18.674 | ns | | | routed, OpenSTA |
| Decoder worst hold slack, slow and fast, 5 % derate | at least 0 | 0.183 | ns | | | routed, OpenSTA |
| Decoder routing and antenna violations | at most 0 | 0 | | | | stock OpenROAD flow |
| Supply rejection at 100 Hz, stretch | at least 40 | 46.131 | dB | ss_cold | 15 % | extracted core |
| VREF shift from the test path's leakage at 70 C, stretch | at most 0.5 | 0.0001 | mV | ss_cold | | extracted core |

The project's own rows, in signoff/majvref.toml, come from the same run:

| Row | Aim | Worst | Unit | Where | Margin | Source |
|---|---|---|---|---|---|---|
| Supply rejection at 1 kHz (codes 0, 6 and 15) | at least 25 | 31.932 | dB | ss_cold | 28 % | extracted core |
| Least supply rejection from 10 Hz to 10 MHz (codes 0, 6 and 15) | at least 30 | 30.513 | dB | ss_cold | 2 % | extracted core |
| Line sensitivity, VREF settled at 1.62 and 1.98 V (codes 0, 6 and 15) | at most 2 | 2.101 | mV/V | ff_hot | missed | extracted core |
| VREF excursion through 1, 10 and 200 us rst_n pulses at a steady supply (codes 0, 6 and 15) | at most 1 | 0.203 | % | tt | 80 % | extracted core |
| Untrimmed VBOR at code 5 against its nominal | at most 5 | 0.942 | % | ff_hot | 81 % | extracted core |
| VBOR drift by the box method, 0 to 70 C, untrimmed | at most 200 | 95.78 | ppm/C | ff_hot | 52 % | extracted core |
| VBOR settled at 1.50 V against 1.62 V, code 5 | at most 0.5 | 0.083 | % | ff_hot | 83 % | extracted core |
| VBOR within 1 % of its end value (ramp, held reset, dip; codes 5 and 0) | at most 1000 | 725.99 | us | ss_cold | 27 % | extracted core |
| VBOR supply rejection at 100 Hz (codes 0, 5 and 15) | at least 25 | 40.169 | dB | ss_cold | 61 % | extracted core |
| Model against transistors on VBOR, 0 to 70 C, VBOR codes 5 and 14 | at most 4 | 3.01 | mV | ss_cold | 25 % | model against extracted core |
| Internal VBOR after a one-point trim at 27 C, in the same tester run as VREF's | at most 2 | 0.4496 | % | ff_hot sample 15 | 78 % | extracted core |
| Pad voltage against internal VBOR in test mode (default codes) | at most 3 | 1.617 | mV | ss_cold sample 15 | 46 % | extracted core |
| Pad settling after VBOR's test-mode entry (default codes) | at most 100 | 100.74 | us | ss_cold sample 13 | missed | extracted core |
| Largest excursion of VREF and VBOR through test-mode entries and exits | at most 1 | 2.098 | % | ss_cold sample 15, vbor | missed | extracted core |
VREF's least rejection from 10 Hz to 10 MHz, with the trim and reset pins on the supply, was 30.51, 31.09 and 31.72 dB at ss_cold, tt and ff_hot, so psrr_wideband stays met at every corner, with 0.51 dB of margin at ss_cold. The path from the pins alone peaks at -67.4 dB (tt). VBOR's rejection at 100 Hz was 40.2, 49.4 and 51.0 dB at ss_cold, tt and ff_hot, and its least from 10 Hz to 10 MHz, which no row bounds, was 26.2, 27.7 and 29.2 dB. Line sensitivity stays at 1.32, 1.28 and 2.10 mV/V at ss_cold, tt and ff_hot, and stays listed in signoff/pending with the attempts of entry 31. The start-up row is met with 7 % of margin (933.99 us at ss_cold, against 931.96 us before the rep unit). In test mode the buffer's phase margin was 74.9, 69.1 and 63.5 deg on VREF and 74.2, 66.6 and 60.6 deg on VBOR at ss_cold, tt and ff_hot, with unity-gain frequencies of 42 to 157 kHz, and the IP drew 11.3 to 32.1 uA from its supply in test mode. The largest excursion of VREF through its entries and exits was 0.51, 0.45 and 0.28 % at ss_cold, tt and ff_hot, and of VBOR 2.10, 0.27 and 0.21 %, so entry_disturbance is met on VREF everywhere and on VBOR at tt and ff_hot, and missed at ss_cold, where 11 of the 120 values exceed 1 %, all of them VBOR's (doc/failures.rst, entry 55). VBOR's pad settled within 100 us in 59 of the 60 runs, and in 100.74 us in the other (ss_cold sample 13). Both stand in signoff/pending. The eight planted faults of this configuration were caught: both start-up timer faults (2181 nA of supply current at tt, and no start-up), the trim leg one unit too wide (7.30 mV of model error), the inverted key bit (23494 decoder bench failures), the selection decoded from the wrong key (37752), the cascode's gate on its drain (15.28 dB at 1 kHz), the trim drivers' second inverters taking the pins (16.00 dB least rejection) and the upper VBOR diode's well tied to vdd (VBOR 12.98 % off its nominal). The same CI run of `signoff run signoff/majvref_core.toml` ended in SIGNOFF PASS: zero DRC errors, an LVS match with 14 ports, 4450 fF of extracted wiring, a cell of 38139 um2 (doc/majvref_core_layout.png shows the cell before the rep unit), core_vref_drift met at every corner (worst 164.42 ppm/C at ss_cold, for the core loaded by the mux's open switches and the next stage only), and the planted dropped via caught by LVS. The rep unit's strap took the cell from 37928 um2 to 38139 um2.

### 1.2 Supply current at each corner

The tt figures are the supply_current row of the CI run of commit 1d79eff, with both trims at their lowest, default and highest codes together. The ss_cold and ff_hot figures were taken on the extracted core of commit 5909766, whose circuit is that of 1d79eff and whose benches loaded vbor with an nfet gate rather than its capacitance (doc/failures.rst, entry 44), with `signoff sim signoff/majvref.toml idd --corner ss_cold,ff_hot --samples 0`. Only the tt figure is a row of the specification.

| Corner | Codes 0 and 0 | Codes 6 and 5 (default) | Codes 15 and 15 | Unit |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 92.9 | 122.2 | 170.3 | nA |
| ss_cold, 1.62 V, 0 C | 6.9 | 8.9 | 12.4 | nA |
| ff_hot, 1.98 V, 70 C | 2260 | 2946 | 4045 | nA |

The VBOR branch adds 11.2 nA at the lowest codes, 18.6 nA at the default codes and 32.9 nA at the highest at tt, against 81.7, 103.6 and 137.4 nA for the IP without it (CI run of commit 460d0ce).

The divider current carries the NMOS threshold, so the current spans about 340 times between ss_cold and ff_hot. The trim drivers draw only their leakage, which adds 0.02 nA at tt and code 15 against commit 04a20a1. ff_hot at the default code was 3.4 uA in the first circuit. MN1 was then made deeper in weak inversion and MP4 rebalanced, which evened the drift of ss_cold and ff_hot and cut ff_hot to 2.8 uA without cost to any locked row; the cascoded core draws 2.6 uA there. A core with a third less current (MN1 12/2 um, MP4 2 x 215/0.5 um) was also tried, and drew 1.9 uA at ff_hot, but its supply current at ss_cold took up to 900 us to settle (doc/failures.rst, entry 12).

### 1.3 Trim

The trim legs are 0.5, 1, 2 and 4 mirror units over a base leg of 4 units, and the default code is 6. In the tester's readings of sample 1 at tt in the CI run of commit 1d79eff, the steps run from 4.94 mV (0.86 %) at the lowest code to 1.93 mV (0.32 %) at the highest, and the range about code 6 is -3.35 % to +3.08 %. The codes chosen over the 20 samples were 5 to 8 at tt, 8 to 12 at ss_cold and 2 to 5 at ff_hot, each at least two codes inside either end. The tester steps the codes every 180 us: with the cascode, a code that turns legs off leaves a longer tail at ss_cold, and 150 us left one die of 20 at 0.104 mV of drift in the read window against the tester's 0.1 mV (doc/failures.rst, entry 33). In the CI run the worst drift in any read window was below that limit on every die, since the tester refuses a die otherwise.

VBOR's trim has a base leg of two narrow units and legs weighing about 0.37, 0.63, 1 and 2 narrow units, and its default code is 5. Run at every code on the extracted core at tt (`signoff sim signoff/majvref.toml vref --corner tt --samples 0 --at bcode=0,...,15`, commit 5909766 with the nfet gate load on vbor, no mismatch), VBOR runs from 1.1811 V at code 0 to 1.2593 V at code 15, with steps of 1.5 to 10.5 mV (0.12 to 0.89 %), and the range about code 5 is -2.97 % to +3.45 %. The steps at codes 4, 8 and 12 are the small ones, because legs 0 and 1 together weigh nearly as much as leg 2. Untrimmed, VBOR sits 0.89 % below its nominal at ss_cold and 0.94 % above it at ff_hot (CI run of commit 1d79eff). Its trim in production comes with its test path, which is not built yet.

The tester trims VREF and then VBOR in one run, from pad readings, and writes both codes (datasheet, section 6). In the CI run of commit 489e9cc it chose VREF codes 5 to 7 at tt, 8 to 11 at ss_cold and 2 to 4 at ff_hot, and VBOR codes 4 to 7, 7 to 10 and 1 to 3, over the 20 samples of each corner, and left VREF within 0.38 % and VBOR within 0.45 % of their nominals.

### 1.4 Crossings and skewed corners

Each block's shortest bench was run once at the crossings with the commands of `make crossings` (benches/crossings.toml, extracted core of commit 1d79eff, no mismatch; the later commits changed documents only), the six crossings side by side. No block stopped working. At the four crossings of ss and ff every figure that a locked row judges stays within its limit. At sf and fs the untrimmed VREF misses the 5 % of the untrimmed row, and at fs the drift by the box method fails 200 ppm/C. Low passives at ss_cold give about the ss_cold figures, because the core holds no resistor and its only capacitors are MIM.

| Crossing | VREF error | Supply current, both trims at codes 0 to 15 | Start-up | Rejection at 100 Hz | Least rejection, 10 Hz to 10 MHz | Line | Reset pulse | Phase margin | Pad error | Pad settling |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, 0 C | 0.40 % | 7.3 to 12.9 nA | 891 us | 48.4 dB | 30.4 dB | 1.32 mV/V | 0.17 % | 70.0 deg | 0.29 mV | 52.7 us |
| ff, 1.62 V, 70 C | 2.40 % | 2214 to 3971 nA | 171 us | 50.7 dB | 31.2 dB | 2.10 mV/V | 0.13 % | 63.8 deg | 0.06 mV | 24.5 us |
| ss, 1.62 V, 0 C, low passives | 0.48 % | 6.8 to 12.4 nA | 904 us | 46.2 dB | 30.5 dB | 1.32 mV/V | 0.15 % | 67.4 deg | 0.30 mV | 56.7 us |
| ff, 1.98 V, 70 C, high passives | 2.53 % | 2260 to 4045 nA | 145 us | 56.1 dB | 32.2 dB | 2.10 mV/V | 0.17 % | 66.5 deg | 0.06 mV | 15.0 us |
| sf, 1.8 V, 27 C | 14.17 % | 244 to 443 nA | 209 us | 56.6 dB | 31.3 dB | 1.51 mV/V | 0.16 % | 64.3 deg | 0.11 mV | 23.4 us |
| fs, 1.8 V, 27 C | 13.78 % | 37 to 67 nA | 343 us | 56.6 dB | 31.1 dB | 1.16 mV/V | 0.21 % | 67.5 deg | 0.26 mV | 23.5 us |

VBOR's rows at the same crossings are below, at its default code 5 where no code is named.

| Crossing | VBOR error | VBOR start, codes 5 and 0 | VBOR rejection at 100 Hz | VBOR least rejection | VBOR at 1.50 V against 1.62 V |
|---|---|---|---|---|---|
| ss, 1.98 V, 0 C | 0.78 % | 467 us | 42.4 dB | 28.2 dB | 0.045 % |
| ff, 1.62 V, 70 C | 0.83 % | 101 us | 42.6 dB | 27.5 dB | 0.083 % |
| ss, 1.62 V, 0 C, low passives | 0.89 % | 674 us | 40.2 dB | 26.2 dB | 0.045 % |
| ff, 1.98 V, 70 C, high passives | 0.94 % | 85 us | 51.0 dB | 29.7 dB | 0.083 % |
| sf, 1.8 V, 27 C | 13.33 % | 133 us | 48.3 dB | 27.7 dB | 0.132 % |
| fs, 1.8 V, 27 C | 12.99 % | 205 us | 48.9 dB | 27.7 dB | 0.042 % |

The first run of these crossings, on commit 8bfb5b8, found that a reset held low at ss, 1.98 V and 0 C kept the kick on (doc/failures.rst, entry 34); MPK mends it. A run on a drawing before commit 7459ea4 found the start-up at ss with low passives at 1221 us, because the timer's track lay beside b (entry 38). On commit 7459ea4, before VBOR, the start-up took 785 us at ss, 1.98 V and 0 C, and 770 us at ss with low passives. Wideband rejection is met at every crossing, and line sensitivity is missed at ff, as at ff_hot.

The skewed dies cannot be trimmed within 2 %. At sf (`signoff sim benches/crossings.toml trim --corner sf`, commit 1d79eff) the untrimmed VREF is 14.2 % above the nominal, the tester chose code 0 and the trimmed error is 10.7 %. At fs the untrimmed VREF is 13.8 % below, the tester chose code 15 and the trimmed error is 10.8 %. VBOR is 13.3 % above its nominal at sf and 13.0 % below at fs, against a VBOR trim range of about -3 % to +3.5 %, so VBOR cannot be trimmed there either. VREF follows |VTHP| - VTHN, which sf and fs move in opposite directions, while the current trim moves VREF only by n*VT*ln(K2). Covering 14 % by current would take K2 to change about elevenfold each way. A coarse trim would instead have to switch the output diode's threshold, for example between output devices of different threshold types or lengths. An sf die also draws 319 nA at the default codes. The skewed corners are not locked corners, and the miss is listed in signoff/pending as trim_skew_corners.

### 1.5 CI time

The CI run of commit 489e9cc (`HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` on a clean clone with ../shared beside it, alone on the 8-core machine) took 1 h 2 min 22 s of wall time and 428.8 CPU-minutes (25586.8 s user and 140.3 s system). That is 4.8 times the aim of 90 CPU-minutes, and the overrun stands in signoff/pending. VBOR's test path took the run from 75.6 CPU-minutes (commit cb483ba). The CPU time was not broken down by bench. The trim and pad benches are 60 runs each. The tester's run now holds two keys, each about 2000 time points of segmented edges, and VBOR's 16 steps (doc/failures.rst, entry 51), and each pad run holds up to two keys and an exit bit at a 2 us maximum step (entry 48). The mux's replicas, delays and gates and the folded-cascode buffer add about 150 devices to every run that includes the top level. In scratch copies of one ss_cold pad deck cut to 1.02 ms, the run took 35.2 s of CPU, 23.7 s without the mux and buffer, and 8.5 s with the decoder replaced by resistors, which also left the test mode off.
The CI run of commit 1d79eff (`HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` on a clean clone with ../shared beside it, alone on the 8-core machine) took 13 min 0 s of wall time and 71.8 CPU-minutes (4218.8 s user and 88.4 s system), within the aim of 90 CPU-minutes. The run of commit cb483ba, after which only this README line changed and whose commits after 1d79eff changed documents and the reasons in signoff/pending only, gave the same worst figures on every row and took 13 min 10 s and 75.6 CPU-minutes (4442.4 s user and 91.6 s system), measured the same way. The run of commit b30f5f8, whose benches loaded vbor with an nfet gate, took 12 min 34 s and 70.2 CPU-minutes (4122.8 s user and 91.0 s system), measured the same way, with the same worst figures except 703.96 us for VBOR's start. The run of commit 7c790d2, before VBOR, took 8 min 18 s and 46.9 CPU-minutes (2749.9 s user and 63.9 s system), measured the same way. VBOR added 24.9 CPU-minutes, which were not broken down by bench. Since that run every bench drives four more pins through the logic's inverters and simulates VBOR's branch, the model bench fits VBOR's mirror from a block run, the line bench adds a run at 1.50 V at each corner, and a seventh planted fault rebuilds the layout and reruns the vref bench at three corners. The run of commit 460d0ce took 8 min 40 s and 47.7 CPU-minutes, measured the same way. The run of commit 7459ea4, whose benches copied vdd for the pin drivers with a voltage-controlled source, took 7 min 51 s and 43.6 CPU-minutes, with worst figures within 0.001 mV of those of commit 460d0ce on the pad error and 0.01 us on the start-up and the pad settling, and equal on every other row. The runs of commits e89b569, 28c47c9 and 8f59cff, before the trim drivers, took 7 min 47 s and 44.7 CPU-minutes, 7 min 42 s and 42.9 CPU-minutes and 7 min 43 s and 42.6 CPU-minutes, each measured the same way. The run of commit 3e654e4, before the cascode, was recorded at 7.5 min and 40 CPU-minutes, measured the same way. Earlier cuts of the pad and trim benches' CPU time are recorded in doc/failures.rst, entries 22 to 24.

### 1.6 Curves

The datasheet's curves come from `make curves` on the extracted core of commit 1d79eff, without mismatch, with uncommitted changes in the documents only (doc/datasheet.rst, section 4, where each figure of the run is listed). Supply rejection of VREF at code 6, with the trim and reset pins driven from the supply, falls from 46.9, 57.8 and 56.5 dB at 100 Hz (ss_cold, tt, ff_hot) to a least of 30.7, 31.3 and 32.1 dB. With the pins on a quiet source the least is the same within 0.02 dB. VBOR at code 5 falls from 40.8, 49.7 and 51.5 dB at 100 Hz to a least of 27.3, 28.8 and 29.3 dB. VBOR is 1.2173 V at tt and 27 C, its box drift is 62.1, 82.0 and 95.8 ppm/C, and from 1.62 V down to 1.50 V it falls by 0.55, 0.55 and 1.01 mV. Output noise of VREF from 0.1 to 10 Hz is 8.4 to 9.0 uV rms, and from 10 Hz to 100 kHz 36 to 64 uV rms. The output resistance of vref at 1 Hz is 0.69 Mohm at tt and 8.4 Mohm at ss_cold, where a 1 nA DC load pulls VREF down by 9.9 mV, so vref drives gates only, and so does vbor.

![Supply rejection against frequency](doc/psrr_frequency.png)

![Output noise density of VREF](doc/vref_noise.png)

![VBOR against supply](doc/vbor_supply.png)

## 2. Ports

The top cell majvref has the ports below. Every digital input is a 1.8 V CMOS level from the always-on domain.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V always-on supply |
| vss | supply | ground |
| vref | output | reference voltage to on-chip loads, filtered |
| vbor | output | brown-out reference near 1.22 V for the brown-out comparator, filtered, gate loads only |
| trim3 to trim0 | input | VREF trim code, default 6 (0110b), held by the microcontroller |
| trimb3 to trimb0 | input | VBOR trim code, default 5 (0101b), held by the microcontroller |
| rst_n | input | power-on reset, low forces test mode off; while it is low a stopped core's start-up timer is discharged, which re-arms the kick. It must be low at every power-up until vdd is within its range, because the decoder can otherwise wake in test mode. |
| test_clk | input | key shift clock, rising edge, 1 MHz maximum |
| test_data | input | key serial data, most significant bit first |
| pad | output | buffered VREF or VBOR for the tester pad in test mode, high impedance otherwise |

## 3. Operation

At power-up the start-up timer is discharged, so the kick device MP6 drives current into the divider until MP5, one mirror unit of the running core, has charged the timer. The timer is discharged through MN5 and MN7 only while rst_n is low and a current sense reports the core stopped (MPR copies the mirror into run against MNR, a quarter of MN1), so a supply dip that the power-on reset sees arms the kick for the return, while a reset pulse at a steady supply leaves a running core alone. A reset held low does not hold the kick on, because MNT opens the copy while the timer is low and MPK, of MP6's size, pulls run up for as long as the kick conducts. MN2's drain sits under a native cascode, XMNC, with its gate on vss, which lifts the supply rejection, and a 0.4 pF MIM capacitor from x to a damps the divider after the kick.

In normal mode the test path has no supply and the pad is high impedance. The decoder shifts test_data in on each rising test_clk. test_en and test_sel leave flip-flops, and the table below gives the keys. One more edge, or rst_n low, leaves test mode. A key for the other output while test_en is high only drops test_en, so the selection changes only on an edge where the switch is already open. 8'h95 is a one-bit shift of 8'hCA, so 8'hCA followed by 8'h95 leaves VREF's mode at the first bit of 8'h95 and enters VBOR's at its eighth. 8'h95 must follow a 0 bit, as it does after 8'hCA or a reset, because a 1 before its first seven bits forms 8'hCA.

| Key | test_sel | Pad shows |
|---|---|---|
| 8'hCA | 0 | vref |
| 8'h95 | 1 | vbor |

On entry the buffer powers up with its input on a replica of the selected output, lifted 0.1 to 0.35 V above it by a coarse source so that the buffer's input charge never comes from the output. After a first delay the coarse source turns off, and one narrow unit of VBOR's mirror, rep, holds the replica alone at the output's own current density in diodes of the output's own kind, so it falls to within a few millivolts of the output at every corner. After a second delay the switch closes onto the output. Both delays are made from a current source and a MOS capacitor. Pass and park switches never overlap, and at exit the output is disconnected before the buffer loses its supply. The buffer's first stage is a folded cascode, so it follows any input from 0.55 to 1.35 V at 1.62 V.

The trim code adds binary-weighted legs of 0.5 to 4 mirror units to a base leg of 4 units, and VREF moves with the logarithm of the branch current (section 1.3). The microcontroller drives trim3 to trim0 from the same supply as majvref, so a pin at 1 carries the supply's ripple. The pins therefore stop at majvref_trimdrive, at the top edge of the cell. Each pin drives an inverter on vdd, whose output trimN_b drives a second inverter on a local rail, and that inverter drives the leg's NMOS switch (0.42/0.5 um). The rail is filtered by six pfet_01v8 of 0.42/16 um in series, fully on, and a 4.7 pF MOS capacitor, a corner near 7 kHz at ss_cold and 12 kHz at ff_hot. It carries only the drivers' leakage, so it sits within a millivolt of vdd and the drivers add nothing measurable to the supply current.

VBOR comes from majvref_borgen, a second mirror from b that feeds two stacked diode-connected pfet_01v8, each of eight of MP4's 18.5/0.5 um fingers in its own n-well on its source, so VBOR is the sum of their two source-gate voltages, near twice VREF. Its mirror is built of narrow units, a quarter of the bias mirror unit's width at its length, because each unit's gate on b slows the start-up. In this kit a narrow pfet carries about 0.77 of a full unit's current in weak inversion (doc/failures.rst, entry 40), so the base leg is two narrow units and the trim legs are four narrow units in series, two in series, one and two, selected by trimb3 to trimb0. The series stacks carry more than a quarter and a half, so the steps at codes 4, 8 and 12 are small, but every step raises VBOR. The units' share falls as they leave weak inversion at ff_hot, which bends VBOR down at the hot end, so the diodes run at about 1.6 times MP4's density, which tilts it back (entry 41). The legs switch through pfet_01v8 switches (1/0.5 um) on the drain side, because an nfet with its source near 1.2 V barely conducts at 1.62 V. Each switch gate is driven by one inverter on vdd from its pin, so an on switch's gate sits at vss and an off switch's gate follows vdd together with its leg's drain (entry 43). A 0.1 pF MIM capacitor filters vbor, which must drive gates only, as vref does.

The core is drawn in layout/majvref_core.tcl, a Magic script built on the kit's device generators. MN2 and MN3 are interdigitated in two rows of forty 26.5 um fingers with end dummies, the cascode XMNC sits at the end of the first row with the divider's MIM capacitor above that row, the mirror units form one array inside a ring of dummies with each trim leg placed about the centre, and MP4 sits in its own n-well on vref under the MIM filter. VBOR's eleven narrow units fill two rows of the same array above the VREF rows, between narrow dummies, with its base leg and leg 3 about leg 2 at the centre of the lower row and legs 0 and 1 about the centre of the upper one. A twelfth narrow unit, rep, sits at the centre of the upper row and feeds the test mux's replicas. Its drain moves by about 1 V at each test-mode entry, so its track runs between VBOR's series nodes bm00 and bm01 and not beside b (doc/failures.rst, entry 46). Its two diodes sit under MP4, each in its own well and ring, with its MIM filter over the upper one, and its four switches sit in the start-up row. The trim drivers and their rail filter form two rows above the mirror array, with the pins strapped at the cell's left edge, so that no pin track reaches the mirror array, the start-up row or the spine. The tracks keep vref and the divider's gates away from the nets that follow vdd and from the trim legs' drains, which move by about 1 V when a leg switches (doc/failures.rst, entries 30 and 32). Each leg's drain runs between tracks of its own inverted pin, which is at vss while the leg is on and its drain is vref, and at vdd while the leg is off and its drain follows vdd. Each VBOR leg's drain runs between tracks of its own switch gate in the same way, and vbor between vss shields. b runs beside nets that follow vdd, and the timer away from b (entries 35 and 38). doc/majvref_core_layout.png, written from the GDS by layout/plot.py, shows the cell.

## 4. Use

The project needs the `signoff` command on PATH, with ngspice, OpenVAF, Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with OpenSTA and its flow scripts in $FLOW_HOME, and the sky130A kit in $PDK_ROOT. Python 3 needs NumPy for the model's fit and matplotlib for the plots, which `make setup` installs with pytest. signoff is the project's sign-off, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on signoff/pending.

Set up and run the sign-off:

```
make setup signoff
```

Run the tests:

```
make test
```

Other targets are `make layout` (the drawn core, build/layout/majvref_core.gds), `make extract CORNER=tt` (LVS match, extraction and the core's drift bench on the extracted netlist), `make sim CORNER=ss TEMP=0 VDD=1.62` (settled VREF and supply current), `make psrr CORNER=ff TEMP=70`, `make psrr-paths CORNER=ss TEMP=0 VDD=1.62` (the two rejection path products, read through device probes on the schematic only), `make crossings` (section 1.4, outside CI), `make tester CORNER=tt` (the production trim on one die, which writes build/tester/trim_code.txt) and `make logic` (the decoder through Yosys to a SPICE netlist in build/logic).

The model, the decoder and the datasheet have targets of their own. `make model` compiles model/majvref.va with OpenVAF, fits it at each corner from block runs and compares it with the extracted core. `make model-record` then writes VREF and VBOR against every code of their trims and temperature from the fitted model (build/model/record/record.csv, doc/vref_code.png and doc/vbor_code.png), a record too long for CI. `make logic-bench` runs the decoder's self-checking testbench in Icarus on the RTL and on the synthesised gates. `make flow` takes the decoder through the kit's stock OpenROAD flow and times it at the slow and fast corners. `make curves` runs the datasheet's curve benches on the extracted core (benches/curves.toml, outside CI) and writes the plots in doc/.

## 5. Documents

doc/datasheet.rst is the datasheet of the IP, with its electrical characteristics, typical curves, production test procedure and limits of use. doc/design_review.rst holds the plan reviews, the review of the first landed circuit and the run that covers each finding. doc/failures.rst records each design failure met, its cause and its fix.
