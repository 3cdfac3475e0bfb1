# ---------------------------------------------------------------------------
# Makefile   Auclane set-up, benches, tests and sign-off
# ---------------------------------------------------------------------------
CORNER     ?= tt
CODE       ?=
SCRATCH    ?= /tmp/auclane-shares
SAMPLES    ?= 12
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG     := signoff/auclane.toml

.PHONY: setup test row startup startup_off mismatch segment taps tap_cin delay_law jitter model typical-curve tester code300 shares crossings logic flow ring_cosim netlist example signoff lock clean plots

# ---- set-up ----------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "setup: $(PYTHON_EXE) has no klayout module (set PYTHON_EXE)" >&2; exit 1; }

# ---- tests -----------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ---- benches ---------------------------------------------------------------
# Every bench simulates the drawn blocks from their GDS, so each needs the layout.

# The main job: the whole row at CORNER with both end codes, in one run at the nominal
# gating rate and pixel load. The rows that other conditions and the mismatch samples
# judge are left to make signoff, so signoff's own exit status does not stop the target,
# and row_report.py fails when the figures are missing. CODE adds one width code, 0 to 63.
ROW_OUT ?= build/row
row: layout
	@if [ -n "$(CODE)" ]; then \
	  case "$(CODE)" in *[!0-9]*) echo "row: CODE must be a whole number from 0 to 63, not '$(CODE)'" >&2; exit 2;; esac; \
	  if [ "$(CODE)" -gt 63 ]; then echo "row: CODE must be from 0 to 63, not $(CODE)" >&2; exit 2; fi; \
	fi
	@echo "row: the whole row at $(CORNER), width codes 0 and 63$(if $(CODE), and $(CODE)), ten taps:"
	@echo "row: one ngspice run of about $(if $(CODE),2,1.5) CPU-minutes; its log is $(ROW_OUT).log"
	@signoff sim $(CONFIG) row --corner $(CORNER) --samples 0 --at fgate=25e6 --at c_pixel=2e-15 \
	  $(if $(CODE),--at code_extra=$(CODE)) --out $(ROW_OUT) > $(ROW_OUT).log 2>&1 || true
	@$(PYTHON) benches/row_report.py $(ROW_OUT)
	@$(PYTHON) doc/plot_row.py $(ROW_OUT)/spec/row/*/ $(ROW_OUT).png
	@echo "row: taps plotted in $(ROW_OUT).png"

startup startup_off segment taps tap_cin delay_law jitter model: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The model's far-tap width at every code at tt, which the tester procedure reads. Rerun
# after any change to the delay path, then commit auclane/typical_curve.csv.
typical-curve: layout
	rm -rf build/typical-curve
	signoff sim $(CONFIG) model --corner tt --out build/typical-curve
	cp build/typical-curve/spec/model/tt/width_curve.csv auclane/typical_curve.csv

mismatch: layout
	signoff sim $(CONFIG) mismatch --corner tt

# Needs auclane/typical_curve.csv from the model.
tester: layout
	signoff sim $(CONFIG) tester --corner $(CORNER)

# Search the code nearest 300 ps at both ends of the mismatch bench and record it. Rerun
# after any change to the delay path, then commit doc/code_300ps.txt.
code300: layout
	signoff sim $(CONFIG) code300 --corner tt --at vdd=1.08 --at temp=-20,85 -j 2 --out build/code300
	$(PYTHON) benches/code_record.py build/code300 > build/code_300ps.txt
	mv build/code_300ps.txt doc/code_300ps.txt
	cat doc/code_300ps.txt

# Mismatch bench with one block in mismatch at a time. The patched copies of the project go
# to SCRATCH, which must lie outside it; the table goes to standard output.
shares: layout
	$(PYTHON) benches/mismatch_shares.py $(SCRATCH) --samples $(SAMPLES) --jobs 3

# ---- test logic ----------------------------------------------------------------
# The Icarus benches and the OpenROAD flow have no corner. ring_cosim runs the drawn
# ring at tt with test_ctrl acting through d_cosim (about 4 CPU-minutes).
logic flow:
	signoff sim $(CONFIG) $@

ring_cosim: layout
	signoff sim $(CONFIG) ring_cosim --corner tt

# ---- crossings ---------------------------------------------------------------
# Each block's shortest bench at the two crossing conditions of
# benches/crossings.toml. Outside CI; the results are kept in doc/crossings.rst.
CROSSING_BENCHES ?= startup startup_off delay_law taps row

crossings: layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner ss_cold_hv,ff_hot_lv --samples 0 -j 6 --out build/crossings

# ---- integration -------------------------------------------------------------
# netlist writes the whole row in one file, the drawn blocks from build/merged and the
# rest from their schematics, for an integrator's own deck. example runs examples/row_tt.sp
# in plain ngspice from its own folder, so that ngspice reads the .spiceinit there, and
# fails unless its three far-pixel widths are within 1 % of the datasheet's.
netlist: layout
	$(PYTHON) benches/row_netlist.py

example: netlist
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "example: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
	@mkdir -p build/example
	@echo "example: examples/row_tt.sp in plain ngspice, three codes; its log is build/example/row_tt.log"
	@cd examples && ngspice -b row_tt.sp > ../build/example/row_tt.log 2>&1 || \
	  { tail -n 20 ../build/example/row_tt.log >&2; echo "example: ngspice failed" >&2; exit 1; }
	$(PYTHON) benches/example_check.py build/example/row_tt.log

# ---- sign-off --------------------------------------------------------------
signoff: layout
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build spec

# ---- layout ----------------------------------------------------------------
# PYTHON_EXE must be a Python with the klayout module. The benches simulate the drawn
# blocks from build/merged, Magic's netlists with their parallel fingers merged. In
# delay_gen each group stays one finger with m copies, because the kit's model gives a
# device of several fingers less gate capacitance (doc/notes/layout-merged-delay-fingers.md).
# A block whose layout does not match its schematic gets no merged netlist, so every bench
# that needs it stops, while make layout goes on and signoff run reports the mismatch.
MERGED := bias_ref code_bank
COPIED := delay_gen

.PHONY: layout
layout:
	$(PYTHON_EXE) layout/core.py
	@for cell in $(MERGED) $(COPIED); do \
	  rm -f build/merged/$$cell.spice; \
	  case " $(COPIED) " in *" $$cell "*) form=--copies;; *) form=;; esac; \
	  if signoff extract signoff/$$cell.toml $$cell -D merged= --out build/extract/$$cell; then \
	    $(PYTHON) layout/merge_extracted.py $$cell $$form || exit 1; \
	  else \
	    echo "layout: $$cell was not extracted, so it has no merged netlist" >&2; \
	  fi; \
	done

# ---- plots -----------------------------------------------------------------
# Needs the tt run folder of a whole sign-off run (make signoff).
plots:
	$(PYTHON) doc/plot_row.py build/signoff/auclane/spec/row/tt doc/row_tt.png
