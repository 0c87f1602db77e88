# polyguard-synth

KIT      ?= ihp-sg13g2
MAGIC    ?= magic
TCLSH    ?= tclsh
MAGICRC  ?= $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
TEMPLATE := template/polyguard.tmpl
LIMITS   := signoff/polyguard.limits.toml
SYNTH    := $(wildcard synth/*.tcl)
PENDING  := signoff/pending

# A cell whose layout does not route yet stays out of the library while its row
# plan:build:CELL stands in the pending list, which CI prints with the reason
UNBUILT  := $(shell sed -n 's/^plan:build:\([A-Za-z0-9_]*\)[[:space:]].*/\1/p' $(PENDING))
CELLS    := $(filter-out $(UNBUILT),$(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.sp))))))
STAGE    := .ci/stage

# Separation of a cell's copies: the min of its locked row separation_CELL
separation = $(shell awk -v row='separation_$(1)' '/^[ \t]*\[/ {found = 0} /^[ \t]*name[ \t]*=/ {value = $$0; sub(/^[^=]*=[ \t]*/, "", value); sub(/[ \t]*(\#.*)?$$/, "", value); gsub(/"/, "", value); found = (value == row)} found && /^[ \t]*min[ \t]*=/ {value = $$0; sub(/^[^=]*=[ \t]*/, "", value); sub(/[ \t]*(\#.*)?\r?$$/, "", value); print value; exit}' $(LIMITS))

# One Magic run of the synthesiser: cell, folder of cells, output folder,
# separation; its log goes to the output folder's log/
synth_run = POLYGUARD_CELL=$(1) POLYGUARD_CELLS=$(2) POLYGUARD_KIT=$(KIT) POLYGUARD_OUT=$(3) \
	  POLYGUARD_TEMPLATE=$(TEMPLATE) POLYGUARD_SEPARATION="$(4)" \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) synth/polyguard.tcl > $(3)/log/$(1).synth.log 2>&1 \
	  || { grep -h "polyguard:" $(3)/log/$(1).synth.log >&2; exit 1; }; \
	  grep -h "^polyguard:" $(3)/log/$(1).synth.log

VIEWS := $(foreach cell,$(CELLS),build/mag/$(cell).mag build/gds/$(cell).gds build/lef/$(cell).lef build/cdl/$(cell).cdl)

.PHONY: all library views test unit signoff cases clean kit
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: library

library: $(VIEWS) build/lef/polyguard_site.lef

# Check the kit before any Magic run
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "kit $(KIT): no Magic rc file at $(MAGICRC)" >&2; exit 1; }

# One Magic run writes the four views of a cell
build/mag/%.mag build/gds/%.gds build/lef/%.lef build/cdl/%.cdl: cells/$$*/$$*.sp cells/$$*/$$*.cell $$(wildcard cells/$$*/$$*.groups) $$(if $$(wildcard cells/$$*/$$*.groups),$(LIMITS)) $(SYNTH) $(TEMPLATE) | kit
	@mkdir -p build/log
	@echo "synth $*"
	@separation="$(if $(wildcard cells/$*/$*.groups),$(call separation,$*))"; \
	  if [ -f cells/$*/$*.groups ] && [ -z "$$separation" ]; then \
	    echo "$*: cells/$*/$*.groups needs a row separation_$* with a min in $(LIMITS)" >&2; exit 1; fi; \
	  $(call synth_run,$*,cells,build,$$separation)

# TILAT at the separation named in the folder, beside the library, and its
# spacing figures; the library itself is always built at the locked row
build/study/separation-%/spacing.txt: cells/TILAT/TILAT.sp cells/TILAT/TILAT.cell cells/TILAT/TILAT.groups $(SYNTH) $(TEMPLATE) checks/spacing/spacing.py | kit
	@mkdir -p build/study/separation-$*/log
	@echo "synth TILAT at separation $* um"
	@$(call synth_run,TILAT,cells,build/study/separation-$*,$*)
	@echo "spacing TILAT at separation $* um"
	@$(PYTHON_EXE) checks/spacing/spacing.py --gds build/study/separation-$*/gds TILAT > $@.part
	@mv $@.part $@
	@cat $@

# Dense cases of the synthesiser, built beside the library for the kit's DRC
# and LVS in signoff/cases.toml; a case that does not build fails its checks there
CASES      := LOGIC24 DFF DFFTG
CASE_VIEWS := $(foreach cell,$(CASES),build/cases/mag/$(cell).mag build/cases/lef/$(cell).lef)

build/cases/mag/%.mag build/cases/gds/%.gds build/cases/lef/%.lef build/cases/cdl/%.cdl: tests/cases/synth/$$*/$$*.sp tests/cases/synth/$$*/$$*.cell $(SYNTH) $(TEMPLATE) | kit
	@mkdir -p build/cases/log
	@echo "synth $* (case)"
	@$(call synth_run,$*,tests/cases/synth,build/cases,)

cases: build/lef/polyguard_site.lef
	-@$(MAKE) --no-print-directory -k $(CASE_VIEWS)
	signoff run signoff/cases.toml --only drc,lvs

build/lef/polyguard_site.lef: synth/site.tcl synth/rules.tcl synth/template.tcl $(TEMPLATE) | kit
	$(TCLSH) synth/site.tcl $(TEMPLATE) $@

# Copy the built views into the committed folders; CI never runs this
views: library
	mkdir -p lef
	cp build/lef/*.lef lef/

unit: library
	$(TCLSH) tests/all.tcl

signoff: library
	signoff run signoff/polyguard.toml

test: kit
	$(STAGE) library 120 $(MAKE) --no-print-directory library
	$(STAGE) tests 360 $(TCLSH) tests/all.tcl
	$(STAGE) pending 10 cat signoff/pending
	$(STAGE) cases 240 $(MAKE) --no-print-directory cases
	$(STAGE) signoff 2400 signoff run signoff/polyguard.toml

clean:
	rm -rf build
