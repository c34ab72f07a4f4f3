# ROUTED BLOCK
# Plain OpenROAD steps (block/flow.tcl), then a KLayout step to GDS
# (block/def2gds.py), in one recipe and one run folder, so that the odb
# and the GDS always come from the same run.  ORFS's Makefile is not used
# because it needs Liberty, which comes with the characteriser.
BLOCK_RUN := build/run/block/flow
BLOCK_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_LEFS := $(BLOCK_TECH_LEF) lef/ectile_site.lef $(CELLS:%=lef/%.lef)
BLOCK_SOURCES := $(wildcard block/*.tcl block/*.v block/*.py block/*.map) tech/rules.tcl tech/template.tcl \
  tech/invariants.tcl $(wildcard sizing/*.tcl)

.PHONY: block
block: build/block/ectile_block.gds

# A missing output or a missing final violation count of detailed_route
# is a failure, as is any error line in either log.  The PDN reads each
# cell's rail feeds from its .mag.
build/block/ectile_block.gds: $(BLOCK_SOURCES) $(BLOCK_LEFS) $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/mag/%.mag)
	@rm -rf $(BLOCK_RUN) build/block
	@mkdir -p $(BLOCK_RUN) build/block
	@t0=$$(date +%s); \
	cd $(BLOCK_RUN) && ECTILE_ROOT=$(CURDIR) ECTILE_OUT=$(CURDIR)/build/block \
	  openroad -no_init -threads 2 -exit $(CURDIR)/block/flow.tcl > flow.log 2>&1 || { cat flow.log; exit 1; }; \
	! grep -E "^\[ERROR|^Error" flow.log || { echo "block: openroad reported an error ($(BLOCK_RUN)/flow.log)"; exit 1; }; \
	grep "DRT-0199" flow.log | tail -1 | grep -q "Number of violations = 0\.$$" \
	  || { echo "block: detailed_route gave no clean final count ($(BLOCK_RUN)/flow.log)"; exit 1; }; \
	cd $(CURDIR) && klayout -zz -r block/def2gds.py -rd def=build/block/ectile_block.def \
	  -rd lefs="$(BLOCK_LEFS)" -rd gds="$(CELLS:%=build/gds/%.gds)" -rd map=block/layers.map \
	  -rd top=ectile_block -rd out=build/block/ectile_block.gds > $(BLOCK_RUN)/def2gds.log 2>&1 \
	  || { cat $(BLOCK_RUN)/def2gds.log; exit 1; }; \
	! grep -E "ERROR" $(BLOCK_RUN)/def2gds.log || { echo "block: KLayout reported an error"; exit 1; }; \
	for f in odb def gds; do test -s build/block/ectile_block.$$f || { echo "block: build/block/ectile_block.$$f is missing"; exit 1; }; done; \
	grep "^ectile:\|^def2gds:" $(BLOCK_RUN)/flow.log $(BLOCK_RUN)/def2gds.log; \
	echo "=== block: $$(( $$(date +%s) - t0 )) s"
