Strapping every strip of the cascode made it oscillate
=====================================================

Seen
----
The first redraw of the core put a Metal2 strap over every source, drain and
mid strip of M1 and M2 (5 um fingers, M2 in 32), with the source and drain plates
over the lower half of each device and the mid bar over the upper half. It met
every current density at 10.6 mA, but on the extracted core
(``signoff sim signoff/hemla.toml sp noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold``
in a working copy, 2026-12-25) K fell to 0.84 to 0.96 near 8 GHz at every
corner, mu from 3 to 20 GHz to 0.973 (ff_cold), K with one downbond lifted to
0.789, and NF at tt rose from 1.88 to 1.99 dB. The extraction read 58 fF from
drain to mid (19.6 fF before), 109 fF from source to mid (36.7 fF), 18 fF from
gate to mid (5.9 fF) and 16 fF from gate to source (5.6 fF). Raising Rdamp to
about 42 ohm made it worse (K 0.86 at ff_cold, NF 2.19 dB at tt).

Cause
-----
A strap beside every strip puts the drain and mid straps 0.23 um apart along
the whole of M2. Each coupling was added alone, as a capacitor in the extracted
netlist of the signed-off core (commit d2b38fe), and the sp deck of that sign-off
run again at ff_cold:

======================  ==========  ================
Added                    K           mu, 3 to 20 GHz
======================  ==========  ================
nothing                  1.075       1.041
10 fF drain to mid       1.066       1.022
19 fF drain to mid       1.036       1.006
38 fF drain to mid       0.834       0.973
20 fF drain to source    0.996       0.999
70 fF source to mid      1.071       1.039
12 fF gate to mid        1.074       1.043
======================  ==========  ================

Only the drain's coupling to the input side moves stability. The gate's
couplings cost noise instead: the same kind of rerun of the noise deck at tt
gave 0.059 dB more NF for 10 fF from gate to mid, 0.012 dB for 9 fF from gate to
source and 0.023 dB for 30 fF from mid to vss.

Fix
---
M2 is drawn as 80 fingers of 2 um with no strap, so each strip's current stays
within Metal1's limit, and each drain and mid strip reaches its plate through its
own pad and vias rather than a bar across the other net's strips (drain to mid
29 fF). M1's source straps cover only the lower half of their strips and its mid
straps only the upper half, so no strap runs beside a strap of the other net
(source to mid 46 fF). The top gate bus is Metal2 alone and the mid bar stops
0.6 um short of it (gate to mid 9.4 fF), and the source plate leaves through a
window beside the gate feed, not across the whole bottom gate bus (gate to source
10.6 fF). Every stability row then holds at every corner, and the coils were
re-derived on this drawing (doc/runs/coils_redraw.txt). NF stays 0.02 dB above the
core as first drawn at tt (1.90 against 1.88 dB) and 0.07 dB at ss_hot (2.51
against 2.44 dB), which the gate buses' capacitance and M2's short fingers cost. The merged-diffusion cascode, which has
no mid metal at all, was drawn and compared as well (doc/runs/merged_cascode.txt).
