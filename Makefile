PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lofaz.toml
ENCODER := build/encoder/lofaz_encoder.spice
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT := build/layout/lofaz_slice.gds

.PHONY: all ramp setup encoder layout picture rules test signoff corners clean

all: ramp

# PYTHON PACKAGES
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# ENCODER NETLIST
encoder: $(ENCODER)
build/encoder/lofaz_encoder.v: rtl/lofaz_encoder.sv rtl/lofaz_encoder.ys
	mkdir -p build/encoder
	TMPDIR=/tmp yosys -q -l build/encoder/lofaz_encoder.yosys.log -s rtl/lofaz_encoder.ys
$(ENCODER): build/encoder/lofaz_encoder.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $@

cir/lofaz_adc.spice: scripts/top_netlist.py
	$(PYTHON) scripts/top_netlist.py

# SLICE LAYOUT
layout: setup $(LAYOUT)
$(LAYOUT): layout/lofaz_slice.py layout/pcell.py
	$(PYTHON) layout/lofaz_slice.py

# The picture in doc/ is committed; this redraws it from the layout.
picture: doc/lofaz_slice_layout.png
doc/lofaz_slice_layout.png: $(LAYOUT) layout/snapshot.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd gds=$(LAYOUT) -rd png=$@ -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -r layout/snapshot.py

rules: $(LAYOUT)
	$(PYTHON) layout/rules.py $(LAYOUT) --cell lofaz_slice

# MAIN JOB
# The whole-circuit ramp at tt, with its figures.
ramp: setup encoder cir/lofaz_adc.spice
	$(SIGNOFF) sim $(CONFIG) adc_ramp --corner tt

test: setup encoder
	$(PYTHON) -m pytest -q tests
	bash scripts/encoder_check.sh

signoff: setup encoder cir/lofaz_adc.spice layout
	$(SIGNOFF) run $(CONFIG)

# LONGER SWEEPS
# The ramp at every corner, outside CI; results go to doc/runs/.
corners: setup encoder cir/lofaz_adc.spice
	mkdir -p doc/runs
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) adc_ramp --corner $$corner 2>&1 | tee doc/runs/adc_ramp_$$corner.txt; \
	done

clean:
	rm -rf build
