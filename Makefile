PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test signoff clean

all: build signoff

build: build/hulrx_seq.vvp

build/hulrx_seq.vvp: rtl/hulrx_seq.sv
	mkdir -p build
	iverilog -g2012 -s hulrx_seq -o $@ $<

signoff: build
	set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
