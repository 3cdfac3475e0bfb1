Auclane delay cell alone: stage delays on the W = 63 bias and on IFIX
* ---------------------------------------------------------------------------
* cell_edges.sp   One delay cell on each branch's bias, both input edges
* ---------------------------------------------------------------------------
* Each cell has the generator's bias leg, start NAND and sense inverter. Each
* input level is held for 20 ns, so that an edge twice as slow as at ss_cold
* still ends. IFLOOR is left open, because bias_ref's outputs are copies
* outside its loop.
.include $ROOT/cir/delay_branch.sp

* ---- supply and input -----------------------------------------------------------
Vdd    vdd   0 {vdd}
Rw63   w63   vdd 50
Vin    src   0 pulse({vdd} 0 1n 100p 100p 20n 60n)
Rin    src   in 50

* ---- bank at W = 63 ---------------------------------------------------------------
XREF   vdd 0 ibank ifloor                                    bias_ref
XBANK  vdd 0 ibank w63 w63 w63 w63 w63 w63 icode ifix        code_bank

* ---- code branch --------------------------------------------------------------------
XBC    vdd 0 icode vbp_code                 branch_bias
XSTC   vdd 0 vdd in code_in                 branch_start
XCODE  vdd 0 code_in code_out vbp_code icode  delay_cell
XSNC   vdd 0 code_out code_sense            branch_sense

* ---- fast branch ----------------------------------------------------------------------
XBF    vdd 0 ifix vbp_fix                   branch_bias
XSTF   vdd 0 vdd in fix_in                  branch_start
XFIX   vdd 0 fix_in fix_out vbp_fix ifix    delay_cell
XSNF   vdd 0 fix_out fix_sense              branch_sense

* ---- output wiring as extracted on the drawn branch (about 20 fF) -----------------------
XCWC   code_out  0  cparasitic c=20f
XCWF   fix_out   0  cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
save v(code_in) v(xcode.mid) v(code_out) v(fix_in) v(xfix.mid) v(fix_out)
tran 5p 45n 0 20p
wrdata cell.dat v(code_in) v(xcode.mid) v(code_out) v(fix_in) v(xfix.mid) v(fix_out)
.endc
.end
