# ------------------------------------------------------------------------------
# bias.mk    block checks of the beta-multiplier bias
# ------------------------------------------------------------------------------

BIAS_PDK_ROOT ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
BIAS_LIB      := $(BIAS_PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
BIAS_WORK     := build/work/bias
BIAS_HEADER   := benches/blocks/bias_header.sh

# ---- Cases --------------------------------------------------------------------
# A case is transistors_passives_temperature_supply.
BIAS_CORNERS   := tt_nom_27_1.80 \
                  ss_high_0_1.62 ss_high_70_1.62 \
                  ff_low_0_1.98  ff_low_70_1.98
BIAS_CROSSINGS := sf_nom_0_1.62  sf_nom_70_1.62 \
                  fs_nom_0_1.62  fs_nom_70_1.62 \
                  ff_nom_70_1.62 \
                  ss_low_0_1.62  ss_low_70_1.62 \
                  ff_high_0_1.98 ff_high_70_1.98
BIAS_RAMPS     := 2u 1m

# Start-up against a 10 nA leak out of VN, which holds the core dead when the
# kick device is removed. Fields after the supply are ramp and leak.
BIAS_LEAKS     := tt_nom_27_1.80_1m_10n ss_high_0_1.62_1m_10n ss_high_0_1.62_2u_10n \
                  ff_low_70_1.98_1m_10n

# Start-up runs with the model check of ngspice on, which the other runs and
# signoff turn off. A bin that the check rejects fails here.
BIAS_MODCHECK  := ss_high_0_1.62_2u ss_high_70_1.62_2u

bias_word = $(word $(2),$(subst _, ,$(1)))
bias_startup_runs = $(foreach case,$(1),$(foreach ramp,$(BIAS_RAMPS),$(BIAS_WORK)/startup/$(case)_$(ramp)/result.txt))
bias_op_runs = $(foreach case,$(1),$(BIAS_WORK)/op/$(case)/result.txt)

BIAS_CORNER_RESULTS   := $(call bias_op_runs,$(BIAS_CORNERS)) $(call bias_startup_runs,$(BIAS_CORNERS))
BIAS_CROSSING_RESULTS := $(call bias_op_runs,$(BIAS_CROSSINGS)) $(call bias_startup_runs,$(BIAS_CROSSINGS))
BIAS_LEAK_RESULTS     := $(foreach case,$(BIAS_LEAKS),$(BIAS_WORK)/startup/$(case)/result.txt)
BIAS_MODCHECK_RESULTS := $(foreach case,$(BIAS_MODCHECK),$(BIAS_WORK)/modcheck/$(case)/result.txt)

.PHONY: bias-check bias-corners bias-crossings bias-leaks bias-modcheck

bias-check: bias-corners bias-crossings bias-leaks

bias-corners: $(BIAS_CORNER_RESULTS)
	@cat $^

bias-crossings: $(BIAS_CROSSING_RESULTS)
	@cat $^

bias-leaks: $(BIAS_LEAK_RESULTS)
	@cat $^

bias-modcheck: $(BIAS_MODCHECK_RESULTS)
	@cat $^

# ---- Model headers ------------------------------------------------------------
$(BIAS_WORK)/headers/%.spice: $(BIAS_HEADER)
	@mkdir -p $(@D)
	@sh $(BIAS_HEADER) $(BIAS_LIB) $(call bias_word,$*,1) $(call bias_word,$*,2) > $@.tmp
	@mv $@.tmp $@

# ---- One ngspice run ------------------------------------------------------------
# $(1) deck, $(2) case with optional ramp and leak as fifth and sixth field. A ramp of 2 us is
# followed by 30 us, and a ramp of 1 ms by 0.2 ms. $(3) set keeps the model check on.
define bias_run
	@mkdir -p $(@D)
	@rm -f $@
	@{ echo "* $(2)"; \
	  echo ".include $(abspath $(BIAS_WORK)/headers/$(call bias_word,$(2),1)_$(call bias_word,$(2),2).spice)"; \
	  echo ".temp $(call bias_word,$(2),3)"; \
	  echo ".param vsupply=$(call bias_word,$(2),4) tramp=$(or $(call bias_word,$(2),5),2u)"; \
	  echo ".param ileak=$(or $(call bias_word,$(2),6),0)"; \
	  echo ".param tstop={tramp < 1e-4 ? tramp + 30u : tramp + 200u}"; \
	} > $(@D)/bias_run.spice
	@printf 'set ngbehavior=hsa\n$(if $(3),,set ng_nomodcheck\n)set num_threads=1\n' > $(@D)/.spiceinit
	@cd $(@D) && env -u SPICE_USERINIT_DIR /usr/bin/time -o cpu.txt -f '%U %S' ngspice -b $(abspath $(1)) > ngspice.log 2>&1 \
	  || { tail -20 ngspice.log; grep -B1 -A2 'Fatal' ngspice.log && echo "$(notdir $(1)) $(2) FAILED, a model was rejected"; \
	       echo "$(notdir $(1)) $(2) FAILED"; exit 1; }
	@! grep -B1 -A2 'Fatal' $(@D)/ngspice.log || { echo "$(notdir $(1)) $(2) FAILED, a model was rejected"; exit 1; }
	@awk -v run="$(notdir $(basename $(1))) $(2)" \
	  '$$1 == "result" { line = line sprintf(" %s=%s", $$2, $$3) } \
	   END { if (line == "") exit 1; getline cpu < "$(@D)/cpu.txt"; split(cpu, t, " "); \
	         printf "%-32s%s cpu_s=%.1f\n", run, line, t[1] + t[2] }' $(@D)/ngspice.log > $@.tmp
	@mv $@.tmp $@
endef

.SECONDEXPANSION:
$(BIAS_WORK)/startup/%/result.txt: benches/blocks/bias_startup.sp circuits/sustz_bias.sp \
    $(BIAS_WORK)/headers/$$(call bias_word,$$*,1)_$$(call bias_word,$$*,2).spice
	$(call bias_run,benches/blocks/bias_startup.sp,$*)

$(BIAS_WORK)/op/%/result.txt: benches/blocks/bias_op.sp circuits/sustz_bias.sp \
    $(BIAS_WORK)/headers/$$(call bias_word,$$*,1)_$$(call bias_word,$$*,2).spice
	$(call bias_run,benches/blocks/bias_op.sp,$*)

$(BIAS_WORK)/modcheck/%/result.txt: benches/blocks/bias_startup.sp circuits/sustz_bias.sp \
    $(BIAS_WORK)/headers/$$(call bias_word,$$*,1)_$$(call bias_word,$$*,2).spice
	$(call bias_run,benches/blocks/bias_startup.sp,$*,modcheck)
