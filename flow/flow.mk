# ============================================================================
# flow.mk  OpenROAD flow of the control logic
# ============================================================================

FLOW_SCRIPT := flow/run_flow.py

.PHONY: flow_bench

# The flow runs in SIGNOFF_DIR under sign-off, else in build/flow, on two
# threads to leave room for the simulator jobs beside it.
flow_bench:
	@$(PYTHON) $(FLOW_SCRIPT)
