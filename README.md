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
(low range). Each latch drives its pair's gates between VDD and a shared
off level a few hundred millivolts below VDD, which an off-switch replica
sets so that an off switch passes a few hundredths of a percent of its
cell's current at every corner, range and IREF. The reduced swing keeps the
charge that each switching event puts on the common nodes small. Each latch
has an output stage sized for its own switch and turns a switch off only
after a copy of its partner's pull-up shows that the partner is on, so the
common node of a pair never loses its path. Each switch gate also drives a
device of 0.6 of the switch's width on the opposite output, which takes back
the charge that the gate swing couples through the switch into its own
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

The table below describes the circuit of commit 8f038bf, before the switch row
and bias were drawn and before the gates moved to the reduced swing, except
its settling, glitch and power-up rows. Those come from the circuit as it is
now, the drawn core with the array, the shielded switch row and the bias
extracted, in the clean-clone CI on commit db89790 (2026-12-24), and their
worst corners also from `make crossing` on commit 0c5b9f4. The rest of the
table's refresh is open. The clean-clone CI on commit f491131 ended in SIGNOFF
PASS on every configuration, with a dynamic spur of -71.7 to -74.0 dBc over
the CI corners and both ranges (`doc/verification.rst`, CPU time, and the
design note Dynamic spur on the drawn switch row).

The figures below come from the whole sign-off run of the clean-clone CI
(`.ci/run`, which calls `make check`) on commit 8f038bf (2026-12-22) on this
machine. The clean-clone CI on commit 70569b2 (2026-12-23), with KLU in the
transient-only whole-core decks, read every figure within 0.06 % of these,
except the model's period-averaged agreement, which that commit judges over
12 codes in place of 18 and which is given from that run. Every bench that holds the unit array simulates the
capacitance-only extraction of the drawn array, and every other block is its
SPICE schematic (the headroom bench holds the schematic unit and latches).
The whole circuit is the extracted core with the decoder in Icarus. The model
rows come from the real-number model, whose parameters are transistor sweeps
of the extracted array and switches and a code sequence through the
latch-driven core at the same corner. The corners are typical (tt, 1.2 V,
25 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V,
85 C, passives bcs). Linearity, the range ratio and the model's INL agreement
are the worst of their fixed-seed mismatch samples at each corner (10, 10
and 3). The datasheet, `doc/datasheet.rst`, gives every figure as min,
typical and max over the CI corners and the crossing and mismatch runs that
exist, each with its run.

| row | limit | typical | worst corner | source |
|---|---|---|---|---|
| DNL, high / low range | at most 0.7 LSB | 0.086 / 0.142 LSB (median of 10) | 0.347 LSB (slow_cold, low) | extracted array, mismatch |
| INL, high / low range | at most 1.0 LSB | 0.111 / 0.182 LSB (median of 10) | 0.464 LSB (slow_cold, low) | extracted array, mismatch |
| full-scale settling to 0.5 LSB from the falling CLK edge, 2 pF, high range | at most 3.5 ns | 1.39 ns | 1.68 ns (slow_cold; also at ss, 1.08 V, -40 C, crossing 0c5b9f4) | drawn core, CI db89790 |
| the same, low range (project row) | at most 3.5 ns | 1.14 ns | 1.48 ns (slow_cold); 1.69 ns at ss, 1.08 V, 85 C (crossing 0c5b9f4) | drawn core, CI db89790 |
| wrong-way peak of a full-scale step over the step, both ranges (project row) | at most 25 % | 0.48 / 1.32 % | 1.96 % (slow_cold, low) | extracted array |
| output noise at 100 kHz, code 128 | at most 40 pA/rtHz | 19.9 pA/rtHz | 20.3 pA/rtHz (slow_cold) | extracted array, estimate from .noise with the code held |
| output noise at 10 MHz (stretch) | 15 pA/rtHz | 13.4 pA/rtHz | 13.7 pA/rtHz (fast_hot) | the same |
| output noise at 100 kHz, code 255, high / low (stretch, project row) | 40 pA/rtHz | 259 / 109 pA/rtHz, missed | 279 pA/rtHz (slow_cold, high) | the same |
| high over low full scale | 3.92 to 4.08 | 4.014 (median of 10) | 3.985 (fast_hot) to 4.037 (slow_cold) | extracted array, mismatch |
| supply power, high range | at most 6.5 mW | 3.70 mW | 4.29 mW (fast_hot, project row) | whole circuit |
| supply power, low range | at most 2.6 mW | 1.86 mW | 2.26 mW (fast_hot, project row) | whole circuit |
| full-scale current against 255/256 of 32 or 8 IREF, high / low | at most 2% | 0.264 / 0.559% | | whole circuit |
| differential full scale at codes 255 and 0, high / low | at most 2% | 0.264 / 0.560% | | whole circuit |
| largest error against the endpoint line, coherent sine | at most 0.5 LSB | 0.0138 LSB | 0.0145 LSB (slow_cold, high) | whole circuit, no mismatch |
| largest spur of the period averages, 64-sample sine at bin 7, high / low (project row) | at most -66 dBc | -74.6 / -72.7 dBc | -67.4 dBc (slow_cold, low) | whole circuit, no mismatch |
| lowest vds - vdsat of a unit source or cascode at code 255, IREF 50 to 75 uA (project row) | at least 0 mV | 65.5 / 82.9 mV at 62.5 uA | 6.4 mV (slow_cold, low, 50 uA); 6.6 mV at ss, 1.08 V, 85 C, high, 75 uA | schematic unit and latches |
| deepest common-node dip in a full-scale step | at most 50 mV | 28.4 mV | 30.7 mV (fast_hot, high) | extracted array |
| DC differential current at code 128 / 255, noise bench | 0.95 to 1.05 / 242 to 268 LSB | 0.997 / 254.3 LSB | 0.993 (slow_cold) / 252.3 LSB (slow_cold, low) | extracted array |
| recovery after power-up and a RANGE change, ideal IREF | at most 20 us | 3.27 / 3.47 us | 3.84 us (slow_cold, RANGE change); 3.94 us at ss, 1.08 V, 85 C, after power-up (crossing 0c5b9f4) | drawn core, CI db89790 |
| recovery after a 100 ns power-up, IREF from a PMOS mirror, high / low (project row) | at most 20 us | 3.46 / 5.29 us | 5.33 us (fast_hot, low) | drawn core, CI db89790 |
| VDD minus the IREF pin from 200 ns after that ramp, high / low (project row) | at least 0.25 V | 0.440 / 0.641 V | 0.276 V (slow_cold, high) | drawn core, CI db89790 |
| decoder bench mismatches and unknown outputs after reset | 0 | 0 and 0 | | Icarus |
| decoder flow: violations, slack slow / fast at 5% derate | 0, at least 0 ns | 0, 0.710 / 0.361 ns | | routed, OpenROAD |
| array: DRC errors, LVS, unit-to-source map differences | 0, match, 0 | 0, match, 0 | | drawn layout |
| glitch impulse at 127 to 128, 63 to 64 and back, high / low (project row) | at most 1 pV s | 0.312 / 0.063 pV s | 0.312 pV s (typical, high); 0.367 pV s at ss, 85 C, VDD 1.08 V, VDDD 1.32 V (crossing 0c5b9f4) | drawn core, CI db89790 |
| glitch impulse at 0 to 16 and 16 to 32 against the step through the load's pole, high / low (project row) | at most 1 pV s | 0.423 / 0.015 pV s | 0.588 pV s (slow_cold, high) | drawn core, CI db89790 |
| INL from a 1% linear gradient, every direction and sign | below 0.05 LSB | 0.0198 LSB | 0.0203 LSB (slow_cold, mismatch) | model |
| bowl INL over row-by-row order's, 1% centre to corner | at most 0.6 | 0.2030 | 0.2051 (slow_cold, mismatch) | model |
| model full scale against the transistors' | within 0.5% | 4.8e-5 % | 5.1e-5 % (slow_cold, mismatch) | model and extracted array |
| model INL against the transistors' | within 0.3 LSB | 6.2e-5 LSB | 9.3e-5 LSB (fast_hot, mismatch) | model and extracted array |
| model's period-averaged output against the latch-driven core's, 12 codes, high / low (project row) | at most 0.5 LSB | 0.200 / 0.285 LSB | 0.415 LSB (slow_cold, low); 0.421 LSB over the 18 codes of CI on 8f038bf | model and extracted array |
| SFDR, full-scale tone at 24.8 MHz, 1024 samples (stretch) | at least 58 dB | 66.2 dB (ideal quantizer 65.8 dB) | 65.9 dB (slow_cold) | model |

The full-scale current moves with VDD by 1.37 %/V in the high range and
1.15 %/V in the low range at typical, and by at most 2.34 %/V over the corners
and the IREF range (headroom bench, bias with one cell of each weight). The
crossing corners and a 30-sample mismatch sweep were run outside CI on commit
6823427, before the switch drive and bias were changed, and the crossing
corners again on commit 0c5b9f4 with the drawn circuit
(`doc/verification.rst`, Crossing corners).

Every row, cell and fault of the specification is built. The pending list,
`signoff/pending`, holds the unmet stretch row for noise at code 255, which
gates nothing, and the parts not built yet: the review findings R27, R29 (in
part), R30, R31 and P15, the drawn latch row and clock, the modes and the
macro. The planted faults (a low-range diode finger left open,
two decoder column lines swapped, the Q-squared order replaced by row-by-row
order in the floorplan, the switch pairs' neutralizing devices tied to their
own outputs, a unit's drain strapped to the neighbouring source, two units of
different sources swapped in the layout) are all caught.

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
`signoff/crossing/corners.toml`, and the settling, glitch and dac benches at
the two split-supply corners, VDD and VDDD apart) and `make longrun` (the
real-number model over 200 fixed seeds at each corner, with the unit's sigma
from its own mismatch runs). `make powerup` runs the power-up rows alone at
every corner in both ranges. `make datasheet` redraws the datasheet's plots
from the records of the last whole `signoff run` (`huesteer/plots.py`, which
also draws the glitch at the 127 to 128 carry and the timing diagram from
the decoder's constraints) and the picture of the drawn array with its pin
names and a scale bar (`layout/render.py`, which takes any GDS with text
labels on its top cell). `python3 -m huesteer.plots RUN doc --only
glitch,timing` draws some of the plots alone. The outcap bench
(`benches/outcap.sp`) is judged by no row. It gives the datasheet's output
and input capacitance and the IREF pin voltage.

## Run times

On this machine, eight cores:

| command | wall | CPU | run |
|---|---|---|---|
| `make sim` | 22.4 min | 43.9 min | clean clone of 0c5b9f4, empty HOME, beside a `make crossing` on six cores (17.5 and 34.4 on 70569b2) |
| `make check`, the clean-clone CI | 58.1 min | 387 min | `.ci/run` on f491131, empty HOME (42.0 and 270 on 70569b2, before the row and bias were drawn) |
| `signoff sim ... fullscale --corner typical --samples 0` | 26 s | 26 s | clean clone of 15cce0d |
| `signoff sim ... glitch --corner typical --samples 0 --at high_range=1 -j 1` | 2.8 min | 2.8 min | the same |
| `signoff sim ... outcap --corner typical,slow_cold,fast_hot --samples 0 --at high_range=0,1 -j 2` | 2.3 min | 4.4 min | the same, with the outcap bench added |
| `signoff sim signoff/huesteer.toml flow` | 1.6 min | 1.7 min | the same |

`make sim` prints a line before each of its two benches. The clean-clone CI
of commit f491131 spent 39.2 minutes of its 58.1 on the spec check and 14.9
on the planted faults of `signoff/huesteer.toml`; its per-bench table is in
`doc/verification.rst` (CPU time). The clean-clone CI of commit 70569b2
spent 28.6 minutes of its 42.0 on the spec check and
11.9 minutes of planted faults for `signoff/huesteer.toml`, under the 50
minutes planned for the rows beyond the specification and over the 30 that
the specification aims at. `make signoff` runs twelve runs at a time on eight
cores, because signoff gives each planted fault the run's cores over the
number of faults (design note CPU time of the whole-circuit benches). What
takes CI past 30 minutes, in CPU minutes of the clean-clone CI of commit
899d447, where eight runs shared eight cores: the dac bench's six 64-sample
sines of the whole circuit, 97.9 (15 to 17 minutes a run); the model bench,
54.1, of which each of the three nominal runs, with the latch-driven core's
sequence in both ranges, took 11 to 12.5 minutes; linearity, 27.3 (60
mismatch runs); power, 20.0 (before its deck was cut to its window, 80.2 ns
in place of 97.6 ns); glitch, 18.1; fullscale, 14.5; settling, 14.3; the rest 10.
Among the faults, the floorplan fault reruns the model bench at the three
corners, which sets the end of the faults. The locked rows run first and
signoff starts runs in row order, so the dac runs start after the first
linearity, settling, noise, fullscale, power and model runs.

## Rerunning a bench by hand

`signoff sim` writes every run's deck into its `--out` folder, so a run can
be repeated in plain ngspice. For one fullscale run at typical:

```
signoff sim signoff/huesteer.toml fullscale --corner typical --samples 0 --out build/rerun
mkdir build/byhand
cp build/rerun/spec/fullscale/typical/run.sp build/rerun/spec/fullscale/typical/cells.spice build/byhand/
cp build/rerun/spice/.spiceinit build/byhand/
cd build/byhand && ngspice -b run.sp
```

| file | contents |
|---|---|
| `OUT/spice/.spiceinit` | one for the whole `--out` folder: one thread, the kit's OSDI models, the project root as source path and the configuration's `init` lines |
| `OUT/spec/BENCH/RUN/run.sp` | the deck with the corner's `.lib` lines, the options, `.temp`, the `.param` lines and every project file it includes written in |
| `OUT/spec/BENCH/RUN/cells.spice` | the netlists of the listed cells, the array as its capacitance-only extraction |
| `OUT/spec/BENCH/RUN/run.log`, `run.log.cmd` | ngspice's output and the command that signoff ran |
| `OUT/spec/BENCH/RUN/post.log`, `post.log.cmd` | the post's figures and its command, for benches with a post |
| `OUT/spec/BENCH/RUN/cosimNNNN` | a link to `build/decoder.vvp`, named in the deck, for benches with the decoder (dac, power) |

RUN is the corner, followed by `_high_range_1.0` and the like for each
`--at` parameter and `_sample_N` for a mismatch sample. ngspice reads
`.spiceinit` from the folder it runs in, so it must be copied beside the
deck, and so must the cosim link (`cp -P`) of a deck with the decoder. The
rerun above printed the same full scales as signoff (1.99485 and 0.497225 mA
on commit 15cce0d). A post is rerun from the project root on the run
folder, with the supply that the deck used, for example
`SIGNOFF_VDD=1.2 python3 -m huesteer.posts glitch build/rerun/spec/glitch/typical_high_range_1.0`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file: unit, array (generated from the floorplan), switch, switch row, latch, off level, clock, bias, core and the whole circuit |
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
