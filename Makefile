# lobench: verification kit for the SG13G2 charge-pump PLL.
#   make        build, verify every cell, write docs/datasheet.md (the main job)
#   make test   what CI runs (.ci/run): unit and integration tests, short benches, sign-off, faults
# Long runs: make yield, make lock, make bench, make divider-long.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CARGO  ?= cargo
LOBENCH = target/release/lobench
STAGE   = scripts/stage
# Every cell with a sign-off (the main job signs off all of them and writes the datasheet,
# failures included).  Figures not yet met are listed in spec/unmet.toml (CI prints it).
CELLS    := mirror cp pfd filter vco divider pll

.PHONY: all test build tools yield lock bench clean divider-long release

all: build tools
	$(STAGE) spec      $(LOBENCH) spec
	$(STAGE) plan      $(LOBENCH) plan
	@rm -f build/signoff.failed
	-$(STAGE) signoff  $(LOBENCH) signoff $(CELLS) || touch build/signoff.failed
	$(STAGE) datasheet $(LOBENCH) datasheet
	@scripts/stage --summary
	@test ! -f build/signoff.failed || { echo "some sign-off failed: see docs/datasheet.md"; exit 1; }

build:
	$(CARGO) build --release --locked -q

# The EDA tools and the kit are on the machine; say clearly which one is missing.
tools:
	@for t in ngspice klayout magic openvaf; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -x /opt/eda/bin/python || { echo "missing /opt/eda/bin/python (the kit's DRC/LVS runner)"; exit 1; }
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing PDK at $(PDK_ROOT)/ihp-sg13g2"; exit 1; }

# The stages run side by side (scripts/ci; CI_SERIAL=1 for one after the other), sharing the
# cores through one simulator/tool gate; each prints its wall and CPU time.
test: build tools
	scripts/ci

# A release is cut only when every figure meets its limit: lobench release refuses while
# spec/unmet.toml holds a row.
release: build
	$(LOBENCH) release

yield: build
	$(LOBENCH) yield cp 500

lock: build
	$(LOBENCH) lock

bench: build
	scripts/bench

# The divider counter's whole output periods at the band's ratios (747/750/1097/1100 at ss;
# hours of transistor stdcells): not part of `make`, whose long form checks those ratios with
# carry windows and the gate-level model (docs/divider-notes.md).  Other studies: `lobench study`.
divider-long: build
	$(LOBENCH) study counter-full-length

clean:
	rm -rf build target
