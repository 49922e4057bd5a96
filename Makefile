PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build layout plot test logic flow signoff crossings clean

all: build signoff

build: build/hulrx_seq.vvp layout

build/hulrx_seq.vvp: rtl/hulrx_seq.sv
	mkdir -p build
	iverilog -g2012 -s hulrx_seq -o $@ $<

layout:
	$(PYTHON_EXE) layout/lna_core.py

plot: layout
	$(PYTHON_EXE) layout/plot_lna_core.py doc/lna_core_layout.png

signoff: build
	set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ff_hot_low_supply,ss_cold_high_supply,ss_passives_low,ff_passives_high
crossings: build
	signoff sim design/crossings.toml sparam noise switch wakeup powerdown --corner $(CROSSINGS) --samples 0 --out build/crossings

test:
	$(PYTHON) -m pytest -q

logic:
	bash tb/run.sh

flow:
	bash flow/run.sh

clean:
	rm -rf build
