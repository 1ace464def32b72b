PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = rr_dfxtp_tg_1 rr_sync2_1
# cells that also run the reference bench of the datasheet
FLOPS = rr_dfxtp_tg_1
CORNERS = tt_025C_1v80 ss_100C_1v60
TYPICAL = tt_025C_1v80
KIT_FLOP = sky130_fd_sc_hd__dfxtp_1
KIT_DRIVER = sky130_fd_sc_hd__inv_1
GENERATOR = $(wildcard resolve_row/layout/*.py) resolve_row/cdl.py resolve_row/rules.toml
CHARACTERISER = $(wildcard resolve_row/char/*.py) resolve_row/cdl.py
LIMITS = signoff/resolve_row.limits.toml
CONFIG = signoff/resolve_row.toml
LIBERTY_RECORDS = $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%.json))
CELL_REFERENCES = $(foreach corner,$(CORNERS),$(FLOPS:%=build/char/$(corner)/%.reference.json))
TAU_CODE = $(wildcard resolve_row/tau/*.py) resolve_row/char/spice.py resolve_row/char/search.py
TAU_RECORDS = $(foreach corner,$(CORNERS),build/tau/kit_$(corner).json $(CELLS:%=build/tau/%_$(corner).json))
HAND_RECORDS = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS) $(KIT_FLOP),build/tau/hand/$(cell)_$(corner).json))

export PDK_ROOT

.PHONY: all rules mag views extract char tau lib verilog docs cost place update recharacterise study check clean
.SECONDARY:
.SECONDEXPANSION:

all: views lib verilog docs cost tau

rules:
	$(PYTHON) -m resolve_row.template --out resolve_row/rules.toml

# layout
PLACED = rr_dfxtp_tg_1 rr_sync2_1 rr_sync3_1

# columns of the kit's layer plan without wires, for their widths in sites
place:
	@for cell in $(PLACED); do $(PYTHON) -m resolve_row.layout $$cell --place --stick cells/$$cell/placement.py || exit 1; done


mag: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: cells/%/layout.py cells/$$*/$$*.cdl $(GENERATOR)
	$(PYTHON) -m resolve_row.layout $* --out $@

views: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

# one Magic run writes both views of a cell
build/gds/%.gds build/lef/%.lef: build/mag/%.mag magic/views.tcl
	@mkdir -p build/gds build/lef
	CELL=$* MAG=$(CURDIR)/build/mag GDS=$(CURDIR)/build/gds/$*.gds LEF=$(CURDIR)/build/lef/$*.lef \
		$(MAGIC) magic/views.tcl > build/lef/$*.magic.log 2>&1 || (cat build/lef/$*.magic.log; exit 1)
	@grep "^drc $*:" build/lef/$*.magic.log

# the netlists that sign-off simulates, kit cells included

extract: build/extracted/netlists.done

build/extracted/netlists.done: $(CELLS:%=build/mag/%.mag) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS) $(KIT_FLOP) $(KIT_DRIVER)
	@touch $@

# characterisation: Liberty tables, and the reference bench for the cells and the kit's flip-flop

char: $(LIBERTY_RECORDS)

define corner_rules
build/char/$(1)/%.json: build/extracted/netlists.done build/lef/%.lef $(CHARACTERISER) $(LIMITS)
	$(PYTHON) -m resolve_row.char $$* --corner $(1) --netlist build/extracted/$$*.spice \
		--schematic cells/$$*/$$*.cdl --lef build/lef/$$*.lef --run-dir build/char/$(1)/$$* --out $$@ --workers 1

build/char/$(1)/%.reference.json: build/extracted/netlists.done $(CHARACTERISER) $(LIMITS)
	$(PYTHON) -m resolve_row.char.reference $$* --corner $(1) --netlist build/extracted/$$*.spice \
		--inverter build/extracted/$(KIT_DRIVER).spice --run-dir build/char/$(1)/$$*.reference --out $$@

build/lib/resolve_row__$(1).lib: $(CELLS:%=build/char/$(1)/%.json) $(CELLS:%=build/tau/%_$(1).json) resolve_row/liberty.py
	$(PYTHON) -m resolve_row.liberty --corner $(1) --out $$@ $(CELLS:%=build/char/$(1)/%.json) \
		--tau $(CELLS:%=build/tau/%_$(1).json)

# tau of the kit's flip-flop, which every cell's bench reads, and of each cell for its Liberty figures
build/tau/kit_$(1).json: build/extracted/netlists.done $(TAU_CODE) $(LIMITS)
	$(PYTHON) -m resolve_row.tau $(KIT_FLOP) --corner $(1) --netlist build/extracted/$(KIT_FLOP).spice \
		--run-dir build/tau/run/kit_$(1) --out $$@

build/tau/%_$(1).json: build/extracted/netlists.done $(TAU_CODE) $(LIMITS)
	$(PYTHON) -m resolve_row.tau $$* --corner $(1) --netlist build/extracted/$$*.spice \
		--run-dir build/tau/run/$$*_$(1) --out $$@

build/tau/hand/%_$(1).json: build/extracted/netlists.done $(TAU_CODE) $(LIMITS)
	$(PYTHON) -m resolve_row.tau.hand $$* --corner $(1) --netlist build/extracted/$$*.spice \
		--run-dir build/tau/hand/run/$$*_$(1) --out $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

tau: $(TAU_RECORDS) $(HAND_RECORDS)

lib: $(CORNERS:%=build/lib/resolve_row__%.lib)

verilog: build/verilog/models.done

build/verilog/models.done: build/lib/resolve_row__$(TYPICAL).lib resolve_row/verilog.py
	$(PYTHON) -m resolve_row.verilog --lib $< --out-dir build/verilog
	@touch $@

# datasheet tables from the reference bench

REFERENCES = $(foreach corner,$(CORNERS),$(foreach cell,$(FLOPS) $(KIT_FLOP),build/char/$(corner)/$(cell).reference.json))

docs: $(FLOPS:%=build/doc/%.rst)

build/doc/%.rst build/doc/%_tau.svg: $(REFERENCES) $(LIBERTY_RECORDS) $(TAU_RECORDS) resolve_row/char/datasheet.py $(TAU_CODE)
	@mkdir -p build/doc
	$(PYTHON) -m resolve_row.char.datasheet --out build/doc/$*.rst --plot build/doc/$*_tau.svg \
		$(foreach corner,$(CORNERS),build/char/$(corner)/$*.reference.json build/char/$(corner)/$(KIT_FLOP).reference.json) \
		--liberty $(foreach corner,$(CORNERS),build/char/$(corner)/$*.json) \
		--tau $(foreach corner,$(CORNERS),build/tau/$*_$(corner).json build/tau/kit_$(corner).json)

# CPU seconds of each cell and corner, printed for the budget

cost: $(LIBERTY_RECORDS) $(CELL_REFERENCES)
	@$(PYTHON) -m resolve_row.char.cost --liberty $(LIBERTY_RECORDS) --reference $(CELL_REFERENCES) \
		--without-reference $(filter-out $(FLOPS),$(CELLS))

# committed copies, held equal to the built ones by sign-off's rebuilt check
update: all
	@mkdir -p views/mag views/lef views/lib views/verilog
	cp $(CELLS:%=build/mag/%.mag) views/mag/
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	cp $(CORNERS:%=build/lib/resolve_row__%.lib) views/lib/
	cp $(CELLS:%=build/verilog/%.v) views/verilog/
	cp $(FLOPS:%=build/doc/%.rst) $(FLOPS:%=build/doc/%_tau.svg) doc/

# one cell at one corner again, whatever make thinks is current
recharacterise:
	$(PYTHON) -m resolve_row.char $(CELL) --corner $(CORNER) --netlist build/extracted/$(CELL).spice \
		--schematic cells/$(CELL)/$(CELL).cdl --lef build/lef/$(CELL).lef --run-dir build/char/$(CORNER)/$(CELL) \
		--out build/char/$(CORNER)/$(CELL).json --workers 1
	$(PYTHON) -m resolve_row.liberty --corner $(CORNER) --out build/lib/resolve_row__$(CORNER).lib \
		$(CELLS:%=build/char/$(CORNER)/%.json) --tau $(CELLS:%=build/tau/%_$(CORNER).json)

# loop sizing study: every variant of cells/rr_sync2_1/sizing.toml drawn, judged, extracted and measured
# in its own folder; not part of check, since each variant takes about 10 CPU minutes

STUDY = $(shell $(PYTHON) -m resolve_row.study names)
STUDY_RECORDS = $(foreach variant,$(STUDY),build/study/$(variant)/signoff/report.json \
	$(foreach corner,$(CORNERS),build/study/$(variant)/tau_$(corner).json build/study/$(variant)/hand_$(corner).json))

study: doc/loop_sizing_table.rst

build/study/%/rr_sync2_1/rr_sync2_1.cdl: cells/rr_sync2_1/sizing.toml cells/rr_sync2_1/rr_sync2_1.cdl resolve_row/study.py
	$(PYTHON) -m resolve_row.study schematic $* --out $@

build/study/%/study.toml: cells/rr_sync2_1/sizing.toml resolve_row/study.py
	$(PYTHON) -m resolve_row.study config $* --out $@

build/study/%/mag/rr_sync2_1.mag: build/study/%/rr_sync2_1/rr_sync2_1.cdl cells/rr_sync2_1/layout.py $(GENERATOR)
	$(PYTHON) -m resolve_row.layout rr_sync2_1 --cells build/study/$* --stick cells/rr_sync2_1/layout.py --out $@

build/study/%/rr_sync2_1.lef: build/study/%/mag/rr_sync2_1.mag magic/views.tcl
	CELL=rr_sync2_1 MAG=$(CURDIR)/build/study/$*/mag GDS=$(CURDIR)/build/study/$*/rr_sync2_1.gds LEF=$(CURDIR)/$@ \
		$(MAGIC) magic/views.tcl > build/study/$*/magic.log 2>&1 || (cat build/study/$*/magic.log; exit 1)

build/study/%/signoff/report.json: build/study/%/rr_sync2_1.lef build/study/%/study.toml
	signoff run build/study/$*/study.toml --only drc,lvs --out build/study/$*/signoff

build/study/%/extracted/rr_sync2_1.spice: build/study/%/signoff/report.json
	signoff extract build/study/$*/study.toml rr_sync2_1 --to build/study/$*/extracted --out build/study/$*/extract

define study_rules
build/study/%/tau_$(1).json: build/study/%/extracted/rr_sync2_1.spice $(TAU_CODE)
	git describe --always --dirty > build/study/$$*/tau_$(1).revision
	$(PYTHON) -m resolve_row.tau rr_sync2_1 --corner $(1) --netlist $$< --run-dir build/study/$$*/tau_$(1) \
		--out $$@ --later-stages

build/study/%/hand_$(1).json: build/study/%/extracted/rr_sync2_1.spice $(TAU_CODE)
	$(PYTHON) -m resolve_row.tau.hand rr_sync2_1 --corner $(1) --netlist $$< --run-dir build/study/$$*/hand_$(1) --out $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call study_rules,$(corner))))

doc/loop_sizing_table.rst: $(STUDY_RECORDS) $(foreach corner,$(CORNERS),build/tau/kit_$(corner).json) resolve_row/study.py
	$(PYTHON) -m resolve_row.study table --out $@

check: all
	$(PYTHON) -m pytest -q tests
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status

clean:
	rm -rf build
