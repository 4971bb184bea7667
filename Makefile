# arkspread build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
BLOCK_BENCHES := dco mmd tadr fine_dtc tdc bias driver
RTL := $(wildcard rtl/*.sv)
JOBS ?= 8
# signoff takes its runs in the order of the locked rows, closed loops first, so the long runs
# start at once and the block decks fill the other cores.
SIGNOFF_JOBS ?= 8

.PHONY: all typical check setup tools rtl reset models test signoff results clean

all: typical

# install on first use
setup: build/.setup
build/.setup: requirements.txt
	@echo "== installing Python packages"
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# fail early on a missing tool
tools:
	@for tool in ngspice iverilog openvaf yosys $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# build from source
rtl: build/rtl/arkspread_logic.json
build/rtl/arkspread_logic.json: $(RTL) | tools
	@mkdir -p build/rtl
	@echo "== synthesising the logic"
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL); synth -top arkspread_logic; check -assert; write_json $@.part"
	@mv $@.part $@

# reset test of the whole logic, prints unknown_outputs
reset:
	@mkdir -p build/reset
	@echo "== reset test"
	iverilog -g2012 -s test_reset -o build/reset/test_reset.vvp tb/test_reset.sv tb/cosim_top.sv $(RTL)
	vvp -n build/reset/test_reset.vvp

models: build/osdi/dco_model.osdi
build/osdi/dco_model.osdi: benches/behavioural/dco_model.va | tools
	@mkdir -p build/osdi
	openvaf $< -o $@

# typical corner
typical: setup rtl models
	@mkdir -p build/typical
	@echo "== block decks and model at tt, side by side"
	$(SIGNOFF) sim signoff/arkspread.toml $(BLOCK_BENCHES) model --corner tt -j $(JOBS) | tee build/typical/sim.log
	@$(MAKE) --no-print-directory results

results:
	@$(PYTHON) -m arkspread.results build/signoff

# everything CI runs
check: setup rtl models test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build
