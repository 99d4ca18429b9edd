# ------------------------------------------------------------------------------
# flow.mk    test sequencer through the OpenROAD flow
# ------------------------------------------------------------------------------

.PHONY: flow flow-bench

# ---- Flow with its summary ---------------------------------------------------

flow:
	flow/run.sh > /dev/null
	@cat build/flow/summary.txt

# ---- Bench for signoff -------------------------------------------------------

flow-bench:
	@flow/run.sh
