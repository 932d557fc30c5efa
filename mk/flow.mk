# SAR logic through the stock OpenROAD flow, run in build/flow

FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar_logic/base
KIT_VERILOG  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: sar-flow sar-flow-gls

sar-flow:
	$(PYTHON) flow/sar_flow.py

# The routed netlist in the logic benches. It has no WAKE_CYCLES parameter, so each
# bench is copied without the override, which is the default of 4 anyway. The kit's
# cell models draw many 'sorry' lines from Icarus, so the build log is shown only
# when the build fails.
sar-flow-gls: $(FLOW_RESULTS)/6_final.v
	@mkdir -p build/flow/gls
	@for bench in $(LOGIC_BENCHES); do \
	    sed 's/sar_logic #(.WAKE_CYCLES(WAKE_CYCLES)) dut/sar_logic dut/' \
	        tests/logic/$$bench.sv > build/flow/gls/$$bench.sv || exit 1; \
	    iverilog -g2012 -s $$bench -o build/flow/gls/$$bench.vvp build/flow/gls/$$bench.sv \
	        $(LOGIC_MODEL) $< $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v \
	        2> build/flow/gls/$$bench.build.log || { cat build/flow/gls/$$bench.build.log; exit 1; }; \
	    vvp -n build/flow/gls/$$bench.vvp > build/flow/gls/$$bench.log || exit 1; \
	done
	@awk '$$1 == "failures" && $$2 == "=" { failures += $$3; summaries++ } \
	      $$1 == "unknown_outputs" && $$2 == "=" { unknown += $$3; summaries++ } \
	      END { if (summaries != 4) { print "sar-flow-gls: a bench ended without its summary"; exit 1 } \
	            print "failures = " failures; print "unknown_outputs = " unknown; \
	            if (failures + unknown) exit 1 }' \
	    $(LOGIC_BENCHES:%=build/flow/gls/%.log)
