* Garbled: a width that is no number
.subckt bad A B
X1 A B A B sg13_lv_nmos w=1.2.3u l=0.13u
.ends bad
