# ------------------------------------------------------------------------------
# python.mk    gm/ID tables and Python tests
# ------------------------------------------------------------------------------

GMID_DIR     := build/gmid
GMID_DEVICES := nfet_01v8 pfet_01v8
GMID_SWEEPS  := $(GMID_DEVICES:%=$(GMID_DIR)/%.txt)
PYTHON       ?= python3
NGSPICE      ?= ngspice

.PHONY: gmid test

# ---- gm/ID tables ------------------------------------------------------------
gmid: $(GMID_DIR)/summary.txt

$(GMID_DIR)/summary.txt: $(GMID_SWEEPS) sustz/gmid.py
	$(PYTHON) -m sustz.gmid $(GMID_SWEEPS) --out $(GMID_DIR) > /dev/null

# The old sweep is removed first, so a failed run can never leave a stale table.
$(GMID_DIR)/%.txt: benches/gmid/%.sp
	@mkdir -p $(GMID_DIR)
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(GMID_DIR)/.spiceinit
	rm -f $@
	cd $(GMID_DIR) && $(NGSPICE) -b $(CURDIR)/$< > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$<: no sweep written, see $(GMID_DIR)/$*.log"; exit 1; }

# ---- Tests -------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests
