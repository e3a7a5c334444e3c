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

# logic bench: cocotb cases on the model case and the reset test
.PHONY: logic
logic: setup
	$(PYTHON) benches/logic.py
.PHONY: model
model: setup
	$(PYTHON) benches/model.py --corner $(CORNER)
# seeded offsets and interpolator steps at tt, ss and ff, and the model's offset table
mismatch: setup
	$(PYTHON) benches/mismatch.py --interp --table tables/mismatch.txt

# block benches at the crossed corners, two runs at a time
.PHONY: crossed
crossed: setup
	$(PYTHON) benches/crossed.py --jobs 2

# eye plot of the last lane run at tt
plots: setup
	$(PYTHON) -m tercel.plots $(RUN)/lane_tt/lane doc/plots/eye_tt.png --corner tt

# ---------------------------------------------------------------------------
# Logic: lint, synthesis without latches, smoke and reset tests on Icarus
# ---------------------------------------------------------------------------
RTL := $(sort $(wildcard rtl/*.sv))
.PHONY: rtl

rtl:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module tercel_top $(RTL)
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL) --top tercel_top; synth -top tercel_top -flatten; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"
	iverilog -g2012 -s smoke_tb -o build/rtl/smoke.vvp tb/smoke_tb.sv $(RTL) 2> build/rtl/smoke_compile.log
	vvp -n build/rtl/smoke.vvp > build/rtl/smoke.log || { cat build/rtl/smoke.log; exit 1; }
	@grep -E '^(words|trained|line_faults|tx_errors) = ' build/rtl/smoke.log
	vvp -n build/rtl/smoke.vvp +dead > build/rtl/smoke_dead.log || { cat build/rtl/smoke_dead.log; exit 1; }
	@grep -E '^(train_fail|locked) = ' build/rtl/smoke_dead.log
	iverilog -g2012 -s pi_filter_tb -o build/rtl/pi_filter.vvp tb/pi_filter_tb.sv rtl/tercel_pi_filter.sv 2> build/rtl/pi_filter_compile.log
	vvp -n build/rtl/pi_filter.vvp > build/rtl/pi_filter.log || { cat build/rtl/pi_filter.log; exit 1; }
	@grep -E '^(writes|faults|jumps|codes_visited) = ' build/rtl/pi_filter.log
	$(PYTHON) -m tercel.reset --dir build/rtl

# ---------------------------------------------------------------------------
# Logic timing: asap7 synthesis and OpenSTA at the slow corner
# ---------------------------------------------------------------------------
STA_DIR ?= build/sta
STA_RTL ?= $(RTL)
ASAP7_LIB := /opt/orfs/flow/platforms/asap7/lib/NLDM
STA_LIBS := SIMPLE_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 AO_RVT_SS_nldm_211120 OA_RVT_SS_nldm_211120
.PHONY: sta

sta:
	@mkdir -p $(STA_DIR)/lib
	@for name in $(STA_LIBS); do zcat $(ASAP7_LIB)/asap7sc7p5t_$$name.lib.gz > $(STA_DIR)/lib/$$name.lib; done
	cp $(ASAP7_LIB)/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib $(STA_DIR)/lib/SEQ_RVT_SS.lib
	yosys -q -l $(STA_DIR)/synth.log -p "read_slang $(STA_RTL) --top tercel_top; synth -top tercel_top -flatten; \
		dfflibmap -liberty $(STA_DIR)/lib/SEQ_RVT_SS.lib; \
		abc -D 2000 -script rtl/tercel_abc.script $(foreach name,$(STA_LIBS) SEQ_RVT_SS,-liberty $(STA_DIR)/lib/$(name).lib); \
		hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L; setundef -zero; opt_clean; \
		tee -o $(STA_DIR)/stat.txt stat; write_verilog -noexpr $(STA_DIR)/netlist_src.v; \
		write_verilog -noattr -noexpr $(STA_DIR)/netlist.v"
	@echo "cells = $$(awk '/cells$$/ {print $$1; exit}' $(STA_DIR)/stat.txt)"
	@echo "flip_flops = $$(awk '/DFF/ {sum += $$1} END {print sum}' $(STA_DIR)/stat.txt)"
	STA_DIR=$(STA_DIR) sta -no_splash -exit rtl/tercel_sta.tcl > $(STA_DIR)/sta.log
	@grep -E '^(worst slack|wns|tns) |Startpoint|Endpoint|slack \(' $(STA_DIR)/sta.log
	@# source line of each start and end register, from the copy of the netlist that keeps its attributes
	@awk '/^(Startpoint|Endpoint):/ {print $$1, $$2}' $(STA_DIR)/sta.log | while read kind cell; do \
		echo "$$kind $$cell $$(grep -B1 " $$cell (" $(STA_DIR)/netlist_src.v | grep -o 'src = "[^"|]*' | cut -d'"' -f2)"; \
	done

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
