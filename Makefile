# Cobafer build and checks

PYTHON ?= python3
CORNERS = typical slow_cold slow_hot fast_cold
MODEL_SOURCES = model/cobafer_complex.sv model/cobafer_rx.sv

.PHONY: setup test measure-test model signoff typical centre clean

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

# The receiver at typical: every transistor bench, figures printed
typical:
	@for bench in rx_open rx_closed rx_step rx_step_cm; do \
	  signoff sim signoff/cobafer.toml $$bench --corner typical || exit 1; \
	done

# Design centre: characterised units through the loop equations at each corner
build/model/centre: $(MODEL_SOURCES) model/centre_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

centre: build/model/centre
	@for corner in $(CORNERS); do \
	  benches/block_run benches/blocks/units.sp $$corner > build/model/units-$$corner.txt || exit 1; \
	  $(PYTHON) model/centre_params.py $$corner build/model/units-$$corner.txt > build/model/centre-$$corner.txt || exit 1; \
	  vvp -n build/model/centre +params=build/model/centre-$$corner.txt +corner=$$corner || exit 1; \
	done

clean:
	rm -rf build
