# ABUTMENT ARRAYS
# Listed as cells in signoff/array.toml; layout/array.py places the cells' GDS.
ARRAYS := ectile_array_3 ectile_array_2_4_8
ARRAY_CELLS := ectile_tap ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_2 ectile_cmlbuf_4 ectile_cmlbuf_8

.PHONY: arrays
arrays: $(ARRAYS:%=build/gds/%.gds)

# KLayout can print an error and still write a file, so its log is read too.
$(ARRAYS:%=build/gds/%.gds): build/gds/%.gds: layout/array.py $(ARRAY_CELLS:%=build/gds/%.gds)
	@mkdir -p build/run/$*
	rm -f $@
	klayout -zz -r layout/array.py -rd name=$* -rd gds=build/gds -rd output=$@ > build/run/$*/klayout.out 2>&1 \
	  || { cat build/run/$*/klayout.out; rm -f $@; exit 1; }
	@cat build/run/$*/klayout.out
	@! grep -q "ERROR" build/run/$*/klayout.out || { echo "$*: KLayout reported an error"; rm -f $@; exit 1; }
	@test -s $@ || { echo "$*: KLayout wrote no $@"; exit 1; }
