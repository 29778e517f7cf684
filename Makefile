CONFIG := signoff/lowpass.toml
CORNER ?= tt
BENCHES := ac noise offset trim_sweep supply ota stability startup system logic
PYTHON ?= python3

# Mismatch records, outside CI
RECORDS := offset_tt offset_ff_hot trim_sweep_ff_hot trim_points_tt trim_points_ff_hot
RECORD_RUNS := $(RECORDS:%=record_%)
RECORD_CORES := 6
record_offset_tt := offset --corner tt --samples 32
record_offset_ff_hot := offset --corner ff_hot --samples 32
record_trim_sweep_ff_hot := trim_sweep --corner ff_hot --samples 24
record_trim_points_tt := trim_sweep --corner tt --samples 2 --at all_points=1
record_trim_points_ff_hot := trim_sweep --corner ff_hot --samples 2 --at all_points=1
record_command = signoff sim $(CONFIG) $(record_$*) -j $(RECORD_CORES) --out build/records/$*

# Crossings of the specification's ranges, outside CI
CROSSINGS_CONFIG := crossings/lowpass.toml
CROSSINGS := ss_cold_bcs ff_hot_1v08 ff_hot_wcs ss_hot_1v08
CROSSING_BENCHES := startup ota ac stability
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=crossing_$(crossing)_%))
crossing_ss_cold_bcs := --corner ss_cold_bcs
crossing_ff_hot_1v08 := --corner ff_hot --at vdd=1.08
crossing_ff_hot_wcs := --corner ff_hot_wcs
crossing_ss_hot_1v08 := --corner ss_cold --at temp=105

.PHONY: all build model plots model_records record_model_trim record_model_parts layout extracted rules plot test signoff clean $(BENCHES) records crossings $(RECORD_RUNS) $(CROSSING_RUNS) flow

all: build extracted

build: build/logic/trim_ctrl.vvp model

# The filter's Verilog-A model
model: build/model/lowpass.osdi

build/model/lowpass.osdi: model/lowpass.va
	mkdir -p build/model
	openvaf model/lowpass.va -o $@

# The trimmed input OTA, drawn from the kit's PCells
layout: build/layout/ota_trim.gds

build/layout/ota_trim.gds: layout/ota_trim.py layout/netlist.py cells/ota_trim.spice cells/ota_core.spice
	$(PYTHON) layout/ota_trim.py

# Latch-up ties and wide-line spacing, measured by our own script besides the kit's DRC
rules: build/layout/ota_trim.gds
	$(PYTHON) layout/rules.py build/layout/ota_trim.gds

# the picture of the layout in the datasheet
plot: build/layout/ota_trim.gds
	$(PYTHON) layout/plot.py

# Magic's extraction with each row's parallel fingers as one device, which the filter's benches simulate
extracted: build/layout/ota_trim.spice

build/layout/ota_trim.spice: build/layout/ota_trim.gds layout/merge_parallel.py
	signoff extract signoff/ota_trim.toml ota_trim -D extracted= --to build/extracted
	$(PYTHON) layout/merge_parallel.py build/extracted/ota_trim.spice $@

# The system bench's d_cosim loads this image.
build/logic/trim_ctrl.vvp: rtl/trim_ctrl.sv rtl/trim_ctrl_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv

test:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

$(BENCHES): build extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: build extracted
	signoff run $(CONFIG)

clean:
	rm -rf build

# A run that misses a row still writes its table, and then fails (make -k goes on).
.NOTPARALLEL: records
records: $(RECORD_RUNS)

$(RECORD_RUNS): record_%: build extracted
	rm -rf doc/records/$*.rst build/records/$*
	$(record_command); status=$$?; \
	$(PYTHON) scripts/records.py --config $(CONFIG) --output doc/records/$*.rst \
		mismatch build/records/$* --command "$(record_command)" --status $$status || exit 1; \
	exit $$status

# The summary judges every run, so a run's own failure does not stop the others.
crossings:
	rm -f doc/records/crossings.rst
	-$(MAKE) -k $(CROSSING_RUNS)
	$(PYTHON) scripts/records.py --config $(CROSSINGS_CONFIG) --output doc/records/crossings.rst crossings \
		$(foreach run,$(CROSSING_RUNS),--run build/crossings/$(run:crossing_%=%) "$(command_$(run))")

define crossing_run
command_crossing_$(1)_$(2) := signoff sim $(CROSSINGS_CONFIG) $(2) $(crossing_$(1)) -j 1 --out build/crossings/$(1)_$(2)
crossing_$(1)_$(2): build extracted
	rm -rf build/crossings/$(1)_$(2)
	$$(command_crossing_$(1)_$(2))
endef
$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(eval $(call crossing_run,$(crossing),$(bench)))))

# The trim logic through the kit's stock OpenROAD flow, alone
flow:
	$(PYTHON) flow/run.py build/flow

# Records of the model: its trim transfer at the three corners, and the offset after trim of
# 10,000 parts drawn from the spreads of 32 mismatch samples at typical
MODEL_CORNERS := tt ss_cold ff_hot
record_model_trim_command = $(foreach corner,$(MODEL_CORNERS),signoff sim $(CONFIG) model --corner $(corner) --at spreads=1 -j 1 --out build/records/model_trim/$(corner);)
record_model_parts_command = signoff sim $(CONFIG) model --corner tt --samples 32 --at spreads=1 -j $(RECORD_CORES) --out build/records/model_parts

model_records: record_model_trim record_model_parts

record_model_trim: build extracted
	rm -rf build/records/model_trim doc/records/model_trim.rst
	$(record_model_trim_command)
	$(PYTHON) scripts/model_records.py trim build/records/model_trim --output doc/records/model_trim.rst \
		--command "$(strip $(record_model_trim_command))"

record_model_parts: build extracted
	rm -rf build/records/model_parts doc/records/model_parts.rst
	$(record_model_parts_command)
	$(PYTHON) scripts/model_records.py parts build/records/model_parts --output doc/records/model_parts.rst \
		--command "$(record_model_parts_command)"

# The datasheet's plots: the frequency response of transistors and model at the three corners, the
# trim transfer at three temperatures and the system transient of a search, at typical without
# mismatch. The layout's picture is make plot.
PLOT_CORNERS := tt ss_cold ff_hot
plots_command = $(foreach corner,$(PLOT_CORNERS),signoff sim $(CONFIG) model --corner $(corner) -j 1 --out build/plots/model_$(corner);) \
	signoff sim $(CONFIG) trim_sweep --corner tt --samples 0 --at temp=-40,27,105 -j 3 --out build/plots/trim_sweep; \
	signoff sim $(CONFIG) system --corner tt --samples 0 -j 1 --out build/plots/system

plots: build extracted
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	rm -rf build/plots
	$(plots_command)
	$(PYTHON) scripts/plots.py build/plots
