Reference finger definition
===========================

Failure
-------

The bias's 32 reference fingers were typed as device pairs with the unit's
sizes, so a change of the unit did not reach them. A subcircuit ``finger``
placed in circuits/unit.spice and used by the bias stopped signoff with "the
schematic of bias has no .subckt finger, which bias uses".

Cause
-----

signoff takes each library cell's subcircuits from that cell's own
schematic, and ``finger`` is not a library cell. The unit itself cannot
instantiate ``finger`` either, because huesteer/write_array.py and
layout/array.py read the unit's own device lines (two devices a finger,
ng=1, one width for cascode and source).

Fix
---

``finger`` is defined once in circuits/bias.spice and is used by the 32
reference fingers and by the 1-LSB cell of the headroom bench. A pytest case
(tests/test_circuits.py) compares its devices, the cascode-bias branch's
source fingers and the trim finger with the unit's, so a change of the unit
that the bias does not follow fails the tests. Sharing one definition needs ``finger`` as a
library cell in huesteer.toml, with write_array.py and layout/array.py
reading it in place of the unit's device lines.
