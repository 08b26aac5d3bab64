CORNER ?= tt
KIT := sky130_fd_sc_hd
CELLS ?= $(KIT)__dfxtp_1 $(KIT)__sdfxtp_1 $(KIT)__edfxtp_1 $(KIT)__dlxtp_1 $(KIT)__dlclkp_1 $(KIT)__dfrtp_4
# The sample view: whole cells, or CELL/ARC for one arc of a cell.
SAMPLE ?= $(KIT)__dfxtp_1 $(KIT)__sdfxtp_1/setup_rising_D
# nproc follows OMP_NUM_THREADS, which signoff sets to 1 for the tools it starts. Each deck is
# one single-threaded ngspice anyway, so the job count takes the cores we may use.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
SUTURE := bin/suture

MAKEFLAGS += -j$(JOBS)

# KIT, CORNER AND TOOLS
# Make stops here, before its first rule, when a goal needs the kit, the corner or a tool that
# is missing. Every goal but clean and pending needs the kit and the corner.
GOALS := $(or $(MAKECMDGOALS),all)
KIT_FREE_GOALS := clean pending
KIT_LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/$(KIT)/lib
KIT_TT_LIBERTY := $(KIT_LIBERTY_DIR)/$(KIT)__tt_025C_1v80.lib
CHAR_TOOLS := ngspice magic
CHECK_TOOLS := $(CHAR_TOOLS) sta yosys signoff
tools.all := $(CHAR_TOOLS)
tools.lib := $(CHAR_TOOLS)
tools.sample := $(CHAR_TOOLS)
tools.netlist := magic
tools.compare := $(CHAR_TOOLS)
tools.table-i := $(CHAR_TOOLS)
tools.fault-study := $(CHAR_TOOLS) patch git
tools.swap-study := $(CHAR_TOOLS)
tools.bench := $(CHAR_TOOLS)
tools.sweep := $(CHAR_TOOLS)
tools.sweep-release := $(CHAR_TOOLS)
tools.signoff := $(CHECK_TOOLS)
tools.test := $(CHECK_TOOLS) patch
tools.synth := yosys
tools.sta-compare := sta yosys
tools.mapping := yosys sta
tools.mapping-report := yosys sta
tools.bench-read := sta

ifneq ($(filter-out $(KIT_FREE_GOALS),$(GOALS)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
ifeq ($(wildcard $(KIT_TT_LIBERTY)),)
$(error $(KIT_TT_LIBERTY) not found; PDK_ROOT must name the folder that holds sky130A)
endif
ifeq ($(wildcard corners/$(CORNER).tcl),)
$(error corner $(CORNER): corners/$(CORNER).tcl not found; the corners are: $(basename $(notdir $(wildcard corners/*.tcl))))
endif
endif
$(foreach goal,$(GOALS),$(foreach tool,tclsh $(tools.$(goal)),$(if $(shell command -v $(tool)),,$(error make $(goal) needs $(tool), which is not on PATH))))

# A query of the package at parse time; its failure stops make with the package's own message.
suture_query = $(strip $(eval suture_output := $(shell $(SUTURE) $(1) 2>&1))$(if $(filter 0,$(.SHELLSTATUS)),$(suture_output),$(error $(suture_output))))

ifneq ($(filter-out $(KIT_FREE_GOALS),$(GOALS)),)
LIBRARY := $(call suture_query,library_name $(CORNER))
JOB_PLAN := $(call suture_query,jobs $(sort $(CELLS) $(SAMPLE_CELLS)))
endif

LIB_CORE := $(filter-out lib/suture/shell.tcl,$(wildcard lib/suture/*.tcl lib/suture/liberty/*.tcl)) \
	lib/suture/char/recipe.tcl lib/suture/char/corner.tcl
SIM_CODE := $(wildcard lib/suture/spice/*.tcl decks/*.sp) corners/$(CORNER).tcl \
	$(foreach part,search refine job commands,lib/suture/char/$(part).tcl)
ASSEMBLY_CODE := lib/suture/char/assemble.tcl $(wildcard lib/suture/liberty/*.tcl)

# SAMPLE VIEW
comma := ,
empty :=
space := $(empty) $(empty)
SAMPLE_CELLS := $(sort $(foreach entry,$(SAMPLE),$(firstword $(subst /, ,$(entry)))))
sample_arcs_of = $(patsubst $(1)/%,%,$(filter $(1)/%,$(SAMPLE)))
sample_patterns = $(if $(filter $(1),$(SAMPLE)),$(1)/%,$(foreach arc,$(call sample_arcs_of,$(1)),$(1)/$(arc) $(1)/$(arc)_rise $(1)/$(arc)_fall))
sample_jobs_of = $(filter $(call sample_patterns,$(1)),$(JOB_PLAN))
sample_option = $(if $(filter $(1),$(SAMPLE)),,-arcs $(subst $(space),$(comma),$(call sample_arcs_of,$(1))))

# Result files of the given cells, longest job first: refined for make lib, first grid only for
# make sample.
results_of = $(foreach job,$(filter $(addsuffix /%,$(1)),$(JOB_PLAN)),build/char/$(CORNER)/$(job)/result.tcl)
sample_results_of = $(foreach job,$(call sample_jobs_of,$(1)),build/char/$(CORNER)/$(job)/result.tcl)
sample_first_results_of = $(foreach cell,$(1),$(foreach job,$(call sample_jobs_of,$(cell)),build/char-first/$(CORNER)/$(job)/result.tcl))
cell_libs = $(foreach cell,$(1),build/lib/$(CORNER)/cells/$(cell).lib)
lib_samples = $(foreach cell,$(1),build/lib/$(CORNER)/lib-sample/$(cell).lib)
lib_refined = $(foreach cell,$(1),build/lib/$(CORNER)/lib-refined/$(cell).lib)
records = $(foreach cell,$(1),build/lib/$(CORNER)/refinement/$(cell).tcl)
samples = $(foreach cell,$(1),build/lib/$(CORNER)/sample/$(cell).lib)

# PROGRESS
# Runs target $(1) in a sub-make after a dry run has counted its deck jobs, so that each job can
# print "job N of M" from the count in its progress folder.
define counted
@folder=build/progress/$(1); rm -rf $$folder; mkdir -p $$folder; \
$(MAKE) -n --no-print-directory $(1) > $$folder/plan || exit 1; \
total=$$(grep -cE ' (char|compare|sweep)_job ' $$folder/plan); echo $$total > $$folder/total; \
echo "make $(1): $$total characterisation jobs, $(JOBS) at a time"; \
start=$$(date +%s); \
$(MAKE) --no-print-directory $(1) PROGRESS=$$folder || exit 1; \
echo "make $(1): $$total jobs done in $$(( $$(date +%s) - start )) s"
endef

ifneq ($(PROGRESS),)
export SUTURE_PROGRESS := $(PROGRESS)
endif

.PHONY: all lib lib-cells sample sample-cells assemble netlist library library-refined test tcltest signoff pending clean fault-study \
	fault-master-gate fault-setup-as-hold fault-setup-swap
.DELETE_ON_ERROR:
.SECONDARY:

all: sample library

# NETLISTS
netlist: $(foreach cell,$(CELLS),build/netlist/$(cell).spice)

NETLIST_CODE := lib/suture/spice/extract.tcl lib/suture/spice/cdl.tcl lib/suture/util.tcl

build/netlist/%.spice: cells/%.tcl $(NETLIST_CODE)
	$(SUTURE) extract $*

# CHARACTERISATION
# One rule per job; a job that fails leaves no result file. make lib refines every table and
# writes three views from the same results: the delivered library, which leaves out a table that
# missed its refinement bound, the refined view with every table for the sweep, and the sample
# view at the first grid. It also writes the refinement record of each table. make sample
# measures the first grid alone.
define cell_rules
build/char/$(CORNER)/$(1)/%/result.tcl: build/netlist/$(1).spice cells/$(1).tcl $(SIM_CODE) $(LIB_CORE)
	$(SUTURE) char_job $(1) $$* $(CORNER) -grid refined

build/char-first/$(CORNER)/$(1)/%/result.tcl: build/netlist/$(1).spice cells/$(1).tcl $(SIM_CODE) $(LIB_CORE)
	$(SUTURE) char_job $(1) $$* $(CORNER) -grid first

build/lib/$(CORNER)/cells/$(1).lib: $(call results_of,$(1)) $(ASSEMBLY_CODE) cells/$(1).tcl signoff/pending
	$(SUTURE) assemble $(1) $(CORNER) $$@ -grid refined -view full

build/lib/$(CORNER)/lib-sample/$(1).lib: $(call sample_results_of,$(1)) $(ASSEMBLY_CODE) cells/$(1).tcl
	$(SUTURE) assemble $(1) $(CORNER) $$@ -grid refined -view sample $(call sample_option,$(1))

build/lib/$(CORNER)/lib-refined/$(1).lib: $(call results_of,$(1)) $(ASSEMBLY_CODE) cells/$(1).tcl
	$(SUTURE) assemble $(1) $(CORNER) $$@ -grid refined -view refined

build/lib/$(CORNER)/refinement/$(1).tcl: $(call results_of,$(1)) lib/suture/char/record.tcl
	$(SUTURE) refinement_record $(1) $(CORNER) $$@

build/lib/$(CORNER)/sample/$(1).lib: $(call sample_first_results_of,$(1)) $(ASSEMBLY_CODE) cells/$(1).tcl
	$(SUTURE) assemble $(1) $(CORNER) $$@ -grid first -view sample $(call sample_option,$(1))
endef
$(foreach cell,$(sort $(CELLS) $(SAMPLE_CELLS)),$(eval $(call cell_rules,$(cell))))

# The full characterisation; its output is committed under liberty/.
lib:
	$(call counted,lib-cells)
	mkdir -p liberty/$(CORNER)/sample liberty/$(CORNER)/refined liberty/$(CORNER)/refinement
	cp $(call cell_libs,$(CELLS)) liberty/$(CORNER)/
	for cell in $(SAMPLE_CELLS); do cp build/lib/$(CORNER)/lib-sample/$$cell.lib liberty/$(CORNER)/sample/ || exit 1; done
	cp $(call lib_refined,$(CELLS)) liberty/$(CORNER)/refined/
	cp $(call records,$(CELLS)) liberty/$(CORNER)/refinement/
	$(MAKE) --no-print-directory library

# The job results come first, in the plan's order, so that make starts the longest jobs first.
lib-cells: $(call results_of,$(CELLS)) $(call cell_libs,$(CELLS)) $(call lib_samples,$(SAMPLE_CELLS)) \
	$(call lib_refined,$(CELLS)) $(call records,$(CELLS))

# The CI sample at the first grid, characterised afresh for signoff's rebuilt check against
# liberty/CORNER/sample.
sample:
	$(call counted,sample-cells)
	@echo "sample: $(SAMPLE)"

sample-cells: $(call sample_first_results_of,$(SAMPLE_CELLS)) $(call samples,$(SAMPLE_CELLS))

# Liberty again from the results already in build/, with no simulation.
assemble:
	for cell in $(CELLS); do \
		$(SUTURE) assemble $$cell $(CORNER) build/lib/$(CORNER)/cells/$$cell.lib -grid refined -view full || exit 1; \
		cp build/lib/$(CORNER)/cells/$$cell.lib liberty/$(CORNER)/ || exit 1; \
	done
	for cell in $(CELLS); do \
		$(SUTURE) assemble $$cell $(CORNER) build/lib/$(CORNER)/lib-refined/$$cell.lib -grid refined -view refined || exit 1; \
		cp build/lib/$(CORNER)/lib-refined/$$cell.lib liberty/$(CORNER)/refined/ || exit 1; \
	done
	$(foreach cell,$(SAMPLE_CELLS),$(SUTURE) assemble $(cell) $(CORNER) build/lib/$(CORNER)/lib-sample/$(cell).lib \
		-grid refined -view sample $(call sample_option,$(cell)) && \
		cp build/lib/$(CORNER)/lib-sample/$(cell).lib liberty/$(CORNER)/sample/ && ) true
	$(MAKE) library

# FAULT BUILDS
# A fault's build measures only what its catch needs, in the fault's copy, on top of the clean
# results there; it never goes through make's chain from the patched file.
fault-master-gate:
	$(SUTURE) extract $(KIT)__dfxtp_1
	$(SUTURE) char_job $(KIT)__dfxtp_1 setup_rising_D_rise $(CORNER) -grid first
	$(SUTURE) assemble $(KIT)__dfxtp_1 $(CORNER) build/lib/$(CORNER)/sample/$(KIT)__dfxtp_1.lib -grid first -view sample

fault-setup-swap:
	$(SUTURE) assemble $(KIT)__sdfxtp_1 $(CORNER) build/lib/$(CORNER)/sample/$(KIT)__sdfxtp_1.lib -grid first \
		-view sample $(call sample_option,$(KIT)__sdfxtp_1)

# CI holds the first-grid results only, so the cell is assembled from them into the copy's
# liberty/ and merged, and signoff judges that library.
fault-setup-as-hold:
	$(SUTURE) assemble $(KIT)__dfxtp_1 $(CORNER) liberty/$(CORNER)/$(KIT)__dfxtp_1.lib -grid first -view full
	$(MAKE) --no-print-directory library

# The library that signoff judges, merged from the committed cells.
library: build/lib/$(CORNER)/$(LIBRARY).lib

build/lib/$(CORNER)/$(LIBRARY).lib: $(wildcard liberty/$(CORNER)/*.lib) $(ASSEMBLY_CODE)
	$(SUTURE) merge $(CORNER) $@ $(wildcard liberty/$(CORNER)/*.lib)

# The refined view of every committed cell, merged for the sweep and never delivered.
library-refined: build/lib/$(CORNER)/refined/$(LIBRARY).lib

build/lib/$(CORNER)/refined/$(LIBRARY).lib: $(wildcard liberty/$(CORNER)/refined/*.lib) $(ASSEMBLY_CODE)
	$(SUTURE) merge $(CORNER) $@ $(wildcard liberty/$(CORNER)/refined/*.lib)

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
# Reports only. Each view has its own netlist path and run folder, and make compare empties the
# folders first, so that the report's three rows come from one run.
COMPARE_CELL ?= $(KIT)__dfxtp_1
COMPARE_ROOT := build/compare/$(CORNER)/$(COMPARE_CELL)
COMPARE_VIEWS := plain nostress extracted
compare_netlist = $(if $(filter extracted,$(1)),build/netlist/$(COMPARE_CELL).spice,build/compare/netlist/$(1)/$(COMPARE_CELL).spice)
compare_result = $(COMPARE_ROOT)/$(1)/clk_q/result.tcl
COMPARE_EXTRACTED := build/char-first/$(CORNER)/$(COMPARE_CELL)/clk_q/result.tcl

.PHONY: compare compare-report table-i fault-study-results

compare:
	rm -rf $(COMPARE_ROOT)
	$(call counted,compare-report)

compare-report: $(foreach view,$(COMPARE_VIEWS),$(call compare_result,$(view)))
	$(SUTURE) compare_report $(COMPARE_CELL) $(CORNER) reports/netlist-comparison.md \
		$(foreach view,$(COMPARE_VIEWS),$(view) $(call compare_netlist,$(view)) $(call compare_result,$(view)))

build/compare/netlist/plain/%.spice: cells/%.tcl lib/suture/report/compare.tcl
	$(SUTURE) plain_netlist $* $@

build/compare/netlist/nostress/%.spice: cells/%.tcl $(NETLIST_CODE)
	$(SUTURE) extract $* -stress none -output $@

define compare_rules
$(call compare_result,$(1)): $(call compare_netlist,$(1)) cells/$(COMPARE_CELL).tcl $(SIM_CODE) $(LIB_CORE)
	$(SUTURE) compare_job $(COMPARE_CELL) clk_q $(CORNER) $$< $(COMPARE_ROOT)/$(1)
endef
$(foreach view,$(COMPARE_VIEWS),$(eval $(call compare_rules,$(view))))

table-i: | $(COMPARE_EXTRACTED)
	$(SUTURE) table_i_report $(COMPARE_CELL) $(CORNER) $(COMPARE_EXTRACTED) reports/clock-to-q-table-i.md

# STUDIES
FAULT_STUDY_RESULTS := $(foreach edge,rise fall,build/char-first/$(CORNER)/$(KIT)__dfxtp_1/setup_rising_D_$(edge)/result.tcl)

fault-study:
	$(call counted,fault-study-results)
	tclsh tests/faults/master_gate_study.tcl

fault-study-results: $(FAULT_STUDY_RESULTS)

# The rise and fall setup of sdfxtp_1 D that the swap fault needs apart, from make sample's
# results and a second simulation at fixed offsets.
.PHONY: swap-study

swap-study:
	tclsh tests/faults/setup_swap_study.tcl

# BENCHMARK
# Not a test: peak memory of a 100-transient deck and the time of one transient at the largest
# slews, written to reports/benchmark.md.
.PHONY: bench

bench: build/netlist/$(KIT)__dfxtp_1.spice
	tclsh bench/run.tcl

# ROUND TRIP OF THE KIT LIBERTY
# Every shipped sky130_fd_sc_hd file and every Liberty file of the kit's SRAM macros, read and
# written by our reader and writer, one job each. The copies are test artefacts and are never
# delivered.
KIT_LIBERTY_FILES := $(sort $(wildcard $(KIT_LIBERTY_DIR)/*.lib))
SRAM_LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_sram_macros/lib
SRAM_LIBERTY_FILES := $(sort $(wildcard $(SRAM_LIBERTY_DIR)/*.lib))
ROUNDTRIP_FILES := $(patsubst $(KIT_LIBERTY_DIR)/%,build/roundtrip/%,$(KIT_LIBERTY_FILES)) \
	$(patsubst $(SRAM_LIBERTY_DIR)/%,build/roundtrip/sram/%,$(SRAM_LIBERTY_FILES))
LIBERTY_CODE := $(wildcard lib/suture/*.tcl lib/suture/liberty/*.tcl) lib/suture/char/commands.tcl

.PHONY: roundtrip bench-read

roundtrip: $(ROUNDTRIP_FILES)
	@echo "roundtrip: $(words $(ROUNDTRIP_FILES)) files in build/roundtrip"

build/roundtrip/%.lib: $(KIT_LIBERTY_DIR)/%.lib $(LIBERTY_CODE)
	$(SUTURE) roundtrip $< $@

build/roundtrip/sram/%.lib: $(SRAM_LIBERTY_DIR)/%.lib $(LIBERTY_CODE)
	$(SUTURE) roundtrip $< $@

# Not a test: time and peak memory of our reader, OpenSTA's read_liberty and liberty-parser on
# the tt file and one ccsnoise file, written to reports/liberty-read-benchmark.md.
bench-read:
	tclsh bench/read.tcl

# EDIT ROUND TRIPS
# Each edit of the kit's tt file is undone by its inverse, and the result must equal the kit file.
# The files are test artefacts under build/edit and are never delivered.
KIT_TT_NAME := $(KIT)__tt_025C_1v80
EDIT_PREFIX := nokit__
EDIT_LIBRARY := nokit__tt_025C_1v80
# OpenSTA reads voltage_map as volts whatever voltage_unit says, so its copy keeps the voltage unit.
EDIT_UNITS := -time 1ps -capacitance 1ff -current 1uA -resistance 1ohm -power 1pW
EDIT_UNITS_ALL := $(EDIT_UNITS) -voltage 1mV
KIT_UNITS := -time 1ns -capacitance 1pf -current 1mA -resistance 1kohm -power 1nW -voltage 1V
EDIT_SPLIT := build/edit/split/$(KIT_TT_NAME)
EDIT_MERGED := build/edit/merged/$(KIT_TT_NAME).lib
EDIT_SCALED := build/edit/scaled/$(KIT_TT_NAME)_ps.lib
EDIT_SCALED_ALL := build/edit/scaled/$(KIT_TT_NAME)_ps_mv.lib
EDIT_UNSCALED := build/edit/scaled/$(KIT_TT_NAME).lib
EDIT_RENAMED := build/edit/renamed/$(EDIT_LIBRARY).lib
EDIT_UNRENAMED := build/edit/renamed/$(KIT_TT_NAME).lib

.PHONY: edit-roundtrip

edit-roundtrip: $(EDIT_MERGED) $(EDIT_UNSCALED) $(EDIT_UNRENAMED) $(EDIT_SCALED)
	@echo "edit-roundtrip: subset and merge, scale_units and rename written to build/edit"

$(EDIT_SPLIT)/cells.list: $(KIT_TT_LIBERTY) $(LIBERTY_CODE)
	rm -rf $(EDIT_SPLIT)
	$(SUTURE) split_library $< $(EDIT_SPLIT)

$(EDIT_MERGED): $(EDIT_SPLIT)/cells.list
	$(SUTURE) merge_library $@ $$(cat $<)

$(EDIT_SCALED): $(KIT_TT_LIBERTY) $(LIBERTY_CODE)
	$(SUTURE) scale_units $< $@ $(EDIT_UNITS)

$(EDIT_SCALED_ALL): $(KIT_TT_LIBERTY) $(LIBERTY_CODE)
	$(SUTURE) scale_units $< $@ $(EDIT_UNITS_ALL)

$(EDIT_UNSCALED): $(EDIT_SCALED_ALL)
	$(SUTURE) scale_units $< $@ $(KIT_UNITS)

$(EDIT_RENAMED): $(KIT_TT_LIBERTY) $(LIBERTY_CODE)
	$(SUTURE) rename $< $@ -prefix $(KIT)__ $(EDIT_PREFIX) -library $(EDIT_LIBRARY)

$(EDIT_UNRENAMED): $(EDIT_RENAMED)
	$(SUTURE) rename $< $@ -prefix $(EDIT_PREFIX) $(KIT)__ -library $(KIT_TT_NAME)

# STA OF THE ROUND TRIP
# OpenSTA must print the same report_checks text for the kit's tt library and for our round-trip
# copy of it, on the counter mapped to kit cells.
ROUNDTRIP_LIBERTY := build/roundtrip/$(KIT)__tt_025C_1v80.lib
STA_INPUTS := build/synth/counter.v sta/report.tcl sta/checked.tcl sta/counter.sdc
RUN_STA := sta -no_init -no_splash -exit sta/report.tcl

.PHONY: synth sta-compare

synth: build/synth/counter.v

# Yosys warnings are made errors, so the log holds none.
build/synth/counter.v: synth/counter.v synth/map.tcl $(KIT_TT_LIBERTY)
	mkdir -p build/synth
	LIBERTY=$(KIT_TT_LIBERTY) NETLIST=$@ yosys -q -e '.+' -l build/synth/counter.log -c synth/map.tcl

# The scaled library is read in ps and ff and reported in the kit's units. OpenSTA keeps table values
# as 32-bit floats, so its numbers may round one unit apart in the last place. The renamed library
# times a netlist and constraints renamed the same way, and its report is renamed back.
sta-compare: build/sta/original.rpt build/sta/roundtrip.rpt build/sta/scaled.rpt build/sta/renamed.rpt
	cmp build/sta/original.rpt build/sta/roundtrip.rpt
	$(SUTURE) compare_sta build/sta/original.rpt build/sta/scaled.rpt
	cmp build/sta/original.rpt build/sta/renamed.rpt

build/sta/original.rpt: $(KIT_TT_LIBERTY) $(STA_INPUTS)
	mkdir -p build/sta
	LIBERTY=$(KIT_TT_LIBERTY) NETLIST=build/synth/counter.v $(RUN_STA) > $@

build/sta/roundtrip.rpt: $(ROUNDTRIP_LIBERTY) $(STA_INPUTS)
	mkdir -p build/sta
	LIBERTY=$(ROUNDTRIP_LIBERTY) NETLIST=build/synth/counter.v $(RUN_STA) > $@

build/sta/scaled.rpt: $(EDIT_SCALED) $(STA_INPUTS)
	mkdir -p build/sta
	LIBERTY=$(EDIT_SCALED) NETLIST=build/synth/counter.v $(RUN_STA) > $@

build/sta/counter_renamed.v: build/synth/counter.v
	mkdir -p build/sta
	sed 's/\<$(KIT)__/$(EDIT_PREFIX)/g' $< > $@

build/sta/counter_renamed.sdc: sta/counter.sdc
	mkdir -p build/sta
	sed 's/\<$(KIT)__/$(EDIT_PREFIX)/g' $< > $@

build/sta/renamed.rpt: $(EDIT_RENAMED) build/sta/counter_renamed.v build/sta/counter_renamed.sdc $(STA_INPUTS)
	LIBERTY=$(EDIT_RENAMED) NETLIST=build/sta/counter_renamed.v CONSTRAINTS=build/sta/counter_renamed.sdc \
		$(RUN_STA) > $@.raw
	sed 's/\<$(EDIT_PREFIX)/$(KIT)__/g' $@.raw > $@

# MAPPING
# The flops and latch of synth/sequential.v are mapped onto our delivered library and its logic
# onto the kit's tt library, and the netlist is timed with the delivered library, the refined
# view and the kit library. make mapping writes its note to build/mapping, and make mapping-report
# copies it to reports/mapping-timing.md.
MAPPING_DIR := build/mapping
MAPPED_NETLIST := $(MAPPING_DIR)/sequential.v
DELIVERED_LIBERTY := build/lib/$(CORNER)/$(LIBRARY).lib
REFINED_LIBERTY := build/lib/$(CORNER)/refined/$(LIBRARY).lib
# Our cells have the kit's names, so our views are read beside a copy of the kit without them.
KIT_REMAINDER := $(MAPPING_DIR)/kit_remainder.lib
MAPPING_RUNS := delivered refined kit
RUN_MAPPED_STA := sta -no_init -no_splash -exit sta/mapped.tcl

.PHONY: mapping mapping-steps mapping-report

mapping:
	@start=$$(date +%s); \
	echo "mapping: synth/sequential.v onto our cells, then $(words $(MAPPING_RUNS)) timing runs"; \
	$(MAKE) --no-print-directory mapping-steps || exit 1; \
	echo "mapping: done in $$(( $$(date +%s) - start )) s"

mapping-steps: $(MAPPING_DIR)/mapping-timing.md

mapping-report: mapping
	cp $(MAPPING_DIR)/mapping-timing.md reports/mapping-timing.md

$(MAPPED_NETLIST): synth/sequential.v synth/map_ours.tcl synth/check_stat.tcl $(DELIVERED_LIBERTY) $(KIT_TT_LIBERTY)
	mkdir -p $(MAPPING_DIR)
	OUR_LIBERTY=$(DELIVERED_LIBERTY) KIT_LIBERTY=$(KIT_TT_LIBERTY) NETLIST=$@ \
		yosys -q -l $(MAPPING_DIR)/yosys.log -c synth/map_ours.tcl

$(MAPPING_DIR)/check.txt: $(MAPPED_NETLIST) synth/check_mapping.tcl synth/check_stat.tcl $(LIBERTY_CODE)
	tclsh synth/check_mapping.tcl $(MAPPING_DIR) $(DELIVERED_LIBERTY) $(KIT_TT_LIBERTY) > $@
	@cat $@

$(KIT_REMAINDER): $(KIT_TT_LIBERTY) $(DELIVERED_LIBERTY) sta/kit_remainder.tcl $(LIBERTY_CODE)
	mkdir -p $(MAPPING_DIR)
	$(SUTURE) sta/kit_remainder.tcl $(KIT_TT_LIBERTY) $(DELIVERED_LIBERTY) $@

define mapped_sta_rule
$(MAPPING_DIR)/$(1).rpt: $(2) $(MAPPING_DIR)/check.txt sta/mapped.tcl sta/mapped.sdc sta/checked.tcl
	LIBERTY="$(2)" NETLIST=$(MAPPED_NETLIST) $(RUN_MAPPED_STA) > $$@
endef
$(eval $(call mapped_sta_rule,delivered,$(DELIVERED_LIBERTY) $(KIT_REMAINDER)))
$(eval $(call mapped_sta_rule,refined,$(REFINED_LIBERTY) $(KIT_REMAINDER)))
$(eval $(call mapped_sta_rule,kit,$(KIT_TT_LIBERTY)))

$(MAPPING_DIR)/mapping-timing.md: $(foreach run,$(MAPPING_RUNS),$(MAPPING_DIR)/$(run).rpt) sta/mapping_report.tcl
	tclsh sta/mapping_report.tcl $(MAPPING_DIR) $@

# SWEEP
# The check of the constraint search: each point is simulated at fixed offsets around its table
# value without bisection, one job a point, against the refined view and the committed
# refinement records. The point lists are read from the merged refined view at parse time, so
# each list runs in a sub-make after make library-refined has written it.
SWEEP_CELLS ?= $(KIT)__dfxtp_1
SWEEP_LIBRARY := build/lib/$(CORNER)/refined/$(LIBRARY).lib
SWEEP_CODE := $(wildcard lib/suture/spice/*.tcl) lib/suture/char/sweep.tcl lib/suture/char/search.tcl \
	decks/constraint.sp corners/$(CORNER).tcl
sweep_cell = $(firstword $(subst /, ,$(1)))
sweep_result = build/sweep/$(CORNER)/$(1)/result.tcl

ifneq ($(filter sweep-ci-points,$(GOALS)),)
SWEEP_POINTS := $(call suture_query,sweep_points $(CORNER) ci $(SWEEP_CELLS))
endif
ifneq ($(filter sweep-release-points,$(GOALS)),)
SWEEP_POINTS := $(call suture_query,sweep_points $(CORNER) release $(SWEEP_CELLS))
endif

# A missing record is left to the job, which names it.
define sweep_rule
$(call sweep_result,$(1)): $(SWEEP_LIBRARY) $(wildcard liberty/$(CORNER)/refinement/$(call sweep_cell,$(1)).tcl) \
		build/netlist/$(call sweep_cell,$(1)).spice cells/$(call sweep_cell,$(1)).tcl $(SWEEP_CODE)
	$(SUTURE) sweep_job $(CORNER) $(1)
endef
$(foreach point,$(SWEEP_POINTS),$(eval $(call sweep_rule,$(point))))

.PHONY: sweep sweep-release sweep-ci-points sweep-release-points refinement-report

# One note a cell on its refinement, from the committed record and whatever sweep results
# build/sweep holds.
refinement-report:
	for cell in $(CELLS); do \
		$(SUTURE) refinement_report $$cell $(CORNER) reports/refinement-$$cell.md \
			$$(find build/sweep/$(CORNER)/$$cell -name result.tcl 2>/dev/null | sort) || exit 1; \
	done

sweep: library-refined
	$(call counted,sweep-ci-points)

sweep-release: library-refined
	$(call counted,sweep-release-points)

sweep-ci-points: $(foreach point,$(SWEEP_POINTS),$(call sweep_result,$(point)))
	$(SUTURE) sweep_check $(CORNER) build/sweep/$(CORNER)/report.md $(SWEEP_POINTS)

sweep-release-points: $(foreach point,$(SWEEP_POINTS),$(call sweep_result,$(point)))
	$(SUTURE) sweep_check $(CORNER) build/sweep/$(CORNER)/release.md $(SWEEP_POINTS)
