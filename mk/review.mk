# ------------------------------------------------------------------------------
# review.mk    design-review runs and corner crossings, outside CI
# ------------------------------------------------------------------------------

REVIEW_DIR      := build/review
REVIEW_CORNERS  := tt ss_cold ss_hot ff_cold ff_hot
REVIEW_BENCHES  := levels ac loop noise teststep overload
# A crossing is section_passives_temperature_supply.
CROSSINGS       := sf_nom_0_1.62 sf_nom_70_1.62 fs_nom_0_1.62 fs_nom_70_1.62 \
                   ff_nom_70_1.62 ss_low_0_1.62 ss_low_70_1.62 \
                   ff_high_0_1.98 ff_high_70_1.98
VIEW            ?=

.PHONY: review crossings

# ---- Design-review runs at the five corners --------------------------------------
# levels and iphsweep read device currents and margins, which the extraction
# renumbers, so they run on the schematic. Every other bench reads the extraction.

review: rtl
	@mkdir -p $(REVIEW_DIR)
	@set -e; for corner in $(REVIEW_CORNERS); do \
	  for bench in levels iphsweep; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --schematic > $(REVIEW_DIR)/$$bench.$$corner.txt; \
	  done; \
	done
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at iphdc=1u > $(REVIEW_DIR)/loop_1u.tt.txt
	$(SIGNOFF) sim $(CONFIG) loop --corner ss_cold --at iphdc=1u > $(REVIEW_DIR)/loop_1u.ss_cold.txt
	@grep -h '^[a-z].* tt\|^[a-z].* ss_\|^[a-z].* ff_' $(REVIEW_DIR)/*.txt | grep -v '^row'

# ---- Crossings -------------------------------------------------------------------
# Each bench first runs at tt through signoff, and its deck is then rerun with
# the crossing's models, temperature and supply. VIEW=--schematic runs every
# bench on the schematic, which a netlist changed since the last drawing needs.

crossings: rtl
	@mkdir -p $(REVIEW_DIR)/crossings
	@set -e; for bench in $(REVIEW_BENCHES); do \
	  view=$(VIEW); [ $$bench = levels ] && view=--schematic; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 $$view > /dev/null; \
	  run=$$(ls -d build/signoff/sustz.sim.$$bench/spec/$$bench/tt*/ | head -1); \
	  for case in $(CROSSINGS); do \
	    set -- $$(echo $$case | tr '_' ' '); \
	    out=$(REVIEW_DIR)/crossings/$$bench/$$case; \
	    SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/sustz.sim.$$bench/spice \
	      benches/blocks/crossings.sh $$run $$1 $$2 $$3 $$4 $$out; \
	    if [ $$bench = teststep ]; then \
	      $(PYTHON) -m sustz.teststep $$out/teststep.txt --current 500e-9 --bench-stop 4e-6 --test-stop 24e-6 >> $$out/run.log; \
	    fi; \
	    printf '%-9s %-16s ' $$bench $$case; \
	    grep -E '^[a-z_0-9]+ = ' $$out/run.log | grep -v 'onoise\|inoise\|frequency' | tr '\n' ' '; echo; \
	  done; \
	done | tee $(REVIEW_DIR)/crossings.txt
