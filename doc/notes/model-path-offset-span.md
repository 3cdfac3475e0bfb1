# The model held the receiver's path offset flat outside its measured gaps

Symptom: the model bench measured the far tap's path offset t_rx at gaps of 0.1, 0.3, 1 and
4 ns and interpolated it at each code's generator width with numpy's interp, which returns the
end value outside the gaps. The generator's own width runs from about 80 ps (W = 0, ff_hot) to
about 5.5 ns (W = 63, ss_cold), so both ends of the width-code curve used an offset that no
run had measured, and nothing said so.

Cause: the gaps were chosen at tt, where every generator width lay inside them.

Fix: the receiver deck has far-tap copies at 0.05, 0.1, 0.3, 1, 4 and 8 ns, and the model
raises when a generator width falls outside them. In the model bench at tt and ss_cold (bias_ref
and code_bank merged, delay_gen extracted) t_rx was the same at 4 ns and 8 ns (60.05 ps and
93.11 ps), so the longest codes did not move. At 0.05 ns it was 56.0 ps at tt and 76.0 ps at
ss_cold, against 59.7 ps and 91.4 ps at 0.1 ns, so a generator width under 0.1 ns now takes a
smaller offset than before.
