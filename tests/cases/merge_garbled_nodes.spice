* Garbled: a MOS with three nodes
.subckt bad A B
X1 A B A sg13_lv_nmos w=1u l=0.13u
.ends bad
