# CHARACTERISATION (included by the Makefile)
# One ngspice run a buffer and corner, each in its own folder
# build/run/char_CORNER_CELL, one thread a run, so make -j spreads the
# decks over the cores.  Each run walks the whole grid of its buffer.
#   make char      Liberty at tt and ss in build/lib, and the time it took
#   make lib       refreshes the committed copies in lib/ from build/lib
#   make verilog   one module per cell in verilog/, from lib/ at tt
# CHAR_EXTRACTED=DIR takes the netlists from signoff extract --to DIR.

CHAR_CORNERS := tt ss
CHAR_JOBS := $(shell tclsh char/char.tcl jobs)
CHAR_LIB_tt := ectile_typ_1p20V_25C
CHAR_LIB_ss := ectile_slow_1p08V_125C
CHAR_CELLS := ectile_tap ectile_bias $(CHAR_JOBS)
CHAR_SOURCES := $(wildcard char/*.tcl) benches/figures.tcl sizing/x1.tcl sizing/equations.tcl sizing/drives.tcl
CHAR_EXTRACTED ?= build/extracted
# largest buffer first, both corners, so the longest runs start first
CHAR_OUTS := $(foreach job,$(CHAR_JOBS),$(CHAR_CORNERS:%=build/char/%/$(job).out))

.PHONY: char lib verilog

# NETLISTS THAT SIGNOFF SIMULATES
# One extract run for every cell, since two runs would share signoff's folders.
# The stamp lies with the netlists, so another CHAR_EXTRACTED extracts anew.
$(CHAR_EXTRACTED)/char.stamp: $(CHAR_JOBS:%=build/gds/%.gds) build/gds/ectile_bias.gds
	@mkdir -p $(CHAR_EXTRACTED)
	signoff extract signoff/ectile.toml $(CHAR_JOBS) ectile_bias --to $(CHAR_EXTRACTED)
	@touch $@

# The start of a characterisation, for the time it prints.
build/char/start.stamp: $(CHAR_EXTRACTED)/char.stamp $(CHAR_SOURCES)
	@mkdir -p build/char
	@touch $@

# DECKS
build/char/tt/%.out: build/char/start.stamp
	@tclsh char/char.tcl run tt $* $@ $(CHAR_EXTRACTED)

build/char/ss/%.out: build/char/start.stamp
	@tclsh char/char.tcl run ss $* $@ $(CHAR_EXTRACTED)

# LIBERTY
build/lib/$(CHAR_LIB_tt).lib: $(CHAR_JOBS:%=build/char/tt/%.out)
	tclsh char/char.tcl liberty tt $@

build/lib/$(CHAR_LIB_ss).lib: $(CHAR_JOBS:%=build/char/ss/%.out)
	tclsh char/char.tcl liberty ss $@

# Committed copies (signoff's rebuilt check holds them to build/lib, so CI
# makes char and never lib)
lib/%.lib: build/lib/%.lib
	cp $< $@

# The benchmark line: decks run since the start stamp, and the wall time.
char: $(CHAR_OUTS) build/lib/$(CHAR_LIB_tt).lib build/lib/$(CHAR_LIB_ss).lib
	@now=$$(date +%s); start=$$(stat -c %Y build/char/start.stamp); \
	  ran=$$(find build/char/tt build/char/ss -name '*.out' -newer build/char/start.stamp | wc -l); \
	  echo "=== char: $$ran of $(words $(CHAR_OUTS)) decks run, grid $$(tclsh char/char.tcl grid), $(words $(CHAR_CORNERS)) corners, $$(( now - start )) s on $$(nproc) cores"

lib: lib/$(CHAR_LIB_tt).lib lib/$(CHAR_LIB_ss).lib

# VERILOG FROM THE TYPICAL LIBRARY
verilog/%.v: lib/$(CHAR_LIB_tt).lib char/verilog.tcl char/char.tcl
	tclsh char/char.tcl verilog $< $* $@

verilog: $(CHAR_CELLS:%=verilog/%.v)
