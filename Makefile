# Onslew: `make` builds and signs off the library; `make test` runs the tests (CI calls it).
PYTHON ?= python3
JOBS   ?= $(shell n=$$(nproc 2>/dev/null || echo 2); [ $$n -gt 8 ] && n=8; echo $$n)
export PDK := ihp-sg13g2

.PHONY: all install test check rules spec unmet lib lef block xor calibrate seqcmp bench wave energy doc clean
all: install
	$(PYTHON) -m onslew.flow

install: build/.installed
build/.installed: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

test: install
	$(PYTHON) -m pytest -n $(JOBS) --dist loadgroup

# One checker for any layout of a library cell: make check CELL=<cell> GDS=path/to/any.gds
check: install
	@test -n "$(CELL)" -a -n "$(GDS)" || { echo "usage: make check CELL=<cell> GDS=<file.gds>"; exit 2; }
	$(PYTHON) -m onslew.check "$(CELL)" "$(GDS)"

# Rewrite tech/rules.yaml from the kit (a test fails while it differs).
rules:
	$(PYTHON) tech/make_rules.py

# spec/SPEC.yaml and spec/BRIEF.yaml copied from ../shared/spec/ (never edited by hand; a test
# fails while they differ from ../shared/spec/ where that folder exists).
spec:
	$(PYTHON) -m onslew.spec

# The one list: what UNMET.md gets wrong; `make unmet WRITE=1` rewrites its "Not built yet" table.
unmet: install
	$(PYTHON) -m onslew.unmet $(if $(WRITE),--write,)

# Single steps of `make`.
lib: install
	$(PYTHON) -m onslew.charlib && $(PYTHON) -m onslew.verilog && $(PYTHON) -m onslew.report && $(PYTHON) -m onslew.dlyreport
lef: install
	$(PYTHON) -m onslew.lef
block: install
	$(PYTHON) -m onslew.block
xor: install
	$(PYTHON) -m onslew.build && $(PYTHON) -m onslew.xor
# Our benches on the kit's cells: the inverter (lib/calibration.yaml) and the flip-flop
# (lib/seqcal.yaml), then lib/REPORT.md. Simulates for several minutes.
calibrate: install
	$(PYTHON) -m onslew.report --calibrate && $(PYTHON) -m onslew.seqcal && $(PYTHON) -m onslew.report
# Characterise the whole library at every corner on nproc processes (build/bench/lib); prints
# simulations per cell and corner and the wall time. Not a test.
bench: install
	$(PYTHON) -m onslew.bench
# The bench input waveform (lib/driver_waveform.yaml) from tech/bench_driver.cdl.
wave: install
	$(PYTHON) -m onslew.wave
# The energy per cycle of REPORT.md's registers against a transient (lib/energy.yaml).
energy: install
	$(PYTHON) -m onslew.energy
# Our sequential cells beside their kit flip-flop, both extracted (lib/sequential.yaml, REPORT.md).
seqcmp: install
	$(PYTHON) -m onslew.seqcmp
# tech/TEMPLATE.md figures and tech/template.png; --check adds kit DRC/LVS of the demo.
doc: install
	$(PYTHON) tech/make_template_doc.py

clean:
	rm -rf build
