MODEL_SOURCES := model/tatrom_params.sv model/tatrom_path.sv $(SEQUENCER_RTL) model/tatrom_macro.sv

.PHONY: logic-bench

# the sequencer's bench around the model, on parameters from block runs made by
# this command at its own corner; everything is compiled in the run folder,
# because benches share no results. A bench that finds failures still prints
# its count, which is the figure, and only a bench that cannot run fails.
logic-bench:
	@test -n "$$SIGNOFF_DIR" || { echo "logic-bench runs under the sign-off command, which sets SIGNOFF_DIR"; exit 1; }
	@$(PYTHON) -m tatrom.model params $$SIGNOFF_DIR/model_params.txt > $$SIGNOFF_DIR/model_params.log 2>&1 || { cat $$SIGNOFF_DIR/model_params.log; exit 1; }
	@$(IVERILOG) -g2012 -Wall -o $$SIGNOFF_DIR/tatrom_tb.vvp $(MODEL_SOURCES) tb/tatrom_tb.sv
	@$(VVP) -n $$SIGNOFF_DIR/tatrom_tb.vvp +model_params=$$SIGNOFF_DIR/model_params.txt +image=data/image.hex \
	  +wake_clocks=$(WAKE_CLOCKS) > $$SIGNOFF_DIR/tatrom_tb.log
	@grep -E '^(FAIL|reads|words_checked|unknown_outputs) ' $$SIGNOFF_DIR/tatrom_tb.log | head -40
	@grep '^failures = ' $$SIGNOFF_DIR/tatrom_tb.log || { cat $$SIGNOFF_DIR/tatrom_tb.log; echo "the logic bench printed no failures"; exit 1; }
