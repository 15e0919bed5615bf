The model's noise read low with Ls at the device block's source
===============================================================

Seen
----
The first model took the device block's noise currents from its fit alone and
gave the source port minus the sum of the gate and drain currents, as for a
three-terminal device. On the extracted core at tt it read NF 1.707 dB where the
noise testbench reads 1.842 dB at 5.25 GHz. The device block with Ls from a
50 ohm source read 1.17 dB against 1.48 dB from ngspice on the same network,
and 0.98 dB against 1.21 dB with an ideal noiseless Ls (scratch runs of the
model's block decks on the extracted core, tt, 2026-12-24).

Cause
-----
The block is not a three-terminal device. M2's channel noise and the part of
M1's drain noise that the mid node's capacitance takes return to ground, not
through M1's source. The measured correlation of the gate and source
short-circuit currents had the opposite sign to the three-terminal estimate
(-1.26e-23 against +0.60e-23 A^2/Hz), so Ls fed the wrong noise back onto the
gate.

Fix
---
``hemla/blocks.py`` measures the short-circuit noise currents of gate, drain
and source with the source port as a real port: three .noise runs for their
spectra and six for the real and imaginary parts of their cross spectra (the
imaginary part through a 45 degree RC behind a unity VCVS). The fit still gives
the gate and drain rows, which agree with the measured ones within 0.1 % of the
drain current's spectrum, and the measured source row completes the matrix.
The model then reads 1.841 dB against 1.842 dB at tt, and within 0.003 dB of the
testbench at every corner (``make model`` and ``signoff sim signoff/hemla.toml
model``, extracted core, 2026-12-24).
