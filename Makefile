# ---------------------------------------------------------------------------
# Makefile : build, simulate and sign off the Tercel-link lane
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
RUN     := build/run
export PYTHONPATH := $(CURDIR)/model

.PHONY: setup tables channel plots lane check signoff test clean

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH"; exit 1; }
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/asap7" || { echo "error: PDK_ROOT does not hold asap7"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: build/.setup

# ---------------------------------------------------------------------------
# Generated files
# ---------------------------------------------------------------------------
tables: setup
	$(PYTHON) -m tercel.sizing

channel: setup
	$(PYTHON) -m tercel.channel write
	$(PYTHON) -m tercel.channel plot

# ---------------------------------------------------------------------------
# Lane at one corner
# ---------------------------------------------------------------------------
lane: setup
	$(PYTHON) benches/lane.py --corner $(CORNER)

# seeded offsets and interpolator steps at tt, ss and ff
mismatch: setup
	$(PYTHON) benches/mismatch.py

# eye plot of the last lane run at tt
plots: setup
	$(PYTHON) -m tercel.plots $(RUN)/lane_tt/lane doc/plots/eye_tt.png --corner tt

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
check: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: check signoff

clean:
	rm -rf build
