# ---------------------------------------------------------------------------
# Makefile   Auclane set-up, benches, tests and sign-off
# ---------------------------------------------------------------------------
CORNER  ?= tt
CODE    ?=
SCRATCH ?= /tmp/auclane-shares
SAMPLES ?= 12
PYTHON  ?= python3
CONFIG  := signoff/auclane.toml

.PHONY: setup test row startup mismatch segment taps jitter code300 shares signoff lock clean plots

# ---- set-up ----------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

# ---- tests -----------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ---- benches ---------------------------------------------------------------
# CODE adds one width code between 0 and 63 to the row's two end codes.
row:
	@if [ -n "$(CODE)" ]; then \
	  case "$(CODE)" in ''|*[!0-9]*) echo "row: CODE must be a whole number from 0 to 63, not '$(CODE)'" >&2; exit 2;; esac; \
	  if [ "$(CODE)" -gt 63 ]; then echo "row: CODE must be from 0 to 63, not $(CODE)" >&2; exit 2; fi; \
	  signoff sim $(CONFIG) row --corner $(CORNER) --at code_extra=$(CODE); \
	else \
	  signoff sim $(CONFIG) row --corner $(CORNER); \
	fi

startup segment taps jitter:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

mismatch:
	signoff sim $(CONFIG) mismatch --corner tt

# Search the code nearest 300 ps at both ends of the mismatch bench and record it. Rerun
# after any change to the delay path, then commit doc/code_300ps.txt.
code300:
	signoff sim $(CONFIG) code300 --corner tt --at vdd=1.08 --at temp=-20,85 -j 2 --out build/code300
	$(PYTHON) benches/code_record.py build/code300 > build/code_300ps.txt
	mv build/code_300ps.txt doc/code_300ps.txt
	cat doc/code_300ps.txt

# Mismatch bench with one block in mismatch at a time. The patched copies of the project go
# to SCRATCH, which must lie outside it; the table goes to standard output.
shares:
	$(PYTHON) benches/mismatch_shares.py $(SCRATCH) --samples $(SAMPLES) --jobs 3

# ---- sign-off --------------------------------------------------------------
signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build spec

# ---- plots -----------------------------------------------------------------
# Needs the tt run folder of a whole sign-off run (make signoff).
plots:
	$(PYTHON) doc/plot_row.py build/signoff/auclane/spec/row/tt doc/row_tt.png 1.2
