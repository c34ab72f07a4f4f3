# ECTILE LIBRARY
# `make` builds every view; `make check` runs the tests and signoff whole.

CELLS := ectile_tap ectile_cmlbuf_1
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_SOURCES := $(wildcard tech/*.tcl layout/*.tcl layout/cells/*.tcl sizing/*.tcl)

.PHONY: all layout gds lef check test signoff pending clean
.SECONDARY:

all: gds lef

# LAYOUT (one magic run a cell, each in its own run folder)
build/mag/%.mag build/raw/%.gds build/lef/%.lef: $(LAYOUT_SOURCES)
	@mkdir -p build/run/$* build/raw
	cd build/run/$* && ECTILE_CELLS=$* ECTILE_OUT=$(CURDIR)/build $(MAGIC) $(CURDIR)/layout/ectile.tcl > magic.out 2>&1 \
	  || { cat magic.out; exit 1; }
	@grep "^ectile:" build/run/$*/magic.out

layout: $(CELLS:%=build/mag/%.mag)

# GDS with EXTBlock over rppd
build/gds/%.gds: build/raw/%.gds layout/extblock.rb
	@mkdir -p build/gds
	klayout -zz -r layout/extblock.rb -rd input=$< -rd output=$@

gds: $(CELLS:%=build/gds/%.gds)

# LEF, committed copies
lef/%.lef: build/lef/%.lef
	cp $< $@

lef/ectile_site.lef: build/lef/ectile_tap.lef
	cp build/lef/ectile_site.lef $@

lef: $(CELLS:%=lef/%.lef) lef/ectile_site.lef

# TESTS AND SIGNOFF
test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/ectile.toml

pending:
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
