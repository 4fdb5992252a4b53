ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall

RTL   := $(ROOT)/rtl/trim_ctrl.sv
BENCH := $(ROOT)/tests/trim_ctrl_tb.sv

.PHONY: all test cosim clean

all: test cosim

# KNOWN-ANSWER BENCH
# An ideal plant at exact codes. The sweeps around the model and the reset test are the logic bench
# (scripts/logic.py). A bench that stops before its summary counts as one failure.
test: $(BUILD)/logic/trim_ctrl_tb.vvp
	@$(VVP) -n $< > $(BUILD)/logic/trim_ctrl_tb.log 2>&1; \
	grep '^FAIL' $(BUILD)/logic/trim_ctrl_tb.log; \
	summary=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(BUILD)/logic/trim_ctrl_tb.log | tail -n 1); \
	if [ -z "$$summary" ]; then \
		echo "testbench stopped early, see $(BUILD)/logic/trim_ctrl_tb.log"; \
		echo "0 passed, 1 failed"; exit 1; \
	fi; \
	echo "$$summary"; \
	case "$$summary" in *" 0 failed") exit 0 ;; *) exit 1 ;; esac

$(BUILD)/logic/trim_ctrl_tb.vvp: $(RTL) $(BENCH) | $(BUILD)/logic
	$(IVERILOG) $(IVFLAGS) -s trim_ctrl_tb -o $@ $(RTL) $(BENCH)

# NGSPICE CO-SIMULATION
# d_cosim takes the first top-level module as the device, so the image holds trim_ctrl alone.
cosim: $(BUILD)/cosim/trim_ctrl.vvp

$(BUILD)/cosim/trim_ctrl.vvp: $(RTL) | $(BUILD)/cosim
	$(IVERILOG) $(IVFLAGS) -s trim_ctrl -o $@ $(RTL)

$(BUILD)/logic $(BUILD)/cosim:
	mkdir -p $@

clean:
	rm -rf $(BUILD)/logic $(BUILD)/cosim
