LIB ?= ALMON_SKY130A
CELLS = almon__shadowff_1 almon__errmerge4_1
CELL ?= $(CELLS)
VIEW ?= Sch
CORNERS := $(shell tclsh char/corners.tcl)
CORNER ?= $(CORNERS)
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SHELL = /bin/bash
.DELETE_ON_ERROR:

CONFIG = signoff/almon.toml
MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
GENERATOR = gen/almon.tcl
NETLISTER = xschem/netlist.sh
GEN_SOURCES = $(shell find gen -type f 2>/dev/null)
SCH_SOURCES = $(shell find design/$(LIB) xschem -type f 2>/dev/null)

# Magic waits on standard input after a bad command, so every tool that may
# start it gets /dev/null and a time-out.
GEN_TIMEOUT = 600
NETLIST_TIMEOUT = 300
EXTRACT_TIMEOUT = 900
SIM_TIMEOUT = 1800

.PHONY: all gds lef verilog xsch cdl drc kdrc lvs ant lpe lper sim signoff views test clean block block-kit block-cost lpeh

all: gds lef lib verilog

# LAYOUT GENERATOR
gds: $(CELL:%=build/gds/%.gds)
lef: $(CELL:%=build/lef/%.lef)
# The Verilog model is timed from the tt Liberty (CHARACTERISATION below).
verilog: $(CELL:%=build/verilog/%.v)

build/gds/%.gds build/mag/%.mag build/spice/%.spice build/lef/%.lef: $(GEN_SOURCES)
	@[[ $* =~ ^almon__[a-z0-9]+_[0-9]+$$ ]] || { echo "$*: not a cell name of the form almon__TYPE_DRIVE"; exit 1; }
	@mkdir -p build/mag build/gds build/spice build/lef
	name=$*; name=$${name#almon__}; \
	timeout $(GEN_TIMEOUT) tclsh $(GENERATOR) $${name%_*} $${name##*_} </dev/null
	@for view in mag/$*.mag gds/$*.gds spice/$*.spice lef/$*.lef; do \
	  [[ -s build/$$view ]] || { echo "$(GENERATOR) wrote no build/$$view"; exit 1; }; \
	done

# SCHEMATIC NETLISTS
xsch: $(CELL:%=build/xsch/%.spice)
cdl: $(CELL:%=build/cdl/%.spice)

build/xsch/%.spice: $(SCH_SOURCES)
	@mkdir -p $(@D)
	timeout $(NETLIST_TIMEOUT) bash $(NETLISTER) xsch $* </dev/null
	@[[ -s $@ ]] || { echo "$(NETLISTER) wrote no $@"; exit 1; }

build/cdl/%.spice: $(SCH_SOURCES)
	@mkdir -p $(@D)
	timeout $(NETLIST_TIMEOUT) bash $(NETLISTER) cdl $* </dev/null
	@[[ -s $@ ]] || { echo "$(NETLISTER) wrote no $@"; exit 1; }

# SIGN-OFF CHECKS
drc: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/cdl/%.spice)
	signoff run $(CONFIG) -j $(JOBS) --only drc </dev/null

kdrc: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/cdl/%.spice)
	signoff run $(CONFIG) -j $(JOBS) --only drc,abutment </dev/null

lvs: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/cdl/%.spice)
	signoff run $(CONFIG) -j $(JOBS) --only lvs </dev/null

signoff: all cdl
	signoff run $(CONFIG) -j $(JOBS) </dev/null

# EXTRACTION
lpe: $(CELL:%=build/lpe/%_lpe.spi)
lper: $(CELL:%=build/lper/%_lper.spi)

build/lpe/%_lpe.spi: build/gds/%.gds build/cdl/%.spice $(CONFIG)
	@mkdir -p build/lpe
	@rm -f build/extracted/$*.spice
	timeout $(EXTRACT_TIMEOUT) signoff extract $(CONFIG) --out build/lpe/$*.signoff $* </dev/null
	cp build/extracted/$*.spice $@

# signoff refuses -D parasitics=rc because almon.toml has no such [vars]
# entry, so a config that adds the library default is written here instead.
build/lper/almon_rc.toml: $(CONFIG)
	@mkdir -p $(@D)
	printf 'include = "%s"\n\n[library]\nparasitics = "rc"\n' $(CONFIG) > $@

build/lper/%_lper.spi: build/gds/%.gds build/cdl/%.spice build/lper/almon_rc.toml
	@rm -f build/lper/extracted/$*.spice
	timeout $(EXTRACT_TIMEOUT) signoff extract build/lper/almon_rc.toml --out build/lper/$*.signoff --to build/lper/extracted $* </dev/null
	cp build/lper/extracted/$*.spice $@

# ANTENNA CHECK
# The LEF's antenna areas of each signal pin against Magic's extraction.
ant: $(CELL:%=build/ant/%.txt)

build/ant/%.txt: build/lef/%.lef build/lpe/%_lpe.spi flow/antenna.tcl
	@mkdir -p $(@D)
	tclsh flow/antenna.tcl $* build/lef/$*.lef build/lpe/$*_lpe.spi > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	@mv $@.part $@ && cat $@

# SIMULATION
# A testbench holds `.include dut.inc` and `.include corner.inc` and runs in
# build/sim/CELL/BENCH/VIEW_CORNER, where both files are written.
# BENCH=NAME runs benches/tb_NAME.spice instead of the cell's own testbench.
# ngspice reads the models with ngbehavior=hsa, as the kit's spinit and the
# sign-off do.
BENCH ?=
bench = $(if $(BENCH),$(wildcard benches/tb_$(BENCH).spice),$(firstword $(wildcard benches/tb_$(1).spice \
          benches/tb_$(1:almon__%=%).spice benches/tb_$(firstword $(subst _, ,$(1:almon__%=%))).spice)))
bench_name = $(basename $(notdir $(call bench,$(1))))
KIT_CELLS = sky130_fd_sc_hd__dfxtp_1
dut_Sch = build/xsch/$(1).spice
dut_Lay = build/lpe/$(1)_lpe.spi
BENCH_CELLS = $(foreach cell,$(CELLS),$(if $(call bench,$(cell)),$(cell)))

ifeq ($(filter $(VIEW),Sch Lay),)
  $(error VIEW is Sch or Lay, not "$(VIEW)")
endif
ifeq ($(CORNERS),)
  $(error char/corners.tcl gave no corners)
endif
ifneq ($(filter-out $(CORNERS),$(CORNER)),)
  $(error CORNER "$(filter-out $(CORNERS),$(CORNER))" is not one of $(CORNERS) (char/corners.tcl))
endif
ifneq ($(BENCH),)
  ifeq ($(wildcard benches/tb_$(BENCH).spice),)
    $(error BENCH=$(BENCH): no testbench benches/tb_$(BENCH).spice)
  endif
endif

define sim_run
build/sim/$(1)/$(call bench_name,$(1))/$(2)_$(3)/done: $(call bench,$(1)) $(call dut_$(2),$(1)) $(KIT_CELLS:%=build/extracted/%.spice)
	@[[ -n "$(call bench,$(1))" ]] || { echo "sim $(1): no testbench benches/tb_$(1).spice or benches/tb_TYPE.spice"; exit 1; }
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@echo ".include $(CURDIR)/$(call dut_$(2),$(1))" > $$(@D)/dut.inc
	@for kit in $(KIT_CELLS); do echo ".include $(CURDIR)/build/extracted/$$$$kit.spice"; done > $$(@D)/kit.inc
	@read -r process temp volts < <(tclsh char/corners.tcl $(3)) && [[ -n $$$$volts ]] || exit 1; \
	printf '.lib %s %s\n.param vdd=%s\n.temp %s\n' "$(MODELS)" $$$$process $$$$volts $$$$temp > $$(@D)/corner.inc
	@printf 'set ngbehavior=hsa\nset num_threads=1\n' > $$(@D)/.spiceinit
	@cd $$(@D) && timeout $(SIM_TIMEOUT) ngspice -b $(CURDIR)/$(call bench,$(1)) > ngspice.log 2>&1 </dev/null; status=$$$$?; \
	problems=$$$$(grep -E '^Error|[Ff]atal|aborted|[Tt]imestep too small|could not find a valid modelname|Unusual leading characters' ngspice.log); \
	if (( status != 0 )) || [[ -n $$$$problems ]]; then \
	  echo "sim $(1) $(2) $(3): FAIL (ngspice exit $$$$status, log $$(@D)/ngspice.log)"; \
	  [[ -n $$$$problems ]] && echo "$$$$problems" | head -20; tail -20 ngspice.log; exit 1; \
	fi
	@touch $$@
	@echo "sim $(1) $(2) $(3): ok, log $$(@D)/ngspice.log"
endef
$(foreach cell,$(CELL),$(foreach corner,$(CORNER),$(eval $(call sim_run,$(cell),$(VIEW),$(corner)))))

sim: $(foreach cell,$(CELL),$(foreach corner,$(CORNER),build/sim/$(cell)/$(call bench_name,$(cell))/$(VIEW)_$(corner)/done))

# Kit cells for comparison, extracted the same way as ours.
build/extracted/sky130_fd_sc_hd__%.spice: $(CONFIG)
	timeout $(EXTRACT_TIMEOUT) signoff extract $(CONFIG) --out build/kit/sky130_fd_sc_hd__$*.signoff sky130_fd_sc_hd__$* </dev/null
	@[[ -s $@ ]] || { echo "signoff extract wrote no $@"; exit 1; }

# COMMITTED VIEWS
views: all
	mkdir -p lef spice verilog
	cp build/lef/*.lef lef/
	cp build/spice/*.spice spice/
	cp build/verilog/*.v verilog/
	mkdir -p lib
	cp build/lib/almon__*.lib lib/

# FULL TEST
# Every step runs even when an earlier one failed, so the sign-off still
# reports on what was built. A failed build step counts as one failed test.
test:
	@mkdir -p build/test; rm -f build/test/tests.log build/test/signoff.log build/test/summary; \
	failed_steps=0; \
	timed() { \
	  local name=$$1; shift; \
	  echo "=== $$name"; \
	  TIMEFORMAT="time $$name: %R s wall, %U s user + %S s sys CPU"; \
	  time "$$@"; \
	}; \
	step() { \
	  timed "$$@" || { echo "make test: step $$1 failed"; failed_steps=$$((failed_steps + 1)); }; \
	}; \
	step gds $(MAKE) --no-print-directory -j$(JOBS) gds lef; \
	step cdl $(MAKE) --no-print-directory -j$(JOBS) cdl; \
	step xsch $(MAKE) --no-print-directory -j$(JOBS) xsch; \
	step lpe $(MAKE) --no-print-directory -j$(JOBS) lpe; \
	step ant $(MAKE) --no-print-directory ant; \
	step lib $(MAKE) --no-print-directory -j$(JOBS) lib verilog; \
	step block $(MAKE) --no-print-directory block; \
	step lpeh $(MAKE) --no-print-directory lpeh; \
	if [[ -n "$(BENCH_CELLS)" ]]; then \
	  step sim-Sch $(MAKE) --no-print-directory -j$(JOBS) sim VIEW=Sch CELL="$(BENCH_CELLS)"; \
	  step sim-Lay $(MAKE) --no-print-directory -j$(JOBS) sim VIEW=Lay CELL="$(BENCH_CELLS)"; \
	else \
	  echo "=== sim"; echo "sim: no cell has a testbench in benches/ yet"; \
	fi; \
	timed tests eval 'bash tests/run </dev/null | tee build/test/tests.log'; \
	timed signoff eval 'signoff run $(CONFIG) -j $(JOBS) </dev/null 2>&1 | tee build/test/signoff.log'; \
	passed=0; failed=$$failed_steps; \
	counts=$$(tail -n 1 build/test/tests.log 2>/dev/null | sed -n 's/^\([0-9]*\) passed, \([0-9]*\) failed$$/\1 \2/p'); \
	if [[ -n $$counts ]]; then \
	  passed=$$((passed + $${counts% *})); failed=$$((failed + $${counts#* })); \
	else \
	  echo "make test: tests/run gave no summary line"; failed=$$((failed + 1)); \
	fi; \
	case $$(tail -n 1 build/test/signoff.log 2>/dev/null) in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$$((passed + 1)) ;; \
	  *) echo "make test: the sign-off did not end in SIGNOFF PASS or SIGNOFF OPEN"; failed=$$((failed + 1)) ;; \
	esac; \
	echo "$$passed passed, $$failed failed" | tee build/test/summary; \
	(( failed == 0 ))

clean:
	rm -rf build

# CHARACTERISATION
# One ngspice process per cell and corner, each in its own run folder. The
# netlist defaults to the extraction; CHAR_NETLIST=build/xsch/%.spice runs on
# the schematic while the layout is not finished.
LIB_CORNERS = $(CORNERS)
CHAR_NETLIST ?= build/lpe/%_lpe.spi
CHAR_LEF ?= build/lef/%.lef
CHAR_ERR ?= ff
CHAR_SOURCES = $(shell find char -type f 2>/dev/null)
CHAR_TIMEOUT = 1200

.PHONY: lib

lib: $(LIB_CORNERS:%=build/lib/almon__%.lib)

define char_run
build/lib/run/$(1)/$(2)/$(1).lib: $(subst %,$(1),$(CHAR_NETLIST)) $(subst %,$(1),$(CHAR_LEF)) $(CHAR_SOURCES)
	@rm -rf $$(@D) && mkdir -p $$(@D)
	timeout $(CHAR_TIMEOUT) tclsh char/char.tcl -cell $(1) -corner $(2) -netlist $(subst %,$(1),$(CHAR_NETLIST)) \
	  -lef $(subst %,$(1),$(CHAR_LEF)) -err $(CHAR_ERR) -run $$(@D) -out $$@ </dev/null
endef
$(foreach cell,$(CELLS),$(foreach corner,$(LIB_CORNERS),$(eval $(call char_run,$(cell),$(corner)))))

build/lib/almon__%.lib: $(foreach cell,$(CELLS),build/lib/run/$(cell)/%/$(cell).lib) char/library.tcl char/liberty.tcl
	tclsh char/library.tcl $* $@ $(foreach cell,$(CELLS),build/lib/run/$(cell)/$*/$(cell).lib)

# The Verilog model of each cell, timed from the tt Liberty.
build/verilog/%.v: build/lib/almon__tt_025C_1v80.lib char/verilog.tcl char/libread.tcl
	@mkdir -p $(@D)
	tclsh char/verilog.tcl build/lib/almon__tt_025C_1v80.lib $* $@

# TEST BLOCK
# OpenROAD-flow-scripts places and routes block/almon_block.v with the almon
# views as built. block-kit routes the same adder with sky130_fd_sc_hd__dfxtp_1
# result registers and no ERR tree, to show what the window costs.
FLOW_HOME ?= /opt/orfs/flow
BLOCK_TIMEOUT = 2400
BLOCK_INPUTS = block/almon_block.v block/constraint.sdc block/config.mk $(CELLS:%=build/lef/%.lef) \
  $(CELLS:%=build/gds/%.gds) build/lib/almon__tt_025C_1v80.lib
BLOCK_RESULT = results/sky130hd/almon_block/base/6_final.odb

block: build/block/$(BLOCK_RESULT)
block-kit: build/block_kit/$(BLOCK_RESULT)

build/block/$(BLOCK_RESULT): $(BLOCK_INPUTS)
	rm -rf build/block && mkdir -p build/block
	timeout $(BLOCK_TIMEOUT) $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(CURDIR)/build/block ALMON_ROOT=$(CURDIR) NUM_CORES=$(JOBS) </dev/null > build/block/flow.log 2>&1 \
	  || { tail -30 build/block/flow.log; echo "block: the flow failed, log build/block/flow.log"; exit 1; }

build/block_kit/$(BLOCK_RESULT): $(BLOCK_INPUTS)
	rm -rf build/block_kit && mkdir -p build/block_kit
	timeout $(BLOCK_TIMEOUT) $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(CURDIR)/build/block_kit ALMON_ROOT=$(CURDIR) NUM_CORES=$(JOBS) VERILOG_DEFINES=-DKIT_REGISTERS \
	  </dev/null > build/block_kit/flow.log 2>&1 \
	  || { tail -30 build/block_kit/flow.log; echo "block-kit: the flow failed, log build/block_kit/flow.log"; exit 1; }

# What the window costs: hold buffers in front of almon flops and the cell
# area of both blocks, from their routed databases.
block-cost: build/block/$(BLOCK_RESULT) build/block_kit/$(BLOCK_RESULT) block/netlist_graph.tcl block/window_cost.tcl
	for variant in block block_kit; do \
	  ODB=build/$$variant/$(BLOCK_RESULT) GRAPH=build/$$variant/graph.txt timeout 300 \
	    openroad -no_init -exit block/netlist_graph.tcl </dev/null > build/$$variant/graph.log 2>&1 \
	    || { tail -5 build/$$variant/graph.log; exit 1; }; \
	done
	tclsh block/window_cost.tcl build/block/graph.txt build/block_kit/graph.txt

# Magic's hierarchical extraction of the routed block, with capacitance.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lpeh: build/lpeh/almon_block.spice

build/lpeh/almon_block.spice: build/block/$(BLOCK_RESULT) block/lpeh.tcl
	rm -rf build/lpeh && mkdir -p build/lpeh
	cd build/lpeh && BLOCK_GDS=$(CURDIR)/build/block/$(dir $(BLOCK_RESULT))6_final.gds timeout $(EXTRACT_TIMEOUT) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/block/lpeh.tcl </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; echo "lpeh: magic failed, log build/lpeh/magic.log"; exit 1; }
	@[[ -s $@ ]] || { echo "lpeh: magic wrote no $@"; exit 1; }
