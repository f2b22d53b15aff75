# Sequencer for d_cosim

IVERILOG ?= iverilog

SEQ_VVP := build/rtl/seq.vvp

.PHONY: seq
seq: $(SEQ_VVP)

# Compile for ivlng
# Keep the .vvp path fixed because the decks name it in sim_args.
$(SEQ_VVP): rtl/seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<
