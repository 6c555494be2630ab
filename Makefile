# Cobafer build and checks

PYTHON ?= python3
MODEL_SOURCES = model/cobafer_complex.sv model/cobafer_rx.sv

.PHONY: setup test measure-test model signoff typical clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

test: measure-test model signoff

measure-test:
	$(PYTHON) -m pytest -q tests

# The model and its centre testbench, compiled in Icarus
model: build/model/centre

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
# signoff sim exits with 1 on a missed row, which the pending rows give today, so -k runs
# every bench before make reports the failure.
BENCHES = rx_closed rx_step rx_open lo_chain units tia_ac vgate_loop cm_loop
JOBS ?= 2

typical:
	@$(MAKE) --no-print-directory -k -j$(JOBS) -O $(BENCHES:%=typical-%)

typical-%:
	signoff sim signoff/cobafer.toml $* --corner typical -j 1

build/model/centre: $(MODEL_SOURCES) model/centre_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build
