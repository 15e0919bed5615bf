The model's blocks cannot share the package's ground
====================================================

Seen
----
Once the testbenches carried the package, the model's gain factors no longer
multiplied to the simulated S21. At tt on the schematic, the model gives
13.01 dB at 5.25 GHz and the packaged amplifier 12.59 dB
(``python3 -m pytest -q -rx -s tests/test_model.py``, 2026-12-24, with Lg
2.3 nH, Ls 0.5 nH and the 140 um output mirror). On the extracted core the gap
is 0.71 dB, 12.98 against 12.27 dB (``make model``, tt,
``doc/runs/model_tt.txt``). The noise figure still agrees, within 0.007 dB at
every corner (``doc/runs/signoff_hemla.txt``).

Cause
-----
The model chains two-ports whose common terminal is the board. In the
amplifier, the drain current returns through the supply decap and the
downbonds, so the die's vss moves, and the input pad, M1's bulk and the coils'
substrate capacitance all sit on it. A chain of two-ports has no node that
its blocks could share. A trial that gave the tank and input-impedance blocks
their own copy of the package made the gap larger (13.32 against 12.22 dB,
Lg 2.5 nH and the 120 um mirror), because each copy of the downbonds then
carried only its own block's current.

Fix
---
None yet. The blocks keep the die's vss on the board
(``hemla.blocks.supply_and_pads``), and only the whole-amplifier decks that the
model is compared with carry the package. The S21 check stays in
``tests/test_model.py`` as an expected failure and is listed in
``signoff/pending`` (model-package-ground). The model's rebuild from the FET's
equations must treat the die's vss as a node of its own, loaded by the
downbonds and shared by the blocks.
