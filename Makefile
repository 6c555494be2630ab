# Cobafer build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MODEL_SOURCES = model/cobafer_complex.sv model/cobafer_rx.sv

.PHONY: setup test measure-test model layout pictures signoff typical centre crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

test: measure-test model layout signoff

measure-test:
	$(PYTHON) -m pytest -q tests

# The model and its centre testbench, compiled in Icarus
model: build/model/centre

# RF core: GDS with the EXTBlock of its rppd, and a capacitance netlist with the fingers of each
# transistor joined, which the receiver benches simulate. The core holds eighteen rppd.
layout: build/layout/rf_core.gds

build/layout/rf_core.gds: layout/rf_core.tcl layout/extblock.py layout/merge.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/rf_core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/merge.py build/layout/rf_core_fingers.spice build/layout/rf_core.spice 18
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/rf_core.gds

# Floor plan and drawing of the core for the documents
pictures: build/layout/rf_core.gds
	$(KLAYOUT_PYTHON) layout/pictures.py $< doc/floorplan.png doc/rf_core_layout.png \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Every configuration, then the open items that signoff/pending lists
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep .

# Every bench at typical, two at a time, longest first, each bench's output kept together
# signoff sim exits with 1 on a missed row, so -k runs every bench before make reports a
# failure. The receiver benches simulate the extracted core, so the layout comes first.
BENCHES = rx_closed rx_step rx_open lo_chain units tia_ac vgate_loop cm_loop
JOBS ?= 2

typical: layout
	@$(MAKE) --no-print-directory -k -j$(JOBS) -O $(BENCHES:%=typical-%)

typical-%:
	signoff sim signoff/cobafer.toml $* --corner typical -j 1

# Design runs outside CI, on benches/design.toml
# signoff sim exits with 1 on a missed row, which is what a crossing is run to find, so the
# scripts check that every figure they need is there instead.
DESIGN = benches/design.toml
LOCKED_CORNERS = typical,slow_cold,slow_hot,fast_cold
CROSSINGS = $(shell sed -n 's/^name = "\([sf][sf]_[a-z]*_[a-z]*_[a-z]*\)"/\1/p' $(DESIGN) | paste -sd,)
CENTRE_BENCHES = units tia_ac lo_chain rf_node rotation hpf_clocked
CROSSING_BENCHES = $(CENTRE_BENCHES) cm_loop vgate_loop rx_open
DESIGN_JOBS ?= 6

# Block benches through the loop equations at the four corners
centre: build/model/centre
	mkdir -p build/centre
	-signoff sim $(DESIGN) $(CENTRE_BENCHES) --corner $(LOCKED_CORNERS) --samples 0 -j $(DESIGN_JOBS) \
	  --out build/centre/sim > build/centre/sim.txt
	$(PYTHON) model/centre.py build/centre/sim.txt build/centre

# Block benches and rx_open at the sixteen crossed corners, written up in doc/crossings.md
# rx_closed and rx_step take about 15 CPU-minutes a corner, so the loop equations stand in
# for them there.
crossings: build/model/centre
	mkdir -p build/crossings
	-signoff sim $(DESIGN) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(DESIGN_JOBS) \
	  --out build/crossings/sim > build/crossings/sim.txt
	$(PYTHON) model/crossings.py build/crossings/sim.txt build/crossings > build/crossings/crossings.md
	cp build/crossings/crossings.md doc/crossings.md

build/model/centre: $(MODEL_SOURCES) model/centre_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build
