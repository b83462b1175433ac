# esker-pi

SHELL := /bin/sh
BUILD := build/cmake
ESKER := $(BUILD)/esker-pi
JOBS ?= $(shell nproc)
TIMED := scripts/timed

LIBRARIES := hd hdll
CELLS_hd := inv_2 clkbuf_8 nand3_1 a21oi_2 xor2_1 ebufn_2
# signoff extract refuses the kit's hdll a21oi_2 layout (signoff/pending)
CELLS_hdll := inv_2 clkbuf_8 nand3_1 xor2_1 ebufn_2
CORNERS := tt ss ff
CONDITIONS_tt := tt_025C_1v80
CONDITIONS_ss := ss_n40C_1v44
CONDITIONS_ff := ff_100C_1v95

PREFIX_hd := sky130_fd_sc_hd__
PREFIX_hdll := sky130_fd_sc_hdll__

TT_LIBS := $(foreach library,$(LIBRARIES),build/lib/esker_$(library)__$(CONDITIONS_tt).lib)

export CCACHE_DIR ?= $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)

.PHONY: all deps build test extract lib models study crosscheck settled signoff pending run check clean cases reports documents ceff

all: build

deps:
	@$(TIMED) deps scripts/install_deps

build:
	@$(TIMED) build sh -c 'cmake -S . -B $(BUILD) -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null && cmake --build $(BUILD) -j $(JOBS)'

test: build
	@$(TIMED) unit-tests sh -c 'cd $(BUILD) && ctest --output-on-failure -j $(JOBS)'

# netlists that sign-off simulates, from the kit's layouts
extract:
	@$(TIMED) extract sh -c 'signoff extract signoff/hd.toml $(addprefix $(PREFIX_hd),$(CELLS_hd)) && \
		signoff extract signoff/hdll.toml $(addprefix $(PREFIX_hdll),$(CELLS_hdll))'

# tt sample on the committed grid, the two libraries side by side, the cores shared between them
LIB_JOBS := $(shell echo $$(( $(JOBS) > 1 ? $(JOBS) / 2 : 1 )))

build/lib/esker_%__$(CONDITIONS_tt).lib: build extract FORCE
	@$(TIMED) characterise-$*-tt $(ESKER) characterise --library $* --corner tt --cells $(CELLS_$*) \
		--grid-from lib/esker_$*__$(CONDITIONS_tt).lib --jobs $(LIB_JOBS) --output $@ \
		--report build/lib/esker_$*__$(CONDITIONS_tt).md

lib:
	@$(MAKE) --no-print-directory -j 2 $(TT_LIBS)

# grid growth at every corner; the libraries and their grid reports become the committed sample
MODEL_JOBS ?= 1
MODEL_LIBS := $(foreach corner,$(CORNERS),$(foreach library,$(LIBRARIES),build/models/esker_$(library)__$(CONDITIONS_$(corner)).lib))

build/models/esker_%.lib: build extract FORCE
	@$(TIMED) models-$* $(ESKER) characterise --library $(firstword $(subst __, ,$*)) \
		--corner $(firstword $(subst _, ,$(lastword $(subst __, ,$*)))) \
		--cells $(CELLS_$(firstword $(subst __, ,$*))) --grow --jobs $(MODEL_JOBS) \
		--work build/char-models --output $@ --report $(@:.lib=.md)

models:
	@$(MAKE) --no-print-directory -j $(JOBS) $(MODEL_LIBS)
	cp $(MODEL_LIBS) lib/
	mkdir -p doc/results && cp $(MODEL_LIBS:.lib=.md) doc/results/

# the committed ss and ff libraries against the kit's tables
study: build
	@$(TIMED) corner-study scripts/corner_study

# every cell is judged even when an earlier one misses; the hdll kit has no SPICE schematic to check leakage on
crosscheck: build extract
	@status=0; \
	$(TIMED) crosscheck-inv_2 $(ESKER) crosscheck --library hd --corner tt --cell inv_2 \
		--liberty lib/esker_hd__$(CONDITIONS_tt).lib --work build/crosscheck || status=1; \
	$(TIMED) crosscheck-ebufn_2 $(ESKER) crosscheck --library hd --corner tt --cell ebufn_2 \
		--liberty lib/esker_hd__$(CONDITIONS_tt).lib --work build/crosscheck/ebufn_2 || status=1; \
	$(TIMED) crosscheck-hdll-ebufn_2 $(ESKER) crosscheck --library hdll --corner tt --cell ebufn_2 --no-leakage \
		--liberty lib/esker_hdll__$(CONDITIONS_tt).lib --work build/crosscheck/hdll_ebufn_2 || status=1; \
	exit $$status

# off-grid arc points of the committed tt libraries timed from a settled cell, both libraries judged even
# when the first misses
settled: build extract
	@status=0; \
	for library in $(LIBRARIES); do \
		$(TIMED) settled-$$library-tt $(ESKER) settled --library $$library --corner tt \
			--liberty lib/esker_$${library}__$(CONDITIONS_tt).lib --cases tests/cases/settled/tt.toml \
			--jobs $(JOBS) --report build/settled/$${library}_tt.md || status=1; \
	done; \
	exit $$status

# every configuration is judged even when an earlier one fails
signoff:
	@status=0; \
	$(TIMED) signoff-hd signoff run signoff/hd.toml || status=1; \
	$(TIMED) signoff-hdll signoff run signoff/hdll.toml || status=1; \
	$(TIMED) signoff-interconnect signoff run signoff/interconnect.toml || status=1; \
	echo "== fault build and bench times"; \
	grep -h "fault build:" build/signoff/interconnect/faults/*/build.log || status=1; \
	grep -h "bench:" build/signoff/interconnect/faults/*/run/spec/*/*/command.log || status=1; \
	echo "== stage bench ngspice runs and times"; \
	grep -h "ngspice:\|stage bench:" build/signoff/interconnect/spec/stage/*/command.log || status=1; \
	exit $$status

# study cross-sections from the technology LEF
cases:
	scripts/study_cases.py

# stack, convergence and sample-net reports of every corner, committed under doc/results
reports: build
	@export ESKER_REVISION=$$(git describe --always --dirty); \
	for corner in $(CORNERS); do \
		$(TIMED) stack-$$corner sh -c "$(ESKER) stack --corner $$corner --report doc/results/stack_$$corner.md > /dev/null" && \
		$(TIMED) plates-$$corner sh -c "$(ESKER) bench stack --corner $$corner --report doc/results/plates_$$corner.md > /dev/null" && \
		$(TIMED) xsection-$$corner sh -c "$(ESKER) bench xsection --corner $$corner \
			--report doc/results/xsection_$$corner.md > /dev/null" && \
		$(TIMED) nets-$$corner sh -c "$(ESKER) bench spef --corner $$corner \
			--report doc/results/nets_$$corner.md > /dev/null" || exit 1; \
	done

# the reference documents' examples beside the project's solves, six refinement steps of each solver
documents: build
	@export ESKER_REVISION=$$(git describe --always --dirty); \
	$(TIMED) documents $(ESKER) documents --examples tests/cases/documents/examples.toml --steps 6 \
		--report doc/results/documents.md

# the stage bench of every corner on the committed libraries, its Ceff tables committed under doc/results
ceff: build extract
	@export ESKER_REVISION=$$(git describe --always --dirty); \
	for corner in $(CORNERS); do \
		$(TIMED) ceff-$$corner sh -c "$(ESKER) bench stage --corner $$corner --jobs $(JOBS) \
			--report doc/results/ceff_$$corner.md > /dev/null" || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

run: deps build lib

check: deps build test crosscheck settled lib signoff

clean:
	rm -rf build

FORCE:
