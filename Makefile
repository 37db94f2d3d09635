# Vasil-count
MAIN_CONFIG := signoff/vasil_count.toml
SIDE_CONFIGS := $(filter-out %.limits.toml $(MAIN_CONFIG),$(wildcard signoff/*.toml))
RTL := rtl/adc_logic.sv rtl/conversion_control.sv rtl/decimator.sv
PYTHON ?= python3

.PHONY: all python rtl layout adc logic model flow slice reference crossings offset200 order2_12bit plots sweep test clean

all: python rtl adc

# Python packages, installed for the interpreter that the benches call
python: build/python.stamp

build/python.stamp: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

rtl: build/rtl/adc_logic_cosim.vvp

build/rtl/adc_logic_cosim.vvp: $(RTL) tb/adc_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# drawn cells, from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ota.gds build/layout/integrator.gds build/layout/ota.spice build/layout/integrator.spice

build/layout/ota.gds: layout/ota.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/ota.tcl </dev/null
	test -s $@

build/layout/integrator.gds: layout/integrator.tcl build/layout/ota.gds
	rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/integrator.tcl </dev/null
	test -s $@

# flat extraction with parallel fingers merged, which every bench simulates
build/layout/%.spice: build/layout/%.gds layout/extract.py analysis/spice.py circuits/%.sp
	$(PYTHON) -m layout.extract $* $< --schematic circuits/$*.sp --out $@

# loop equations of the second-order mode, table committed
sweep: python
	$(PYTHON) -m analysis.second_order --out doc/second_order_sweep.txt

# the 12-bit second-order mode on transistors at typical, outside CI, table committed
ORDER2_INPUTS := 0.1 0.5 0.9
order2_12bit: python rtl layout
	rm -rf build/order2_12bit
	mkdir -p build/order2_12bit
	git describe --always --dirty > build/order2_12bit/commit
	for vin in $(ORDER2_INPUTS); do \
	    signoff sim $(MAIN_CONFIG) adc12_order2 --corner typical --at vin_fraction=$$vin \
	        --out build/order2_12bit/$$vin > build/order2_12bit/$$vin.log 2>&1 & \
	done; wait
	$(PYTHON) -m analysis.order2_codes build/order2_12bit --commit "$$(cat build/order2_12bit/commit)" \
	    --out doc/order2_12bit_codes.txt

# crossings and the long offset run, outside CI
crossings: python rtl layout
	$(PYTHON) analysis/crossings.py

offset200: python layout
	signoff sim $(MAIN_CONFIG) ota_offset --corner typical --schematic --samples 200 -j 4 \
	    --out build/offset200 > build/offset200.log; status=$$?; cat build/offset200.log; exit $$status

# main job: one 8-bit conversion at each input, typical corner, transistors
adc: python rtl layout
	signoff sim $(MAIN_CONFIG) adc8 --corner typical

logic: python
	$(PYTHON) analysis/logic.py

# stock OpenROAD flow on the logic, about three minutes on two cores
flow: python
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) analysis/flow.py

# the model with block parameters of the slow corner
model: python layout
	signoff sim $(MAIN_CONFIG) model --corner slow_hot

# datasheet plots, from fresh run folders
plots: python layout
	signoff sim $(MAIN_CONFIG) model --corner slow_hot --out build/plots/model
	signoff sim $(MAIN_CONFIG) integrator_loop --corner fast_cold --out build/plots/loop
	$(PYTHON) -m analysis.plots --model build/plots/model/spec/model/slow_hot \
	    --loop build/plots/loop/spec/integrator_loop/fast_cold
	signoff sim $(MAIN_CONFIG) model_order2 --corner slow_hot --out build/plots/model_order2
	$(PYTHON) -m analysis.plots --model2 build/plots/model_order2/spec/model_order2/slow_hot
	$(PYTHON_EXE) layout/picture.py

slice: python rtl layout
	signoff sim $(MAIN_CONFIG) adc_slice --corner typical

# the slice against a tight reference (reltol 1e-4, trtol 1, 1 ns step), for example
# make reference CORNER=slow_cold VIN=0.9
CORNER ?= typical
VIN ?= 0.5
reference: python rtl layout
	signoff sim $(MAIN_CONFIG) adc_reference --corner $(CORNER) --at vin_fraction=$(VIN) \
	    --out build/reference/$(CORNER)_$(VIN)

# The drawn cells' configurations are light and finish within minutes, so they run beside
# the main one, which takes every core. One run a core: with more runs than cores each
# whole-ADC run would take several times its time and could reach its bench's time-out.
test: python rtl layout
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	status=0; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    (signoff run -j 1 $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; \
	signoff run -j $$(nproc) $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
