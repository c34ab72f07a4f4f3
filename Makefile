# ECTILE LIBRARY
# `make` builds every view; `make check` runs the tests and signoff whole.

CELLS := ectile_tap ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_2 ectile_cmlbuf_4 ectile_cmlbuf_8
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_SOURCES := $(wildcard tech/*.tcl layout/*.tcl layout/cells/*.tcl sizing/*.tcl)

.PHONY: all layout gds lef cdl benches params study check test signoff pending clean
.SECONDARY:

all: gds

# LAYOUT (one magic run a cell, each in its own run folder)
build/mag/%.mag build/raw/%.gds build/lef/%.lef: $(LAYOUT_SOURCES)
	@mkdir -p build/run/$* build/raw
	cd build/run/$* && ECTILE_CELLS=$* ECTILE_OUT=$(CURDIR)/build $(MAGIC) $(CURDIR)/layout/ectile.tcl > magic.out 2>&1 \
	  || { cat magic.out; exit 1; }
	@grep "^ectile:" build/run/$*/magic.out

layout: $(CELLS:%=build/mag/%.mag)

build/lef/ectile_site.lef: $(LAYOUT_SOURCES)
	@mkdir -p build/lef
	tclsh layout/site.tcl $@

# GDS with EXTBlock over rppd
build/gds/%.gds: build/raw/%.gds layout/extblock.rb
	@mkdir -p build/gds
	klayout -zz -r layout/extblock.rb -rd input=$< -rd output=$@

gds: $(CELLS:%=build/gds/%.gds) build/lef/ectile_site.lef

# LEF, committed copies (signoff's rebuilt check holds them to build/lef)
lef/%.lef: build/lef/%.lef
	cp $< $@


lef: $(CELLS:%=lef/%.lef) lef/ectile_site.lef

# SIZING AS .PARAM LINES (committed; tests/sizing.test holds it to sizing/)
sizing/x1_params.spi: sizing/x1.tcl sizing/equations.tcl sizing/spice_params.tcl
	tclsh sizing/spice_params.tcl $@

params: sizing/x1_params.spi

# BUFFER FAMILY CDL (committed; tests/family.test holds it to a fresh run)
DRIVES := 1 2 4 8
cdl/ectile_cmlbuf_%.cdl: cdl/cmlbuf.tcl $(LAYOUT_SOURCES)
	tclsh cdl/cmlbuf.tcl $* $@

cdl: $(DRIVES:%=cdl/ectile_cmlbuf_%.cdl)

# DRIVE BENCHES (committed; tests/bench.test holds them to a fresh run)
DRIVE_BENCHES := $(foreach n,2 4 8,benches/x$(n)_dc.sp benches/x$(n)_tran.sp)
$(DRIVE_BENCHES) &: benches/drives.tcl $(DRIVES:%=lef/ectile_cmlbuf_%.lef)
	tclsh benches/drives.tcl

benches: $(DRIVE_BENCHES)

# PRBS7 source of the transient benches (committed)
benches/prbs7_10g.inc: benches/prbs7.tcl
	cd benches && tclsh prbs7.tcl 10 2 prbs7_10g.inc

# STUDY (one run folder a deck, one thread)
STUDY := x1_op x1_chain_op ft stack steering caps gate_res fa tail tail_mc bias_loop chain eq3
# A failed .meas or an ngspice error leaves exit 0, so the log is read for both.
# stdout is line-buffered, so that a note on stderr never splits a printed
# line in the log (tail_mc's many operating points need gmin stepping).
build/study/%.out: study/%.sp $(wildcard study/*.cir) sizing/x1_params.spi $(wildcard cdl/*.cdl)
	@mkdir -p build/run/study_$* build/study
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/run/study_$*/
	cd build/run/study_$* && PDK=ihp-sg13g2 stdbuf -oL ngspice -b $(CURDIR)/$< > ngspice.out 2>&1 || { cat ngspice.out; exit 1; }
	@! grep -iE "^error|failed|no such vector" build/run/study_$*/ngspice.out || { echo "study $*: ngspice reported an error"; exit 1; }
	grep " = " build/run/study_$*/ngspice.out | grep -v "^Doing" > $@
	@cat $@

# EQ. 3 CHECK (study/eq3.tcl exits 1 on a miss or a missing or garbled input)
study/eq3.spi: study/eq3.tcl $(DRIVES:%=cdl/ectile_cmlbuf_%.cdl)
	tclsh study/eq3.tcl fingers $@

build/study/eq3.out: study/eq3.spi

build/run/eq3/x%/gate.spice: build/mag/ectile_cmlbuf_%.mag study/eq3_extract.tcl
	rm -rf build/run/eq3/x$* && mkdir -p build/run/eq3/x$*
	cp $< build/run/eq3/x$*/
	cd build/run/eq3/x$* && ECTILE_CELL=ectile_cmlbuf_$* $(MAGIC) $(CURDIR)/study/eq3_extract.tcl \
	  < /dev/null > magic.out 2>&1 || { cat magic.out; exit 1; }

build/study/eq3_check.txt: build/study/eq3.out $(DRIVES:%=build/run/eq3/x%/gate.spice) study/eq3.tcl \
                           sizing/drives.tcl sizing/x1.tcl sizing/equations.tcl
	tclsh study/eq3.tcl check build/study/eq3.out build/run/eq3 $@.new || { cat $@.new 2>/dev/null; rm -f $@.new; exit 1; }
	mv $@.new $@
	@cat $@

# tap reach with the kit's own LU.b deck (study/tap_reach.txt is the committed run)
build/study/tap_reach.txt: $(CELLS:%=build/gds/%.gds) tech/tap_reach.py
	@mkdir -p build/study
	TAP_REACH_REPORT=$@ klayout -zz -r tech/tap_reach.py

study: $(STUDY:%=build/study/%.out) build/study/tap_reach.txt build/study/eq3_check.txt

# ABUTMENT ARRAYS, THE ROUTED BLOCK AND CHARACTERISATION
include layout/array.mk
include block/block.mk
include char/char.mk

# TESTS AND SIGNOFF
# The tests read the arrays' and the routed block's GDS (LU.b as worded).
test: all study arrays block
	@t0=$$(date +%s); tclsh tests/all.tcl; rc=$$?; echo "=== test: $$(( $$(date +%s) - t0 )) s"; exit $$rc

# Sign-off runs after the tests, so their output never interleaves.
signoff: all arrays block char test
	@t0=$$(date +%s); signoff run signoff/ectile.toml; rc=$$?; echo "=== signoff: $$(( $$(date +%s) - t0 )) s"; exit $$rc

pending:
	@cat signoff/pending

check: study test signoff

clean:
	rm -rf build
