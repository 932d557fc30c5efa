# SAR logic: Icarus testbench, reset test and the co-simulation programs

LOGIC_RTL      := rtl/sar_logic.sv
LOGIC_MODEL    := model/column_model.sv tests/logic/column_protocol.sv
LOGIC_BENCHES  := sar_logic_tb sar_reset_tb
LOGIC_PROGRAMS := column_1v2 column_0v9 column_cases column_energy sleep wake
LOGIC_FLAGS    := -g2012 -Wall

.PHONY: cosim logic-test

cosim: $(LOGIC_PROGRAMS:%=build/cosim/%.vvp)

build/cosim/%.vvp: benches/cosim/column_seq.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog $(LOGIC_FLAGS) -DPROGRAM_$* -s column_seq -o $@ benches/cosim/column_seq.sv $(LOGIC_RTL)

build/logic/%.vvp: tests/logic/%.sv $(LOGIC_MODEL) $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog $(LOGIC_FLAGS) -s $* -o $@ $< $(LOGIC_MODEL) $(LOGIC_RTL)

# Both benches must end with their summary lines, else the target fails.
logic-test: $(LOGIC_BENCHES:%=build/logic/%.vvp)
	@for bench in $(LOGIC_BENCHES); do \
	    vvp -n build/logic/$$bench.vvp > build/logic/$$bench.log || exit 1; \
	    grep -v ' = ' build/logic/$$bench.log; \
	done
	@awk '$$1 == "failures" && $$2 == "=" { failures += $$3; summaries++ } \
	      $$1 == "unknown_outputs" && $$2 == "=" { unknown += $$3; summaries++ } \
	      END { if (summaries != 4) { print "logic-test: a bench ended without its summary"; exit 1 } \
	            print "failures = " failures; print "unknown_outputs = " unknown }' \
	    $(LOGIC_BENCHES:%=build/logic/%.log)
