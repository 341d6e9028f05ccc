# huesteer

huesteer is an 8-bit, 200 MS/s current-steering transmit DAC for the I or Q
path of a low-IF transmitter on IHP SG13G2, built from sg13_lv devices for
1.08 to 1.32 V and -40 to 85 C. It is segmented 4+2+2: fifteen unary MSB
sources of 16 LSB, three unary ISB sources of 4 LSB and binary sources of 2
and 1 LSB. Every MSB source is split into four units, one in each quadrant of
the unit array, and the sources switch in a Q-squared random-walk order that
cancels linear gradients and leaves little of a quadratic bowl. RANGE selects
a differential full scale of 2 mA or 0.5 mA by changing the bias mirror ratio,
and each output drives 50 ohm to VDD.

```
 D[7:0] --> decoder (SystemVerilog, sg13g2_stdcell, VDDD) --> 20 cell lines --> 20 latches --> 20 switch pairs --> IOUTP / IOUTN
 CLK -----> clock buffer (VDD) --> latch clocks ------------------------^                  ^
                   \--> decoder clock                                                      | 20 cell currents
 IREF, RANGE --> bias (cascode mirror, cap_cmim filters) --> VBN, VBC --> unit array (65 units, spares and a dummy ring)
```

D is sampled on the rising edge of the decoder clock, which comes from the
analog clock buffer. The latches are transparent while CLK is low, so every
switch moves at the falling edge of CLK. Code k puts k I_LSB on IOUTP and
255 - k on IOUTN, with I_FS = 256 I_LSB = 32 IREF (high range) or 8 IREF
(low range). The latch drives full swing and turns a switch off only after its
partner has turned on, so the common node of a pair never loses its path.

## Ports

| port | direction | description |
|---|---|---|
| D[7:0] | input | straight binary code, launched after the falling edge of CLK and sampled at its next rising edge |
| CLK | input | 200 MHz clock, CMOS levels; the output moves on its falling edge |
| RST_N | input | active-low reset of the decoder, asserted asynchronously; resets to code 128 |
| RANGE | input | 1 for 2 mA full scale, 0 for 0.5 mA, static while converting |
| IREF | input | 62.5 uA reference current, sunk by the IP |
| IOUTP, IOUTN | output | current outputs, each to 50 ohm to VDD |
| VDD | supply | analog supply of bias, array, switches, latches and clock buffer |
| VDDD | supply | decoder supply, same range as VDD |
| VSS | ground | common ground |

## Results

Every figure below comes from the sign-off run (`signoff run
signoff/huesteer.toml`) that `.ci/run` made on a clean clone of commit fedf112
on 2026-12-22, which ended in SIGNOFF OPEN. Every transistor
figure is from the SPICE schematics with estimated wire loads. No layout is
drawn yet, so none is extracted, and the rows that the real-number model gives
are not built. The corners are typical (tt, 1.2 V, 25 C), slow_cold (ss,
1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs).
Linearity and the range ratio are the worst of 10 fixed-seed mismatch samples.

| row | specification | typical | worst corner | source |
|---|---|---|---|---|
| DNL, high / low range | at most 0.7 LSB | 0.125 / 0.250 LSB | 0.305 LSB (slow_cold, low) | schematic, mismatch |
| INL, high / low range | at most 1.0 LSB | 0.198 / 0.351 LSB | 0.420 LSB (slow_cold, low) | schematic, mismatch |
| full-scale settling to 0.5 LSB from the falling CLK edge, 2 pF | at most 3.5 ns | 0.861 ns | 0.958 ns (slow_cold) | schematic |
| output noise at 100 kHz, code 128 | at most 40 pA/rtHz | 19.3 pA/rtHz | 19.5 pA/rtHz (slow_cold) | schematic, estimate from .noise with the code held |
| output noise at 10 MHz (stretch) | 15 pA/rtHz | 11.9 pA/rtHz | 12.2 pA/rtHz (fast_hot) | schematic, estimate from .noise with the code held |
| high over low full scale | 3.92 to 4.08 | 3.965 to 4.000 | 3.941 (fast_hot) | schematic, mismatch |
| supply power, high range | at most 6.5 mW | 2.94 mW | | schematic, whole circuit |
| supply power, low range | at most 2.6 mW | 1.11 mW | | schematic, whole circuit |
| full-scale current against 255/256 of 32 or 8 IREF, high / low | at most 2% | 0.21 / 0.30% | | schematic, whole circuit |
| differential full scale at codes 255 and 0, high / low | at most 2% | 0.21 / 0.30% | | schematic, whole circuit |
| largest error against the endpoint line, coherent sine | at most 0.5 LSB | 0.0038 LSB | 0.0062 LSB (slow_cold, high) | schematic, whole circuit, no mismatch |
| deepest common-node dip in a full-scale step | at most 50 mV | 26.2 mV (low range) | 27.0 mV (fast_hot, low) | schematic |
| DC differential current at code 128, noise bench | 0.95 to 1.05 LSB | 0.998 LSB | 0.996 LSB (slow_cold) | schematic |
| recovery after power-up and a RANGE change | at most 20 us | 2.72 us | 2.72 us (typical) | schematic |
| decoder bench mismatches and unknown outputs after reset | 0 | 0 and 0 | | Icarus |
| decoder flow: violations, slack slow / fast at 5% derate | 0, at least 0 ns | 0, 0.710 / 0.361 ns | | routed, OpenROAD |
| gradient INL, bowl ratio, model agreement, SFDR | rows 6 to 8 | not built | | model not written |

The pending list, `signoff/pending`, names every row, cell and fault that is
not built yet. The planted faults built so far (a low-range diode finger left
open, two decoder column lines swapped) are both caught.

## Commands

The project needs the `signoff` command of this machine, ngspice 45 with
XSPICE and d_cosim, Icarus Verilog, Yosys, OpenROAD-flow-scripts and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | builds the decoder image and runs the whole DAC at the typical corner in both ranges, printing its figures |
| `make check` | builds everything, runs the pytest cases, runs `signoff run` whole on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs what it uses and calls `make check`. Other targets:
`make tables` (gm/ID and delay tables in `build/sizing/`), `make netlists`
(regenerates the array netlist and the whole-circuit decks and checks that
they equal the committed ones) and `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file: unit, array (generated from the floorplan), switch, latch, clock, bias, core and the whole circuit |
| `benches/` | plain ngspice decks, one for each transistor row, and the decoder's Icarus testbench |
| `rtl/` | the decoder |
| `flow/` | the decoder's stock OpenROAD flow and SDC |
| `huesteer/` | floorplan and switching order, measurement, bench post-processing, generators |
| `sizing/` | gm/ID and delay tables built in ngspice |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
