# needle-interp

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/needle_interp.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all netlist rtl typical corners cal core datasheet test signoff clean

all: netlist rtl

# Leaf netlists from xschem
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# Calibration logic for d_cosim
rtl: build/rtl/cal_ctrl.vvp build/rtl/cal_bench.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/cal_bench.vvp: rtl/cal_ctrl.sv benches/offset_probe.sv benches/cal_bench_top.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s cal_bench_top -o $@ $^

# Whole converter at the typical corner
typical: netlist rtl
	signoff sim $(CONFIG) converter --corner tt --out build/signoff/typical

# Whole converter at every corner, and the calibration with mismatch seeds; each run records its
# table in build/signoff/corners*/spec, failures too
comma := ,
empty :=
space := $(empty) $(empty)

corners: netlist rtl
	signoff sim $(CONFIG) converter --corner $(subst $(space),$(comma),$(CORNERS)) --out build/signoff/corners; \
	  converter=$$?; \
	  signoff sim $(CONFIG) cal --samples 5 --out build/signoff/corners_cal; \
	  cal=$$?; \
	  cat build/signoff/corners/spec/table.md build/signoff/corners_cal/spec/table.md; \
	  test $$converter = 0 -a $$cal = 0

cal: netlist rtl
	signoff sim $(CONFIG) cal --corner tt --samples 5 --out build/signoff/cal
	@echo "make cal: the calibration on the real-number model is not built yet"; exit 1

core:
	@echo "make core: the drawn core (Magic layout, DRC, LVS, extracted bench) is not built yet"; exit 1

datasheet:
	@echo "make datasheet: the datasheet collector is not built yet"; exit 1

test:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlist rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
