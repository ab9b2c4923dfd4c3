# -----------------------------------------------------------------------------
# Makefile   Self-checking RTL tests
# -----------------------------------------------------------------------------
ROOT  := ../..
BUILD := $(ROOT)/build/rtl
RTL   := $(ROOT)/rtl

.PHONY: all mash111 lint

all: mash111 lint

$(BUILD)/mash111_tb.vvp: $(RTL)/mash111.sv mash111_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# the bench passes, and a garbled sequence or a window expected one edge
# late makes it fail
mash111: $(BUILD)/mash111_tb.vvp
	vvp -n $<
	! vvp -n $< +garble > $(BUILD)/mash111_garble.log
	grep -q '^134 passed, 1 failed$$' $(BUILD)/mash111_garble.log
	! vvp -n $< +misalign > $(BUILD)/mash111_misalign.log
	grep -q '^132 passed, 3 failed$$' $(BUILD)/mash111_misalign.log

lint:
	verilator --lint-only -Wall $(RTL)/mash111.sv
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY $(RTL)/mash111_cosim.sv $(RTL)/mash111.sv
