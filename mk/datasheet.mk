# ------------------------------------------------------------------------------
# datasheet.mk    datasheet runs, tables and plots
# ------------------------------------------------------------------------------

DATASHEET_DIR     := build/datasheet
SIGNOFF_RUN       ?= build/signoff/sustz
PLOTS             ?= ac teststep noise model

# A run is bench:corner.
DATASHEET_RUNS    := psrr:tt psrr:ss_cold psrr:ss_hot psrr:ff_cold psrr:ff_hot \
                     noisespec:tt noisespec:ff_hot
FIGURES_psrr      := dark_out_mv psrr_1k_db psrr_100k_db psrr_1m_db
FIGURES_noisespec := out_noise_10m_uv out_noise_100m_uv integration_error_pct

.PHONY: datasheet-runs tables plots

# ---- Runs beside sign-off ------------------------------------------------------
# signoff sim empties its folder on every run, so each run folder is copied
# into the same layout as a signoff run before the next one starts. A run
# fails when signoff fails or when a figure is missing from its line.

datasheet-runs: rtl layout
	@rm -rf $(DATASHEET_DIR)
	@mkdir -p $(DATASHEET_DIR)/spec
	@status=0; \
	for run in $(DATASHEET_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; log=$(DATASHEET_DIR)/$$bench.$$corner.txt; \
	  case $$bench in psrr) figures="$(FIGURES_psrr)" ;; noisespec) figures="$(FIGURES_noisespec)" ;; esac; \
	  if $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner > $$log 2>&1; then \
	    line=$$(grep "^$$bench $$corner: " $$log) || line=; \
	    for figure in $$figures; do \
	      echo "$$line" | grep -Eq "(: |, )$$figure=-?[0-9]" \
	        || { echo "datasheet-runs: $$bench at $$corner printed no $$figure"; status=1; }; \
	    done; \
	    mkdir -p $(DATASHEET_DIR)/spec/$$bench; \
	    cp -a build/signoff/sustz.sim.$$bench/spec/$$bench/$$corner $(DATASHEET_DIR)/spec/$$bench/; \
	    echo "$$line"; \
	  else \
	    cat $$log; echo "datasheet-runs: $$bench at $$corner failed"; status=1; \
	  fi; \
	done; \
	exit $$status

# ---- Tables and plots ------------------------------------------------------------

tables:
	$(PYTHON) doc/tables.py --run $(SIGNOFF_RUN) --datasheet $(DATASHEET_DIR)

plots:
	$(PYTHON) doc/plots.py --run $(SIGNOFF_RUN) --noise $(DATASHEET_DIR) \
	  --noise-label "make datasheet-runs of $$(date -r $(DATASHEET_DIR)/noisespec.tt.txt +%F)" $(PLOTS)
