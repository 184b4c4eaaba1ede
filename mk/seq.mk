# Sequencer: Icarus testbench, d_cosim build and ngspice demonstration

SEQ_BUILD := build/seq
SEQ_DEMO := $(SEQ_BUILD)/demo

.PHONY: seq seq-test seq-demo

seq: $(SEQ_BUILD)/jords_seq.vvp

$(SEQ_BUILD)/jords_seq.vvp: rtl/jords_seq.sv tb/jords_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s jords_seq_cosim -o $@ $^

$(SEQ_BUILD)/jords_seq_tb.vvp: rtl/jords_seq.sv tb/jords_seq_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s jords_seq_tb -o $@ $^

seq-test: $(SEQ_BUILD)/jords_seq_tb.vvp
	vvp -n $<

# The demonstration runs on copies of the deck and the wrapper with $ROOT
# replaced, laid out as in the repository so that the relative include holds.
seq-demo: $(SEQ_BUILD)/jords_seq.vvp benches/seq_demo.spice netlist/jords_seq_io.spice
	rm -rf $(SEQ_DEMO)
	mkdir -p $(SEQ_DEMO)/benches $(SEQ_DEMO)/netlist
	sed 's|\$$ROOT|$(CURDIR)|g' netlist/jords_seq_io.spice > $(SEQ_DEMO)/netlist/jords_seq_io.spice
	sed 's|\$$ROOT|$(CURDIR)|g' benches/seq_demo.spice > $(SEQ_DEMO)/benches/seq_demo.spice
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(SEQ_DEMO)/benches/.spiceinit
	cd $(SEQ_DEMO)/benches && ngspice -b seq_demo.spice
