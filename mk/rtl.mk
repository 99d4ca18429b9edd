# ------------------------------------------------------------------------------
# rtl.mk    sequencer logic, its benches and the injector checks
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
PDK_ROOT ?= /opt/pdk

RTL_DIR       := build/rtl
TESTPATH_DIR  := build/work/testpath
SEQUENCER_RTL := rtl/sustz_sequencer.sv
COSIM_RTL     := rtl/sustz_sequencer_cosim.sv

.PHONY: rtl sequencer-bench injector-check injector-mismatch

# ---- Logic for d_cosim -----------------------------------------------------------
# d_cosim takes the first top module it finds, so the wrapper is the only root.
rtl: $(RTL_DIR)/sustz_sequencer.vvp

$(RTL_DIR)/sustz_sequencer.vvp: $(COSIM_RTL) $(SEQUENCER_RTL)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s sustz_sequencer_cosim -o $@ $^

# ---- Icarus benches --------------------------------------------------------------
$(RTL_DIR)/sustz_sequencer_tb.vvp: tb/sustz_sequencer_tb.sv $(SEQUENCER_RTL)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s sustz_sequencer_tb -o $@ $^

$(RTL_DIR)/sustz_sequencer_reset_tb.vvp: tb/sustz_sequencer_reset_tb.sv $(COSIM_RTL) $(SEQUENCER_RTL)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s sustz_sequencer_reset_tb -o $@ $^

# Each bench must print its own count line, or the target fails.
sequencer-bench: $(RTL_DIR)/sustz_sequencer_tb.vvp $(RTL_DIR)/sustz_sequencer_reset_tb.vvp
	$(VVP) -n $(RTL_DIR)/sustz_sequencer_tb.vvp > $(RTL_DIR)/sequencer_tb.log 2>&1 \
	  || { cat $(RTL_DIR)/sequencer_tb.log; exit 1; }
	$(VVP) -n $(RTL_DIR)/sustz_sequencer_reset_tb.vvp > $(RTL_DIR)/sequencer_reset_tb.log 2>&1 \
	  || { cat $(RTL_DIR)/sequencer_reset_tb.log; exit 1; }
	@grep -E '^failures = [0-9]+$$' $(RTL_DIR)/sequencer_tb.log \
	  || { echo "sequencer bench printed no failure count"; exit 1; }
	@grep -E '^reset_unknowns = [0-9]+$$' $(RTL_DIR)/sequencer_reset_tb.log \
	  || { echo "reset test printed no unknown count"; exit 1; }

# ---- Injector block checks -------------------------------------------------------
# Corner copies of each deck go to the run folder with paths filled in. A run
# fails on any ngspice error or on a figure printed without a value.
INJECTOR_CORNERS := tt:tt:1.8:27 ss:ss:1.62:0 ff:ff:1.98:70

define testpath_deck
	sed -e 's#\.\./\.\./circuits/sustz_sequencer\.sp#$(CURDIR)/$(TESTPATH_DIR)/sustz_sequencer.sp#' \
	    -e 's#\.\./\.\./circuits/#$(CURDIR)/circuits/#' \
	    -e 's#\$$PDK_ROOT/#$(PDK_ROOT)/#' \
	    -e "s#sky130\.lib\.spice tt\$$#sky130.lib.spice $(2)#" \
	    -e "s#^\.param vdd=1\.8\$$#.param vdd=$(3)#" \
	    -e "s#^\.temp 27\$$#.temp $(4)#" $(1)
endef

define testpath_run
	cd $(TESTPATH_DIR) && $(NGSPICE) -b $(1).sp > $(1).log 2>&1 \
	  || { tail -20 $(1).log; echo "$(1): ngspice failed"; exit 1; }
	@! grep -E '^Error|failed|^[a-z_]+ = *$$' $(TESTPATH_DIR)/$(1).log \
	  || { echo "$(1): a measure failed, see $(TESTPATH_DIR)/$(1).log"; exit 1; }
	@grep -E '^(injector|sequencer)_|analysis time' $(TESTPATH_DIR)/$(1).log | sed 's/^/$(1): /'
endef

$(TESTPATH_DIR)/.spiceinit:
	@mkdir -p $(TESTPATH_DIR)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $@

$(TESTPATH_DIR)/sustz_sequencer.sp: circuits/sustz_sequencer.sp $(RTL_DIR)/sustz_sequencer.vvp
	@mkdir -p $(TESTPATH_DIR)
	sed 's#\$$ROOT#$(CURDIR)#' $< > $@

injector-check: $(TESTPATH_DIR)/.spiceinit $(TESTPATH_DIR)/sustz_sequencer.sp
	@set -e; for corner in $(INJECTOR_CORNERS); do \
	  set -- $$(echo $$corner | tr ':' ' '); \
	  $(call testpath_deck,benches/blocks/injector_alone.sp,$$2,$$3,$$4) > $(TESTPATH_DIR)/alone_$$1.sp; \
	  $(call testpath_deck,benches/blocks/injector_sequencer.sp,$$2,$$3,$$4) > $(TESTPATH_DIR)/sequencer_$$1.sp; \
	done
	$(call testpath_run,alone_tt)
	$(call testpath_run,alone_ss)
	$(call testpath_run,alone_ff)
	$(call testpath_run,sequencer_tt)
	$(call testpath_run,sequencer_ss)
	$(call testpath_run,sequencer_ff)

# ---- Mirror mismatch, outside CI -------------------------------------------------
injector-mismatch: $(TESTPATH_DIR)/.spiceinit
	$(call testpath_deck,benches/blocks/injector_mismatch.sp,tt_mm,1.8,27) > $(TESTPATH_DIR)/mismatch.sp
	rm -f $(TESTPATH_DIR)/mismatch_samples.txt
	$(call testpath_run,mismatch)
	@awk 'NR == 1 { next } \
	      NF != 2 || $$2 !~ /^[0-9.eE+-]+$$/ { print "unparsed sample line: " $$0; bad = 1; exit } \
	      { n++; sum += $$2; squares += $$2 * $$2 } \
	      END { if (bad) exit 1; \
	            if (n != 200) { print "expected 200 samples, found " n; exit 1 } \
	            mean = sum / n; sigma = sqrt((squares - n * mean * mean) / (n - 1)); \
	            printf "injector_mismatch_samples = %d\ninjector_mismatch_mean = %.5f\n", n, mean; \
	            printf "injector_mismatch_sigma_pct = %.3f\ninjector_mismatch_3sigma_pct = %.3f\n", \
	                   100 * sigma / mean, 300 * sigma / mean }' \
	    $(TESTPATH_DIR)/mismatch_samples.txt | tee $(TESTPATH_DIR)/mismatch_summary.txt
	@! grep -q 'unparsed\|expected 200' $(TESTPATH_DIR)/mismatch_summary.txt
