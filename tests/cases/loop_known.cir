Two transconductors in a positive loop with a known return ratio
* Supply for the operating-point print, 1 mA
Vsupply supply 0 1
Rsupply supply 0 1k

* Forward side of the break: 900 ohm and 1 pF
Rload drive 0 900
Cload drive 0 1p

* First stage: 1 mS into 1 kohm and 1 nF
G1 0 middle drive 0 1m
R1 middle 0 1k
C1 middle 0 1n

* Second stage: 1 mS into the return side, 900 ohm and 10 pF
G2 0 back middle 0 1m
R2 back 0 900
C2 back 0 10p
