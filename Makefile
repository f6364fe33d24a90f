PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim/offset_cal_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup cosim test signoff prbs clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

cosim: $(COSIM)

$(COSIM): rtl/offset_cal.sv rtl/offset_cal_cosim.sv
	mkdir -p $(BUILD)/cosim
	cp rtl/offset_cal.sv rtl/offset_cal_cosim.sv $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen offset_cal_cosim.sv offset_cal.sv

test: setup cosim
	$(PYTHON) -m pytest -q tests

signoff: setup cosim
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

prbs:
	$(PYTHON) benches/make_prbs.py benches/include/prbs7.spice

clean:
	rm -rf $(BUILD)
