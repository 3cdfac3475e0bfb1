* Garbled: a word after the parameters
.subckt bad A B
X1 A B A B sg13_lv_nmos w=1u l=0.13u as
.ends bad
