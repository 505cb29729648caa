# Onslew: `make` builds and signs off the library; `make test` runs the tests (CI calls it).
PYTHON ?= python3
JOBS   ?= $(shell n=$$(nproc 2>/dev/null || echo 2); [ $$n -gt 8 ] && n=8; echo $$n)
export PDK := ihp-sg13g2
# One BLAS thread per process: every Python process of ours imports numpy (through gdstk), whose
# BLAS would otherwise start a spinning thread per core (about 1 CPU-s a process on 8 cores).
# (Not OMP_NUM_THREADS: nproc obeys it, and JOBS would be 1.)
export OPENBLAS_NUM_THREADS ?= 1

.PHONY: all install test check grade bench-grade lab-pictures rules spec unmet release lib lef block xor calibrate seqcmp bench wave energy doc clean
all: install
	$(PYTHON) -m onslew.pipeline.make

# The stamp lives in ONSLEW_BUILD when it names another folder (then nothing is written into
# the source tree: a grader run for a class, say).
BUILD_DIR := $(or $(ONSLEW_BUILD),build)
install: $(BUILD_DIR)/.installed
$(BUILD_DIR)/.installed: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(BUILD_DIR) && touch $@

test: install
	$(PYTHON) -m pytest -n $(JOBS) --dist loadgroup

# One checker for any layout of a library cell: make check CELL=<cell> GDS=path/to/any.gds
check: install
	@test -n "$(CELL)" -a -n "$(GDS)" || { echo "usage: make check CELL=<cell> GDS=<file.gds>"; exit 2; }
	$(PYTHON) -m onslew.pipeline.check "$(CELL)" "$(GDS)"

# A lab's grader on a submission: make grade LAB=sdff GDS=path/to/submission.gds
# Exit status of the grader: 0 pass, 1 a criterion fails, 2 bad submission, 3 missing kit or tool
# (make exits 2 on any failure and names the grader's status: "Error N"). No bytecode, no pytest
# cache: with ONSLEW_BUILD elsewhere nothing is written into the source tree.
grade: install
	@test -n "$(LAB)" -a -n "$(GDS)" || { echo "usage: make grade LAB=<lab> GDS=<file.gds>"; exit 2; }
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -p no:cacheprovider -q labs/$(LAB) --gds="$(GDS)"

# How long grading one submission takes on one core (the reference of LAB, default sdff).
bench-grade: install
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m onslew.pipeline.grade --bench $(or $(LAB),sdff)

# A lab's handout pictures (labs/<lab>/pictures/, committed): make lab-pictures LAB=sdff
lab-pictures: install
	$(PYTHON) labs/$(or $(LAB),sdff)/pictures.py

# Rewrite tech/rules.yaml from the kit (a test fails while it differs).
rules:
	$(PYTHON) tech/make_rules.py

# spec/SPEC.yaml and spec/BRIEF.yaml copied from ../shared/spec/ (never edited by hand; a test
# fails while they differ from ../shared/spec/ where that folder exists).
spec:
	$(PYTHON) -m onslew.pdk.spec

# The one list: what UNMET.md gets wrong; `make unmet WRITE=1` rewrites its "Not built yet" table.
unmet: install
	$(PYTHON) -m onslew.pipeline.unmet $(if $(WRITE),--write,)

# Release 1: tag v1.0 only when UNMET.md holds no row (and is right); otherwise refuse, naming
# every row that stands. RELEASE.md: `python3 -m onslew.pipeline.release --write`.
release: install
	$(PYTHON) -m onslew.pipeline.release

# Single steps of `make`.
lib: install
	$(PYTHON) -m onslew.views.libwriter && $(PYTHON) -m onslew.views.verilog && $(PYTHON) -m onslew.views.netlists && $(PYTHON) -m onslew.reports.report && $(PYTHON) -m onslew.reports.dlyreport
lef: install
	$(PYTHON) -m onslew.views.lef
block: install
	$(PYTHON) -m onslew.pipeline.block
xor: install
	$(PYTHON) -m onslew.library.build && $(PYTHON) -m onslew.tools.xor
# Our benches on the kit's cells: the inverter (lib/calibration.yaml) and the flip-flop
# (lib/seqcal.yaml), then lib/REPORT.md. Simulates for several minutes.
calibrate: install
	$(PYTHON) -m onslew.reports.calibrate && $(PYTHON) -m onslew.reports.seqcal && $(PYTHON) -m onslew.reports.report
# Characterise the whole library at every corner on nproc processes (build/bench/lib); prints
# simulations per cell and corner and the wall time. Not a test.
bench: install
	$(PYTHON) -m onslew.pipeline.bench
# The bench input waveform (lib/driver_waveform.yaml) from tech/bench_driver.cdl.
wave: install
	$(PYTHON) -m onslew.sim.driver
# The energy per cycle of REPORT.md's registers against a transient (lib/energy.yaml).
energy: install
	$(PYTHON) -m onslew.reports.energy
# Our sequential cells beside their kit flip-flop, both extracted (lib/sequential.yaml, REPORT.md).
seqcmp: install
	$(PYTHON) -m onslew.reports.seqcmp && $(PYTHON) -m onslew.reports.report
# tech/TEMPLATE.md figures and tech/template.png; --check adds kit DRC/LVS of the demo.
doc: install
	$(PYTHON) tech/make_template_doc.py

clean:
	rm -rf build
