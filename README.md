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
 IREF, RANGE --> bias (cascode mirror, cap_cmim filters) --> VBN, VBC --> unit array (65 units, spares and a dummy ring, drawn)
```

D is sampled on the rising edge of the decoder clock, which comes from the
analog clock buffer. The latches are transparent while CLK is low, so every
switch moves at the falling edge of CLK. Code k puts k I_LSB on IOUTP and
255 - k on IOUTN, with I_FS = 256 I_LSB = 32 IREF (high range) or 8 IREF
(low range). Each latch drives full swing with an output stage sized for its
own switch and turns a switch off only after its partner has turned on, so
the common node of a pair never loses its path. Each switch gate also drives
a device of 0.6 of the switch's width on the opposite output, which takes
back the charge that the gate swing couples through the switch into its own
output.

## Ports

| port | direction | description |
|---|---|---|
| D[7:0] | input | straight binary code, launched after the falling edge of CLK and sampled at its next rising edge |
| CLK | input | 200 MHz clock, CMOS levels; the output moves on its falling edge |
| RST_N | input | active-low reset of the decoder, asserted asynchronously; resets to code 128 |
| RANGE | input | 1 for 2 mA full scale, 0 for 0.5 mA, static while converting |
| IREF | input | reference current, 62.5 uA nominal, 50 to 75 uA, sunk by the IP; the full scales scale with it |
| IOUTP, IOUTN | output | current outputs, each to 50 ohm to VDD |
| VDD | supply | analog supply of bias, array, switches, latches and clock buffer |
| VDDD | supply | decoder supply, same range as VDD |
| VSS | ground | common ground |

## Results

The figures below come from `make signoff` (`signoff run` whole on
`signoff/array.toml` and `signoff/huesteer.toml`) on commit f047722
(2026-12-22) on this machine, which ended in SIGNOFF PASS for both. Every
bench that holds the unit array simulates the capacitance-only extraction of
the drawn array, and every other block is its SPICE schematic (the headroom
bench holds the schematic unit). The whole circuit is the extracted core with
the decoder in Icarus. The model rows come from the real-number model, whose
parameters are transistor sweeps of the extracted array and switches at the
same corner. The corners are typical (tt, 1.2 V, 25 C), slow_cold (ss,
1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs).
Linearity, the range ratio and the model's INL agreement are the worst of
their fixed-seed mismatch samples at each corner (10, 10 and 3). The
datasheet, `doc/datasheet.rst`, gives every figure as min, typical and max.

| row | specification | typical | worst corner | source |
|---|---|---|---|---|
| DNL, high / low range | at most 0.7 LSB | 0.149 / 0.240 LSB | 0.291 LSB (slow_cold, low) | extracted array, mismatch |
| INL, high / low range | at most 1.0 LSB | 0.211 / 0.344 LSB | 0.412 LSB (slow_cold, low) | extracted array, mismatch |
| full-scale settling to 0.5 LSB from the falling CLK edge, 2 pF, high range | at most 3.5 ns | 1.07 ns | 1.48 ns (slow_cold) | extracted array |
| the same, low range (project row) | at most 3.5 ns | 1.47 ns | 1.79 ns (slow_cold) | extracted array |
| output noise at 100 kHz, code 128 | at most 40 pA/rtHz | 19.9 pA/rtHz | 20.4 pA/rtHz (slow_cold) | extracted array, estimate from .noise with the code held |
| output noise at 10 MHz (stretch) | 15 pA/rtHz | 13.4 pA/rtHz | 13.7 pA/rtHz (fast_hot) | the same |
| output noise at 100 kHz, code 255, high / low (stretch, project row) | 40 pA/rtHz | 259 / 110 pA/rtHz, missed | 281 pA/rtHz (slow_cold, high) | the same |
| high over low full scale | 3.92 to 4.08 | 3.966 to 3.998 | 3.952 (fast_hot) | extracted array, mismatch |
| supply power, high range | at most 6.5 mW | 3.12 mW | | whole circuit |
| supply power, low range | at most 2.6 mW | 1.28 mW | | whole circuit |
| full-scale current against 255/256 of 32 or 8 IREF, high / low | at most 2% | 0.249 / 0.330% | | whole circuit |
| differential full scale at codes 255 and 0, high / low | at most 2% | 0.249 / 0.330% | | whole circuit |
| largest error against the endpoint line, coherent sine | at most 0.5 LSB | 0.0090 LSB | 0.0096 LSB (fast_hot, high) | whole circuit, no mismatch |
| lowest vds - vdsat of a unit source or cascode at code 255 (project row) | at least 0 mV | 101.8 / 78.6 mV | 27.4 mV (slow_cold, low); 21.7 mV at ss, 1.08 V, 85 C, high | schematic unit |
| deepest common-node dip in a full-scale step | at most 50 mV | 25.8 mV | 27.3 mV (fast_hot, high) | extracted array |
| DC differential current at code 128 / 255, noise bench | 0.95 to 1.05 / 242 to 268 LSB | 0.997 / 254.4 LSB | 0.993 (slow_cold) / 257.4 LSB (fast_hot, low) | extracted array |
| recovery after power-up and a RANGE change | at most 20 us | 3.85 us | 4.03 us (slow_cold) | extracted array |
| decoder bench mismatches and unknown outputs after reset | 0 | 0 and 0 | | Icarus |
| decoder flow: violations, slack slow / fast at 5% derate | 0, at least 0 ns | 0, 0.710 / 0.361 ns | | routed, OpenROAD |
| array: DRC errors, LVS, unit-to-source map differences | 0, match, 0 | 0, match, 0 | | drawn layout |
| glitch impulse at 127 to 128, 63 to 64 and back, high / low (project row) | at most 1 pV s | 0.458 / 0.042 pV s | 0.627 pV s (slow_cold, high) | extracted array |
| INL from a 1% linear gradient, every direction and sign | below 0.05 LSB | 0.0199 LSB | 0.0199 LSB | model |
| bowl INL over row-by-row order's, 1% centre to corner | at most 0.6 | 0.2025 | 0.2025 | model |
| model full scale against the transistors' | within 0.5% | 4.5e-5 % | 4.5e-5 % (typical) | model and extracted array |
| model INL against the transistors' | within 0.3 LSB | 5.9e-5 LSB | 1.8e-4 LSB (fast_hot, mismatch) | model and extracted array |
| SFDR, full-scale tone at 24.8 MHz, 1024 samples (stretch) | at least 58 dB | 65.9 dB | 64.6 dB (fast_hot) | model |

The full-scale current moves with VDD by 0.12 %/V in the high range and
-0.36 %/V in the low range at typical, and by at most 0.28 %/V (high) and
-1.84 %/V (low) at the other corners and at ss, 1.08 V, 85 C (headroom bench,
bias with one cell of each weight). The crossing corners and a 30-sample
mismatch sweep, run outside CI, are recorded in `doc/verification.rst`.

Every row, cell and fault of the specification is built. The pending list,
`signoff/pending`, holds only the unmet stretch row for noise at code 255,
which gates nothing. The planted faults (a low-range diode finger left open,
two decoder column lines swapped, the Q-squared order replaced by row-by-row
order in the floorplan, a unit's drain strapped to the neighbouring source,
two units of different sources swapped in the layout) are all caught.

## Unit array

![unit array](doc/array_layout.png)

The array is drawn by `layout/array.py` (gdstk) from the floorplan in
`huesteer/floorplan.py`, on a 10 by 11 grid of 10.53 by 9.36 um slots with a
ring of dummy units. Every unit has the same orientation, VBN and VBC run
along the rows, and every source's drain strap has the same length. The GDS
is built by `make layout` into `build/layout/` and is not committed;
`layout/render.py` draws the picture above.

| figure | value |
|---|---|
| area | 13008 um^2 (119.4 by 108.9 um) |
| wiring capacitance, all nets | 1514 fF |
| each MSB source's drain net | 70 to 77 fF |
| VBN / VBC | 759 / 280 fF |

## Commands

The project needs the `signoff` command of this machine, ngspice 45 with
XSPICE and d_cosim, Icarus Verilog, Yosys, OpenROAD-flow-scripts, KLayout's
Python module, gdstk and matplotlib from PyPI and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | builds the decoder image and the array's GDS and runs the whole DAC at the typical corner in both ranges, printing its figures |
| `make check` | builds everything, runs the pytest cases, runs `signoff run` whole on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs what it uses and calls `make check`. Other targets:
`make tables` (gm/ID and delay tables in `build/sizing/`), `make netlists`
(regenerates the array netlist and the whole-circuit decks and checks that
they equal the committed ones), `make test`, `make layout` (the array's GDS in
`build/layout/`), and runs outside CI whose results stand in
`doc/verification.rst`: `make mismatch` (low-range linearity and the range
ratio over 30 fixed-seed samples at each corner), `make crossing` (each
block's shortest bench at the crossing corners of
`signoff/crossing/corners.toml`) and `make longrun` (the real-number model over
200 fixed seeds at each corner, with the unit's sigma from its own mismatch
runs), and `make powerup` (power-up with CLK held high at each corner, for the
datasheet's application notes). `make datasheet` redraws the datasheet's plots
from the records of the last whole `signoff run` (`huesteer/plots.py`) and the
picture of the drawn array (`layout/render.py`).

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file: unit, array (generated from the floorplan), switch, latch, clock, bias, core and the whole circuit |
| `benches/` | plain ngspice decks, one for each transistor row, and the decoder's Icarus testbench |
| `rtl/` | the decoder |
| `model/` | the real-number SystemVerilog model of the analog core, and the DAC model with the decoder in front of it |
| `flow/` | the decoder's stock OpenROAD flow and SDC |
| `huesteer/` | floorplan and switching order, measurement, bench post-processing, the model bench and the model's long runs, mismatch sweep summary, datasheet plots, generators |
| `layout/` | the array's gdstk script, its map bench and its picture |
| `sizing/` | gm/ID and delay tables built in ngspice |
| `signoff/` | sign-off configurations (the models configuration and the drawn array's), the locked limits, the crossing corners and the pending list |
| `doc/` | datasheet and its plots, verification, design review and design notes |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
