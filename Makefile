SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.NOTINTERMEDIATE:
.SUFFIXES:

TEMPLATES := t272 t333
CELLS ?= tgdff_1 inv_1 tap_1
CORNERS := tt ss
# Liberty names of the corners in the locked limits files; char/liberty.py checks each against its corner.
LABEL_tt := tt_025C_1v80
LABEL_ss := ss_100C_1v60
PYTHON ?= python3

TOOL := build/tool/kudu-shift
TESTS := build/tool/kudu-tests
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF := signoff

# Per-template file lists
names = $(foreach cell,$(CELLS),kudu_$(1)__$(cell))
LAYOUTS := $(foreach t,$(TEMPLATES),$(foreach n,$(call names,$(t)),build/$(t)/$(n).mag))
SCHEMATICS := $(LAYOUTS:.mag=.spice)
GDS := $(foreach t,$(TEMPLATES),$(foreach n,$(call names,$(t)),build/$(t)/$(n).gds))
BUILT_LEF := $(foreach t,$(TEMPLATES),$(foreach n,$(call names,$(t)),build/lef/$(t)/$(n).lef))
CLOCK_ROWS := $(foreach t,$(TEMPLATES),$(foreach n,$(call names,$(t)),build/$(t)/$(n).clock.rst))
RECORDS = $(foreach cell,$(CELLS),build/char/$(1)/$(2)/$(cell).json)
BUILT_LIBS := $(foreach t,$(TEMPLATES),$(foreach c,$(CORNERS),build/lib/kudu_$(t)__$(LABEL_$(c)).lib))
BUILT_VERILOG := $(foreach t,$(TEMPLATES),build/verilog/kudu_$(t).v)
CHAR_SOURCES := char/characterise.py char/tasks.py char/bench.py char/spice.py char/files.py char/cells.toml

.PHONY: all tool cells views char update-views check unit-tests $(TEMPLATES:%=signoff-%) clean

all: tool cells views char build/doc/clock_report.rst

# Tool
build/tool/CMakeCache.txt: CMakeLists.txt
	cmake -S . -B build/tool -DCMAKE_BUILD_TYPE=Release
	touch $@

# The cmake builds join make's job server. The tests wait for the tool so the
# two never build the kudu library at the same time.
$(TOOL): build/tool/CMakeCache.txt CMakeLists.txt $(wildcard src/*.cpp src/*.hpp)
	+cmake --build build/tool --target kudu-shift
	touch $@

$(TESTS): $(TOOL) $(wildcard tests/unit/*.cpp)
	+cmake --build build/tool --target kudu-tests
	touch $@

tool: $(TOOL) $(TESTS)

# Cells and views
define template_rules
build/$(1)/kudu_$(1)__%.mag build/$(1)/kudu_$(1)__%.spice build/$(1)/kudu_$(1)__%.report.json build/$(1)/kudu_$(1)__%.clock.rst: cells/%.sym templates/$(1).toml templates/sky130_rules.toml $(TOOL)
	$(TOOL) --template templates/$(1).toml --cell cells/$$*.sym --out build/$(1)

build/$(1)/kudu_$(1)__%.gds build/lef/$(1)/kudu_$(1)__%.lef: build/$(1)/kudu_$(1)__%.mag magic/views.tcl
	mkdir -p build/lef/$(1)
	CELL=kudu_$(1)__$$* MAGDIR=build/$(1) GDS=build/$(1)/kudu_$(1)__$$*.gds LEF=build/lef/$(1)/kudu_$(1)__$$*.lef \
	  $(MAGIC) magic/views.tcl </dev/null >build/$(1)/kudu_$(1)__$$*.views.log 2>&1 \
	  || { cat build/$(1)/kudu_$(1)__$$*.views.log; exit 1; }
endef
$(foreach t,$(TEMPLATES),$(eval $(call template_rules,$(t))))

cells: $(LAYOUTS) $(SCHEMATICS)
views: $(GDS) $(BUILT_LEF)

# Characterisation
# signoff extract writes the netlists that its own checks simulate. One run a template, because
# runs of one configuration share signoff's work folder.
define extract_rule
build/extracted/kudu_$(1).stamp: $(foreach n,$(call names,$(1)),build/$(1)/$(n).mag build/$(1)/$(n).spice) signoff/kudu_$(1).toml
	$(SIGNOFF) extract signoff/kudu_$(1).toml >build/$(1)/extract.log 2>&1 || { cat build/$(1)/extract.log; exit 1; }
	touch $$@
endef
$(foreach t,$(TEMPLATES),$(eval $(call extract_rule,$(t))))

# One job a cell and corner, each with its own run folder
define char_rule
build/char/$(1)/$(2)/%.json: cells/%.sym build/$(1)/kudu_$(1)__%.report.json build/extracted/kudu_$(1).stamp $(CHAR_SOURCES)
	$(PYTHON) char/characterise.py --sym cells/$$*.sym --template $(1) --corner $(2) \
	  --limits signoff/kudu_$(1).limits.toml --netlist build/extracted/kudu_$(1)__$$*.spice \
	  --report build/$(1)/kudu_$(1)__$$*.report.json --work build/char/$(1)/$(2)/$$* --out $$@

build/lib/kudu_$(1)__$(LABEL_$(2)).lib: $(call RECORDS,$(1),$(2)) char/liberty.py char/spice.py char/files.py
	$(PYTHON) char/liberty.py --template $(1) --corner $(2) --limits signoff/kudu_$(1).limits.toml \
	  --sources build/char/$(1)/$(2) --out $$@ $(call RECORDS,$(1),$(2))
endef
$(foreach t,$(TEMPLATES),$(foreach c,$(CORNERS),$(eval $(call char_rule,$(t),$(c)))))

build/verilog/kudu_%.v: build/lib/kudu_%__$(LABEL_tt).lib $(wildcard cells/*.v.in) char/verilog.py char/liberty_read.py char/files.py
	$(PYTHON) char/verilog.py --liberty $< --cells cells --template $* --out $@

char: $(BUILT_LIBS) $(BUILT_VERILOG)

# Committed views only change on request, so signoff can compare them with the rebuilt ones.
update-views: $(BUILT_LEF) $(BUILT_LIBS) $(BUILT_VERILOG) build/doc/clock_report.rst
	cp build/doc/clock_report.rst doc/clock_report.rst
	mkdir -p lib verilog
	for view in $(BUILT_LIBS) $(BUILT_VERILOG); do \
	  target=$${view#build/}; \
	  cp $$view $$target; \
	  echo "updated $$target"; \
	done
	for lef in $(BUILT_LEF); do \
	  target=lef/$${lef#build/lef/}; \
	  mkdir -p $$(dirname $$target); \
	  cp $$lef $$target; \
	  echo "updated $$target"; \
	done

# Clock report
build/doc/clock_report.rst: $(CLOCK_ROWS)
	@echo "writing $@"
	@mkdir -p build/doc
	@{ \
	  echo '.. Generated by make from build/T/*.clock.rst (kudu-shift clock report); do not edit.'; \
	  echo; \
	  echo 'Clock report'; \
	  echo '============'; \
	  echo; \
	  echo 'Clock load of every cell as routed by kudu-shift, on both templates.'; \
	  echo 'Cells with no clock pin read n/a.'; \
	  echo; \
	  echo '.. list-table::'; \
	  echo '   :header-rows: 1'; \
	  echo; \
	  echo '   * - Cell'; \
	  echo '     - Width (um)'; \
	  echo '     - Clock wire (um)'; \
	  echo '     - Clock poly contacts'; \
	  echo '     - Clock gate area (um2)'; \
	  cat $^; \
	} >$@.tmp
	@mv $@.tmp $@

# Checks
unit-tests: $(TESTS)
	ctest --test-dir build/tool --output-on-failure --no-tests=error 2>&1 | tee build/tool/ctest.log
	mkdir -p build/char
	$(PYTHON) -m pytest tests/char -q -p no:cacheprovider 2>&1 | tee build/char/pytest.log

# Each run keeps its log and verdict line beside signoff's own folder.
define signoff_rule
signoff-$(1): all
	mkdir -p build/signoff
	rm -f build/signoff/kudu_$(1).verdict
	start=$$$$(date +%s); \
	status=0; \
	$(SIGNOFF) run signoff/kudu_$(1).toml 2>&1 | tee build/signoff/kudu_$(1).log || status=$$$$?; \
	echo "signoff kudu_$(1) took $$$$(( $$$$(date +%s) - start )) s"; \
	tail -n 1 build/signoff/kudu_$(1).log >build/signoff/kudu_$(1).verdict; \
	exit $$$$status
endef
$(foreach t,$(TEMPLATES),$(eval $(call signoff_rule,$(t))))

# Both runs go to the end even when the first fails.
check: all
	rm -f $(TEMPLATES:%=build/signoff/kudu_%.verdict)
	$(MAKE) --no-print-directory unit-tests
	status=0; \
	$(MAKE) --no-print-directory signoff-t333 || status=1; \
	$(MAKE) --no-print-directory signoff-t272 || status=1; \
	echo; \
	cat build/signoff/kudu_t333.verdict build/signoff/kudu_t272.verdict 2>/dev/null || true; \
	echo; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build/tool build/lef build/doc build/signoff build/extracted build/char build/lib build/verilog $(TEMPLATES:%=build/%)
