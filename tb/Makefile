# Loop logic benches

BUILD ?= ../build/tb
RTL := $(sort $(wildcard ../rtl/*.sv))
BENCHES := test_mash11 test_dtc_code test_tdc_decode test_loop_filter \
           test_lock_detect test_loop_core test_cosim_top

.PHONY: all clean cosim
all: $(BENCHES:%=$(BUILD)/%.log)

# run each bench, keep its log, stop on a failed check
$(BUILD)/%.log: %.sv cosim_top.sv $(RTL) | $(BUILD)
	@echo "bench $*"
	iverilog -g2012 -s $* -o $(BUILD)/$*.vvp $*.sv cosim_top.sv $(RTL)
	vvp -n $(BUILD)/$*.vvp > $@.part || (cat $@.part; exit 1)
	@tail -1 $@.part
	@mv $@.part $@

# co-simulation image for the smoke deck
cosim: $(BUILD)/cosim_smoke.vvp
$(BUILD)/cosim_smoke.vvp: cosim_top.sv $(RTL) | $(BUILD)
	iverilog -g2012 -Pcosim_top.LOCK_COUNT=4 -Pcosim_top.FRAC=9227469 -o $@ cosim_top.sv $(RTL)
	cd $(BUILD) && ngspice -b $(abspath ../tests/cases/cosim_smoke.sp) | grep '^edge'

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
