# Loop logic benches

BUILD ?= ../build/tb
RTL := $(sort $(wildcard ../rtl/*.sv))
BENCHES := test_mash11 test_dtc_code test_tdc_decode test_loop_filter test_lock_detect \
           test_loop_core test_monitor test_sequencer test_startup test_reset test_cosim_top \
           test_cosim_fraction

.PHONY: all clean
all: $(BENCHES:%=$(BUILD)/%.log)

# run each bench, keep its log, stop on a failed check
$(BUILD)/%.log: %.sv cosim_top.sv $(RTL) | $(BUILD)
	@echo "bench $*"
	iverilog -g2012 -s $* -o $(BUILD)/$*.vvp $*.sv cosim_top.sv $(RTL)
	vvp -n $(BUILD)/$*.vvp > $@.part || (cat $@.part; exit 1)
	@tail -1 $@.part
	@mv $@.part $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
