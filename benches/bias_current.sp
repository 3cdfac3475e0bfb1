bias_current
* ---------------------------------------------------------------------------
* bias_current.sp   Reference output current into the bank diode
* ---------------------------------------------------------------------------

* ---- supplies --------------------------------------------------------------
* The bank diode has its own supply, so that its current is IBANK.
Vsupply  vdd       0  pwl(0 0 1u 0 11u {vdd})
Vbank    vdd_bank  0  pwl(0 0 1u 0 11u {vdd})

* ---- reference and its loads -----------------------------------------------
Xref   vdd  0  ibank  ifloor  bias_ref

* code_bank's diode XD and slew_bias's floor diode XMNF
XLB    ibank   ibank   vdd_bank  vdd_bank  sg13_lv_pmos w=5u  l=3u ng=5 as=1.1p  ad=1.1p  ps=8.2u   pd=8.2u
XLF    ifloor  ifloor  0         0         sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

.control
option method=gear reltol=1e-4
save i(vbank)
tran 2n 14u 0 5n

* ---- current after settling ------------------------------------------------
* A failed measure keeps its old value, so the positive start marks a failure.
let ibank_avg = 1
meas tran ibank_avg avg i(vbank) from=13u to=14u
if ibank_avg lt 0
  let ibank_ua = -ibank_avg * 1e6
  echo "ibank_ua = $&ibank_ua"
else
  echo "ibank measure failed"
end
.endc

.end
