# majvref

majvref is a resistorless voltage reference for the always-on 1.8 V domain of a SKY130 microcontroller. It draws about 120 nA and gives VREF near 0.59 V, trimmed by a 4-bit code. A production test mode, unlocked by an 8-bit key, copies VREF to a tester pad.

A self-biased MOS voltage divider (nfet_01v8_lvt MN1 over the matched pair MN2 and MN3) sets a bias current that carries the NMOS threshold. The current is mirrored by a binary-weighted K2 mirror into a diode-connected pfet_01v8, MP4, in its own n-well on vref. VREF is then the threshold difference plus two weighted PTAT log terms (Resistorless ultra-low-power voltage reference with exceptional PSRR, section Method, equation (11)). MP4 sits deep in weak inversion, where its PTAT term cancels the fall of the threshold difference over temperature. That balance puts VREF near 0.59 V in this kit.

```
                  rst_n
                    |
              +-----v------+ kick  +------------------------+   b   +-------------------------+
              | start-up   |------>| bias: MN1, MN2/MN3,    |------>| VREF generator: K2 trim |----+---> vref
              | MP6, timer |<------| K1 mirror MP1/MP2      |       | mirror, MP4, filter     |    |
              +------------+   b   +------------------------+       +-----^-------------------+    |
                                                                          | trim[3:0]              |
   test_clk  +----------------+  test_en  +----------------------+ buf_in +-----------------+      |
   test_data | unlock decoder |---------->| mux: replica, delay, |------->| buffer, Miller, |----------> pad
   rst_n --->| key 8'hCA      |           | switch from vref     |<-------| power gate      |      |
             +----------------+           +----------------------+  vref  +-----------------+      |
                                                      ^------------------------------------------------+
```

## 1. Results

The table below is spec/table.md of the run `signoff run signoff/majvref.toml` (signoff 1.6c, 2026-12-24). Every figure comes from the schematic at transistor level, with the decoder simulated from the kit's cell netlists. Mismatch rows are 20 fixed-seed samples at each corner. The nominal VREF, 0.586553 V, was recorded once from the typical run of the vref bench at the default code (benches/nominal.spice names that run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, normal mode, test path off | at most 200 | 120.25 | nA | tt | 120.25 | 120.25 | met on the schematic |
| VREF drift by the box method, 0 to 70 C, untrimmed | at most 200 | 186.95 | ppm/C | ff_hot | 104.96 | 186.95 | met on the schematic |
| Supply rejection at 100 Hz, filter capacitor only | at least 25 | 35.147 | dB | ss_cold | 35.147 | 40.585 | met on the schematic |
| Start-up to within 1% of final VREF after a 100 us supply ramp | at most 1000 | 407.04 | us | ss_cold | 15.533 | 407.04 | met on the schematic |
| Internal VREF after a one-point trim at 27 C chosen from pad readings | at most 2 | 0.6921 | % | ff_hot temp=27 sample 4 | 0.0106 | 0.6921 | met on the schematic |
| Pad voltage against internal VREF in test mode, 100 pF and 1 Mohm | at most 3 | 1.2743 | mV | ff_hot sample 16 | 0.0125 | 1.2743 | met on the schematic |
| Pad settling to within 3 mV of internal VREF after test-mode entry | at most 100 | 42.211 | us | ss_cold sample 16 | 7.868 | 42.211 | met on the schematic |
| Model against transistors on VREF over 0 to 70 C | at most 2 |  | mV |  |  |  | not measured |
| Untrimmed VREF at the default code against the recorded nominal | at most 1 | 6.8195e-05 | % | tt | 6.8195e-05 | 6.8195e-05 | met on the schematic |
| Untrimmed VREF at the default code against the recorded nominal, every corner | at most 5 | 3.0754 | % | ff_hot | 6.8195e-05 | 3.0754 | met on the schematic |
| Test buffer loop phase margin into the pad load | at least 45 | 61.691 | deg | ff_hot | 61.691 | 71.091 | met on the schematic |
| Unlock decoder self-checking bench and reset test, failures | at most 0 |  |  |  |  |  | not measured |
| Unlock decoder worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Unlock decoder worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Unlock decoder routing and DRC violations after the flow | at most 0 |  |  |  |  |  | not measured |
| Supply rejection at 100 Hz, stretch | at least 40 | 35.147 | dB | ss_cold | 35.147 | 40.585 | missed on the schematic (stretch) |
| VREF shift from the test path's leakage at 70 C, test mode off | at most 0.5 | 0.0001 | mV | ff_hot temp=70 | 0 | 0.0001 | met on the schematic (stretch) |

The rows not measured have no model, decoder bench or decoder flow yet. They stand in signoff/pending with every other open item, and CI prints that list. Nothing is drawn yet, so no figure comes from an extracted layout.

## 2. Ports

The top cell majvref has the ports below. Every digital input is a 1.8 V CMOS level from the always-on domain.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V always-on supply |
| vss | supply | ground |
| vref | output | reference voltage to on-chip loads, filtered |
| trim3 to trim0 | input | trim code, default 4 (0100b), held by the microcontroller |
| rst_n | input | power-on reset, low forces test mode off and re-arms the start-up timer |
| test_clk | input | key shift clock, rising edge, 1 MHz maximum |
| test_data | input | key serial data, most significant bit first |
| pad | output | buffered VREF for the tester pad in test mode, high impedance otherwise |

## 3. Operation

In normal mode the test path has no supply and the pad is high impedance. The decoder shifts test_data in on each rising test_clk, and test_en rises from a flip-flop on the edge that completes 8'hCA. One more edge, or rst_n low, leaves test mode. On entry the buffer powers up on a replica of VREF, and vref is switched onto the buffer input only after a delay made from a current source and a MOS capacitor, so the buffer's input charge never comes from vref. The trim code raises the VREF branch current in steps of one mirror unit from four units at code 0. VREF moves with the logarithm of that current, so in the tester's run at tt (`make tester`, schematic) the steps ran from 7.8 mV (1.3 %) at the lowest code to 2.0 mV (0.33 %) at the highest, and the range about code 4 from -4.1 % to +5.3 %.

## 4. Use

The project needs the `signoff` command on PATH, with ngspice, Yosys and the sky130A kit in $PDK_ROOT. signoff is the project's sign-off, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on signoff/pending.

Set up and run the sign-off:

```
make setup signoff
```

Run the tests:

```
make test
```

Other targets are `make sim CORNER=ss TEMP=0 VDD=1.62` (settled VREF and supply current), `make psrr CORNER=ff TEMP=70`, `make tester CORNER=tt` (the production trim on one die, which writes build/tester/trim_code.txt) and `make logic` (the decoder through Yosys to a SPICE netlist in build/logic).

## 5. Documents

doc/design_review.rst holds the plan review and the run that covers each finding. doc/failures.rst records each design failure met, its cause and its fix.
