PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim/offset_cal_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup cosim logic-bench test signoff prbs plots clean layout crossings wake-request flow overload

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

cosim: $(COSIM)

$(COSIM): rtl/offset_cal.sv rtl/offset_cal_cosim.v
	mkdir -p $(BUILD)/cosim
	cp rtl/offset_cal.sv rtl/offset_cal_cosim.v $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen offset_cal_cosim.v offset_cal.sv

# rtl, its gate branch and the routed netlist, each on its own figures
logic-bench:
	bash tests/logic/run.sh

test: setup cosim logic-bench layout
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

layout:
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout LAYOUT_OUT=$(BUILD)/gds klayout -zz -r layout/draw_stages.py

flow:
	bash flow/run.sh

prbs:
	$(PYTHON) benches/make_prbs.py benches/include/prbs7.spice

clean:
	rm -rf $(BUILD)

plots:
	$(PYTHON) doc/plots.py

# sweeps outside ci, recorded in doc/
crossings: setup cosim layout
	bash crossings/run.sh

overload: setup cosim layout
	bash overload/run.sh

wake-request: setup cosim layout
	mkdir -p $(BUILD)/wake_request
	-signoff sim signoff/tia.toml offset --corner tt --at temp=27 --samples 5 --out $(BUILD)/wake_request/tt > $(BUILD)/wake_request/tt.log 2>&1
	-signoff sim signoff/tia.toml offset --corner ss --samples 5 --out $(BUILD)/wake_request/ss > $(BUILD)/wake_request/ss.log 2>&1
	$(PYTHON) -m measure.wake_request $(BUILD)/wake_request/tt $(BUILD)/wake_request/ss > $(BUILD)/wake_request/codes.txt; \
	  status=$$?; cat $(BUILD)/wake_request/codes.txt; exit $$status
