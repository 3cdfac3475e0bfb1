* ---------------------------------------------------------------------------
* code_300.inc   Width code nearest 300 ps at tt (generated)
* ---------------------------------------------------------------------------
* Written by python3 benches/far_tap.py > benches/code_300.inc from CODE_300
* in benches/far_tap.py. Edit CODE_300 there and rewrite this file.
.param code_300 = 16
