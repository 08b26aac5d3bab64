CORNER ?= tt
KIT := sky130_fd_sc_hd
CELLS ?= $(KIT)__dfxtp_1
SAMPLE ?= $(KIT)__dfxtp_1
# nproc follows OMP_NUM_THREADS, which signoff sets to 1 for the tools it starts. Each deck is
# one single-threaded ngspice anyway, so the job count takes the cores we may use.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
SUTURE := bin/suture
LIBRARY := $(shell $(SUTURE) library_name $(CORNER))

MAKEFLAGS += -j$(JOBS)

LIB_CORE := $(wildcard lib/suture/*.tcl lib/suture/liberty/*.tcl lib/suture/char/recipe.tcl lib/suture/char/corner.tcl)
SIM_CODE := $(wildcard lib/suture/spice/*.tcl lib/suture/char/search.tcl lib/suture/char/commands.tcl decks/*.sp) corners/$(CORNER).tcl
ASSEMBLY_CODE := lib/suture/char/assemble.tcl $(wildcard lib/suture/liberty/*.tcl)

jobs_of = $(shell $(SUTURE) jobs $(1))
results_of = $(foreach job,$(call jobs_of,$(1)),build/char/$(CORNER)/$(1)/$(job)/result.tcl)

.PHONY: all lib sample assemble netlist library test tcltest signoff pending clean fault-study
.DELETE_ON_ERROR:
.SECONDARY:

all: sample library

# NETLISTS
netlist: $(foreach cell,$(CELLS),build/netlist/$(cell).spice)

build/netlist/%.spice: cells/%.tcl lib/suture/spice/extract.tcl
	$(SUTURE) extract $*

# CHARACTERISATION
# One rule per deck job; a job that fails leaves no result file.
define cell_rules
build/char/$(CORNER)/$(1)/%/result.tcl: build/netlist/$(1).spice cells/$(1).tcl $(SIM_CODE) $(LIB_CORE)
	$(SUTURE) char_job $(1) $$* $(CORNER)

build/lib/$(CORNER)/cells/$(1).lib: $(call results_of,$(1)) $(ASSEMBLY_CODE) cells/$(1).tcl
	$(SUTURE) assemble $(1) $(CORNER) $$@
endef
$(foreach cell,$(sort $(CELLS) $(SAMPLE)),$(eval $(call cell_rules,$(cell))))

# The full characterisation; its per-cell output is committed under liberty/.
lib: $(foreach cell,$(CELLS),build/lib/$(CORNER)/cells/$(cell).lib)
	mkdir -p liberty/$(CORNER)
	cp $^ liberty/$(CORNER)/
	$(MAKE) library

# The CI sample, characterised afresh for signoff's rebuilt check.
sample: $(foreach cell,$(SAMPLE),build/lib/$(CORNER)/cells/$(cell).lib)
	@echo "sample: $(SAMPLE)"

# Liberty again from the results already in build/, with no simulation.
assemble:
	for cell in $(CELLS); do $(SUTURE) assemble $$cell $(CORNER) build/lib/$(CORNER)/cells/$$cell.lib || exit 1; done
	mkdir -p liberty/$(CORNER)
	for cell in $(CELLS); do cp build/lib/$(CORNER)/cells/$$cell.lib liberty/$(CORNER)/ || exit 1; done
	$(MAKE) library

# The library that signoff judges, merged from the committed cells.
library: build/lib/$(CORNER)/$(LIBRARY).lib

build/lib/$(CORNER)/$(LIBRARY).lib: $(wildcard liberty/$(CORNER)/*.lib) $(ASSEMBLY_CODE)
	$(SUTURE) merge $(CORNER) $@ $(wildcard liberty/$(CORNER)/*.lib)

# TESTS AND SIGNOFF
test:
	tests/run

tcltest:
	tclsh tests/all.tcl

signoff: sample library
	signoff run signoff/suture.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build

# NETLIST COMPARISON AND TABLE I
# Reports only. The extracted clk_q result is reused when it exists, whatever its age, so
# only the kit's plain netlist gets a run of its own here.
COMPARE_CELL ?= $(KIT)__dfxtp_1
COMPARE_FOLDER := build/compare/$(CORNER)/$(COMPARE_CELL)/plain
COMPARE_PLAIN := $(COMPARE_FOLDER)/clk_q/result.tcl
COMPARE_EXTRACTED := build/char/$(CORNER)/$(COMPARE_CELL)/clk_q/result.tcl

.PHONY: compare table-i

compare: $(COMPARE_PLAIN) | $(COMPARE_EXTRACTED)
	$(SUTURE) compare_report $(COMPARE_CELL) $(CORNER) $(COMPARE_PLAIN) $(COMPARE_EXTRACTED) reports/netlist-comparison.md

$(COMPARE_PLAIN): cells/$(COMPARE_CELL).tcl lib/suture/char/compare.tcl $(SIM_CODE) $(LIB_CORE)
	$(SUTURE) compare_job $(COMPARE_CELL) clk_q $(CORNER) $(COMPARE_FOLDER)

table-i: | $(COMPARE_EXTRACTED)
	$(SUTURE) table_i_report $(COMPARE_CELL) $(CORNER) $(COMPARE_EXTRACTED) reports/clock-to-q-table-i.md

# STUDIES
fault-study: build/char/$(CORNER)/$(KIT)__dfxtp_1/setup_rising_D_rise/result.tcl build/char/$(CORNER)/$(KIT)__dfxtp_1/setup_rising_D_fall/result.tcl
	tclsh tests/faults/master_gate_study.tcl

# BENCHMARK
# Not a test: peak memory of a 100-transient deck and the time of one transient at the largest
# slews, written to reports/benchmark.md.
.PHONY: bench

bench: build/netlist/$(KIT)__dfxtp_1.spice
	tclsh bench/run.tcl
