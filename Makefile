# lobench: verification kit for the SG13G2 charge-pump PLL.
#   make        build, verify every cell, write docs/datasheet.md (the main job)
#   make test   what CI runs (.ci/run): unit and integration tests, short benches, sign-off, faults
# Long runs: make yield, make corners, make lock, make bench.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CARGO  ?= cargo
LOBENCH = target/release/lobench
STAGE   = scripts/stage
# Cells whose sign-off exists; extended as cells land.
CELLS  ?= $(shell cat cells/SIGNOFF 2>/dev/null)

.PHONY: all test build tools spec plan signoff datasheet yield corners lock bench clean

all: build tools
	$(STAGE) spec      $(LOBENCH) spec
	$(STAGE) plan      $(LOBENCH) plan
	$(STAGE) signoff   $(LOBENCH) signoff $(CELLS)
	$(STAGE) datasheet $(LOBENCH) datasheet
	@scripts/stage --summary

build:
	$(CARGO) build --release --locked -q

# The EDA tools and the kit are on the machine; say clearly which one is missing.
tools:
	@for t in ngspice klayout magic openvaf; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -x /opt/eda/bin/python || { echo "missing /opt/eda/bin/python (the kit's DRC/LVS runner)"; exit 1; }
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing PDK at $(PDK_ROOT)/ihp-sg13g2"; exit 1; }

test: build tools
	@rm -f build/timing.txt
	$(STAGE) unit-tests   $(CARGO) test --release --locked -q
	$(STAGE) spec         $(LOBENCH) spec
	$(STAGE) plan-short   $(LOBENCH) plan --short
	$(STAGE) signoff-short $(LOBENCH) signoff $(CELLS) --short
	$(STAGE) faults       $(LOBENCH) faults
	@scripts/stage --summary

yield: build
	$(LOBENCH) yield cp 500

corners: build
	$(LOBENCH) signoff $(CELLS) --full

bench: build
	scripts/bench

clean:
	rm -rf build target
