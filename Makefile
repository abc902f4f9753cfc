PYTHON ?= .venv/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

TIMED := scripts/timed
CELLS := rdx12t_inv_1 rdx12t_tiehi rdx12t_tielo rdx12t_xor2_1 rdx12t_fa_1 rdx12t_detff6_1 rdx12t_tap rdx12t_fill_1
# registers go through the register stage, every other cell through the combinational one
REGISTERS := rdx12t_detff6_1
COMBINATIONAL := $(filter-out $(REGISTERS),$(CELLS))
GDS := $(CELLS:%=build/gds/%.gds)
GENERATORS := rdx12t/cells.py rdx12t/xor2.py rdx12t/adder.py rdx12t/detff_unfolded.py rdx12t/canvas.py rdx12t/template.py rdx12t/rules.py \
	rdx12t/layers.py
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHARACTERISER := rdx12t/characterise.py rdx12t/measure.py rdx12t/corners.py rdx12t/logic.py \
	rdx12t/cells.py signoff/rdx12t.limits.toml
TYPICAL := build/lib/rdx12t_typ_1p20V_25C.lib
KITREF := sg13g2_dfrbpq_1
REGISTER_STAGE := rdx12t/register.py rdx12t/ngshared.py rdx12t/measure.py rdx12t/corners.py rdx12t/characterise.py \
	signoff/rdx12t.limits.toml

BLOCK := build/block
PLATFORM := platform/rdx12t
OPENROAD := openroad -exit -no_init -threads 1
FLOWSTEP := $(PYTHON) -m rdx12t.flowstep --into $(BLOCK) --logs $(BLOCK)/logs
PLATFORM_FILES := $(wildcard $(PLATFORM)/*.tcl) $(PLATFORM)/flow/common.tcl
BLOCK_SOURCES := block/config.tcl block/rdx12t_block.v block/rdx12t_block.sdc
export BLOCK_CONFIG := block/config.tcl

.PHONY: all venv gds lef extract lib verilog views platform block block-picture kitref check test signoff picture probe \
	study budget budget-cells budget-registers clean

all: gds lef lib verilog platform block

VENV := .venv/installed

venv: $(VENV)

# a stamp file, because .venv/bin/python links to an older interpreter
$(VENV): requirements.txt
	rm -rf .venv
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

gds: $(GDS)

build/gds/%.gds: $(GENERATORS) | $(VENV)
	$(PYTHON) -m rdx12t.cells --out build/gds $*

lef: build/lef/rdx12t.lef

build/lef/rdx12t.lef: $(GDS) rdx12t/lef.py | $(VENV)
	$(PYTHON) -m rdx12t.lef --gds build/gds --out build/lef

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/rdx12t.toml
	signoff extract signoff/rdx12t.toml $*

# session rules and the corner list, from the cells' functions and the locked corners
ifeq (,$(filter clean venv,$(MAKECMDGOALS)))
include build/char/sessions.mk
endif

build/char/sessions.mk: $(CHARACTERISER) | $(VENV)
	$(PYTHON) -m rdx12t.characterise makefile --out $@ $(COMBINATIONAL)

# the library's registers, characterised by the register stage
ifeq (,$(filter clean venv,$(MAKECMDGOALS)))
include build/char/registers.mk
endif

build/char/registers.mk: $(REGISTER_STAGE) | $(VENV)
	$(PYTHON) -m rdx12t.register makefile --variable REGISTER_RESULTS --out $@ $(REGISTERS)

# the kit's register, characterised by the register stage and judged by signoff/kitref.toml
ifeq (,$(filter clean venv,$(MAKECMDGOALS)))
include build/char/kitref.mk
endif

build/char/kitref.mk: $(REGISTER_STAGE) | $(VENV)
	$(PYTHON) -m rdx12t.register makefile --variable KITREF_RESULTS --out $@ $(KITREF)

build/extracted/$(KITREF).spice: signoff/kitref.toml
	signoff extract signoff/kitref.toml $(KITREF)

KITREF_LIBS := $(CORNERS:%=build/kitref/kitref_%.lib)

kitref: $(KITREF_LIBS)

LIBS := $(CORNERS:%=build/lib/rdx12t_%.lib)

lib: $(LIBS)

.SECONDEXPANSION:
build/lib/rdx12t_%.lib: $$(RESULTS_$$*) $$(REGISTER_RESULTS_$$*) $(CHARACTERISER) rdx12t/liberty.py rdx12t/regliberty.py \
		rdx12t/template.py
	$(PYTHON) -m rdx12t.liberty --corner $* $(CELLS)

build/kitref/kitref_%.lib: $$(KITREF_RESULTS_$$*) rdx12t/regliberty.py rdx12t/liberty.py rdx12t/logic.py
	$(PYTHON) -m rdx12t.regliberty --corner $* --out build/kitref --name kitref $(KITREF)

verilog: build/verilog/written

build/verilog/written: $(TYPICAL) rdx12t/verilog.py rdx12t/liberty.py rdx12t/logic.py rdx12t/cells.py \
		rdx12t/register.py
	$(PYTHON) -m rdx12t.verilog --lib $(TYPICAL) --out build/verilog $(CELLS)
	touch $@

platform: build/platform/library.tcl build/platform/rdx12t_block.v

build/platform/rdx12t_block.v: block/netlist.py | $(VENV)
	mkdir -p build/platform
	$(PYTHON) block/netlist.py $@

build/platform/library.tcl: rdx12t/platform.py rdx12t/template.py rdx12t/cells.py rdx12t/corners.py \
		signoff/rdx12t.limits.toml | $(VENV)
	$(PYTHON) -m rdx12t.platform --out $@

# the block reads the committed LEF and Liberty, as a user's flow would, and the
# cells' GDS from build/gds
block: $(BLOCK)/report.json

# each step removes the files of the steps after it, so that no stale block outlives a failure
FLOORPLAN_OUT := 1_floorplan.odb
PLACE_OUT := 2_place.odb
ROUTE_OUT := 3_route.odb route_drc.rpt
FINISH_OUT := 4_final.odb 4_final.def 4_final.v
STREAM_OUT := 4_final.gds
REPORT_OUT := report.json
outs = $(foreach name,$(1),--out $(name))
laters = $(foreach name,$(1),--later $(name))

$(BLOCK)/1_floorplan.odb: $(BLOCK_SOURCES) $(PLATFORM_FILES) $(PLATFORM)/flow/floorplan.tcl \
		lef/rdx12t.lef lef/rdx12t_site.lef $(wildcard lib/*.lib) | $(VENV)
	$(FLOWSTEP) floorplan $(call outs,$(FLOORPLAN_OUT)) \
		$(call laters,$(PLACE_OUT) $(ROUTE_OUT) $(FINISH_OUT) $(STREAM_OUT) $(REPORT_OUT)) -- \
		$(OPENROAD) $(PLATFORM)/flow/floorplan.tcl

$(BLOCK)/2_place.odb: $(BLOCK)/1_floorplan.odb $(PLATFORM)/flow/place.tcl
	$(FLOWSTEP) place $(call outs,$(PLACE_OUT)) \
		$(call laters,$(ROUTE_OUT) $(FINISH_OUT) $(STREAM_OUT) $(REPORT_OUT)) -- \
		$(OPENROAD) $(PLATFORM)/flow/place.tcl

$(BLOCK)/3_route.odb: $(BLOCK)/2_place.odb $(PLATFORM)/flow/route.tcl
	$(FLOWSTEP) route $(call outs,$(ROUTE_OUT)) $(call laters,$(FINISH_OUT) $(STREAM_OUT) $(REPORT_OUT)) -- \
		$(OPENROAD) $(PLATFORM)/flow/route.tcl

$(BLOCK)/4_final.odb: $(BLOCK)/3_route.odb $(PLATFORM)/flow/finish.tcl
	$(FLOWSTEP) finish $(call outs,$(FINISH_OUT)) $(call laters,$(STREAM_OUT) $(REPORT_OUT)) -- \
		$(OPENROAD) $(PLATFORM)/flow/finish.tcl

$(BLOCK)/4_final.gds: $(BLOCK)/4_final.odb $(GDS) rdx12t/stream.py rdx12t/defread.py
	$(FLOWSTEP) stream $(call outs,$(STREAM_OUT)) $(call laters,$(REPORT_OUT)) -- \
		$(PYTHON) -m rdx12t.stream --def $(BLOCK)/4_final.def --lef lef/rdx12t_site.lef --lef lef/rdx12t.lef \
		--gds-dir build/gds --out {stage}/4_final.gds

$(BLOCK)/report.json: $(BLOCK)/4_final.gds rdx12t/blockreport.py rdx12t/defread.py
	$(PYTHON) -m rdx12t.blockreport --out $@

block-picture: $(BLOCK)/4_final.gds rdx12t/picture.py | $(VENV)
	$(PYTHON) -m rdx12t.picture $(BLOCK)/4_final.gds doc/images/rdx12t_block.png 960 720

# copy the built views over the committed ones, for a commit
views: lef lib verilog platform
	cp build/lef/rdx12t.lef build/lef/rdx12t_site.lef lef/
	cp build/platform/library.tcl $(PLATFORM)/
	cp build/platform/rdx12t_block.v block/
	mkdir -p lib
	cp $(LIBS) lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/

check: all kitref
	$(TIMED) tests $(PYTHON) -m pytest -q -rx tests
	$(TIMED) signoff signoff run signoff/rdx12t.toml
	$(TIMED) kitref-signoff signoff run signoff/kitref.toml

# the second simulations read the extracted netlists
test: extract block | $(VENV)
	$(PYTHON) -m pytest -q -rx tests

signoff: all
	signoff run signoff/rdx12t.toml

picture: build/gds/rdx12t_inv_1.gds rdx12t/picture.py | $(VENV)
	$(PYTHON) -m rdx12t.picture build/gds/rdx12t_inv_1.gds doc/images/rdx12t_inv_1.png

probe: | $(VENV)
	PYTHONPATH=. $(PYTHON) study/flexcell_probe.py
	PYTHONPATH=. $(PYTHON) study/pdkmaster_probe.py
	PYTHONPATH=. $(PYTHON) study/row_ends.py

study: lib kitref extract
	PYTHONPATH=. $(PYTHON) study/char_settings.py --jobs 5
	PYTHONPATH=. $(PYTHON) study/kit_compare.py
	PYTHONPATH=. $(PYTHON) study/kitref_compare.py
	PYTHONPATH=. $(PYTHON) study/fa_fold.py
	PYTHONPATH=. $(PYTHON) study/register_accuracy.py
	PYTHONPATH=. $(PYTHON) study/detff_sizing.py
	PYTHONPATH=. $(PYTHON) study/detff_layout_sizing.py
	PYTHONPATH=. $(PYTHON) study/register_compare.py
	python3 study/register_step_cost/run.py
	mkdir -p build/study
	iverilog -g2012 -o build/study/acc_x_start study/acc_x_start.v
	vvp build/study/acc_x_start

# CPU time of the characterisation sessions, as they counted it
budget: budget-cells budget-registers

budget-cells: | $(VENV)
	$(PYTHON) -m rdx12t.characterise budget $(COMBINATIONAL)

budget-registers: | $(VENV)
	$(PYTHON) -m rdx12t.register budget $(KITREF) $(REGISTERS)

clean:
	rm -rf build
