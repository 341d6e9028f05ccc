Matrix solver of the whole core
===============================

Failure
-------

In the clean-clone CI on commit 8f038bf, the glitch bench at fast_hot in
the low range took 1,398 s of CPU, against 187 to 203 s for its other five
runs. It started late in the run and ended the specification check 23
minutes after the others had finished.

Cause
-----

The ngspice build on this machine solves the matrix with Sparse 1.3 unless
told otherwise (its log says "Using SPARSE 1.3 as Direct Linear Solver"). The
deck of that run, simulated again by hand with ``rusage all``, took the same
12,335 Newton iterations and 3,650 accepted time points as the high range,
but spent 1,120 s in the matrix factorisation against 14.5 s at typical: a
pivot order chosen once the reordering had run left a factor with far more
fill-in.

Fix
---

The glitch bench and the two whole-circuit benches (dac and power, written by
``huesteer/stimulus.py``) set ``.option klu``. The glitch deck at fast_hot in
the low range then took 158 s, with a factor time of 5.0 s, and its figures
agree with the Sparse 1.3 run: glitch 0.126231 pV s in both, carry 0.287256
against 0.287255 pV s, skew 3.593 against 3.589 ps. At typical in the high
range the glitch deck took 164 s against 171 s with every printed figure
equal, and the first 60 ns of the dac deck took 150 s against 174 s.

``signoff sim signoff/huesteer.toml dac --corner typical --samples 0 --at
high_range=1`` with KLU read fullscale_error_pct 0.263729 %, error_lsb
0.0137748 LSB and dynamic_spur_dbc -74.5485 dBc, against 0.263727 %,
0.013776 LSB and -74.5485 dBc in the CI on 8f038bf; the power bench at the
same corner read 3.69844 mW in both.

KLU is not set for the whole configuration. In the model bench's DC sweeps
it moved the transistors' own INL at typical from 0.0002 to 0.0155 LSB in
the high range and from 0.0003 to 0.045 LSB in the low range, against a
model that stayed at 0.0002 and 0.0003 LSB, while every fitted timing figure
of the core sequence agreed to four digits. The benches built on DC sweeps
(linearity, headroom, the model's sweeps) keep Sparse 1.3.

Power-up and recovery
---------------------

With the latches of the reduced gate swing (commit 730382c), the power-up and
recovery decks' operating point under Sparse 1.3 failed gmin and source
stepping and fell back to the state at time zero, with no current in the
array, so their final full scale read zero. Both decks now set ``.option
klu``, and their operating points converge. In the clean-clone CI on commit
f491131 the power-up bench read 3.18 to 5.33 us and a final error of at most
5.4e-5 LSB over the three CI corners and both ranges, and the recovery bench
3.08 to 3.58 us after power-up and 3.20 to 3.84 us after a RANGE change.
