* Bond pad with the 2 kV ESD diodes
.subckt pad pad vdd vss
Cpad pad vss 50f
XDup vdd pad vss diodevdd_2kv
XDdown vdd pad vss diodevss_2kv
.ends pad
