* Garbled: a capacitor whose value is cut
.subckt bad A B
C1 A B 1.5e
.ends bad
