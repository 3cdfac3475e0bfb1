* Garbled: a continuation of a comment
.subckt bad A B
* first finger
+ w=1u l=0.13u
.ends bad
