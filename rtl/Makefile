# Icarus images of the logic, built into ../build/rtl

IVERILOG ?= iverilog
VVP ?= vvp
BUILD := ../build/rtl

.PHONY: all test clean

all: $(BUILD)/mash11_cosim.vvp $(BUILD)/trim_cosim.vvp

# d_cosim loads these images by the project's absolute path
$(BUILD)/mash11_cosim.vvp: mash11.sv mash11_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s mash11_cosim -o $@ $^

$(BUILD)/trim_cosim.vvp: trim.sv trim_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_cosim -o $@ $^

$(BUILD)/mash11_tb.vvp: mash11.sv ../tests/rtl/mash11_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s mash11_tb -o $@ $^

$(BUILD)/trim_tb.vvp: trim.sv ../tests/rtl/trim_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_tb -o $@ $^

test: $(BUILD)/mash11_tb.vvp $(BUILD)/trim_tb.vvp
	$(VVP) -n $(BUILD)/mash11_tb.vvp | tee $(BUILD)/mash11_tb.log
	grep -qx 'failures = 0' $(BUILD)/mash11_tb.log
	grep -qx 'unknown_outputs = 0' $(BUILD)/mash11_tb.log
	$(VVP) -n $(BUILD)/trim_tb.vvp | tee $(BUILD)/trim_tb.log
	grep -qx 'failures = 0' $(BUILD)/trim_tb.log
	grep -qx 'unknown_outputs = 0' $(BUILD)/trim_tb.log

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/mash11_cosim.vvp $(BUILD)/mash11_tb.vvp $(BUILD)/mash11_tb.log
	rm -f $(BUILD)/trim_cosim.vvp $(BUILD)/trim_tb.vvp $(BUILD)/trim_tb.log
