# Sequencer for ngspice

IVERILOG ?= iverilog
YOSYS ?= yosys
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Compile the RTL that d_cosim loads through ivlng
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer -o $@ $<

# Compile the settled-start wrapper for benches that begin in regulation
build/rtl/sequencer_settled.vvp: tb/sequencer_settled.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_settled -o $@ $^

# Point a copy of the logic subcircuit at the settled wrapper
build/rtl/logic_settled.spice: cells/logic.spice
	@mkdir -p $(@D)
	sed 's#build/rtl/sequencer.vvp#build/rtl/sequencer_settled.vvp#' $< > $@

# Synthesise the sequencer to the kit's cells for the supply estimate
# The lpflow cells are the kit's power-management cells (isolation, retention,
# keep-alive supplies), so they are kept out of both mappings. Yosys runs with
# TMPDIR=/tmp because its abc hangs under a long temporary path.
build/rtl/sequencer_cells.json: rtl/sequencer.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log -p "\
	    read_slang rtl/sequencer.sv --top sequencer; \
	    synth -top sequencer -flatten; \
	    dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	    abc -liberty $(LIBERTY) -dont_use *lpflow*; \
	    opt_clean -purge; \
	    tee -o build/rtl/synth.stat stat; \
	    write_json $@"
	@grep -E "^ +[0-9]+ cells$$" build/rtl/synth.stat

.PHONY: rtl
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_settled.vvp build/rtl/logic_settled.spice \
    build/rtl/sequencer_cells.json
