# needle-interp

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/needle_interp.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all netlist rtl layout typical corners crossed cal model core datasheet test signoff clean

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

# Block benches once at the crossings of process, supply, temperature and passives; the table goes
# to doc/crossed_corners.md, failures too
CROSSED := ss_cold_1v98,ff_hot_1v62,ss_hot_rc_low,ss_cold_rc_low,ff_cold_rc_high,ff_hot_rc_high
CROSSED_BENCHES := comparator preamp ladder bias switches trim core sampling history

crossed: netlist rtl
	@rm -rf build/signoff/crossed
	@status=0; for bench in $(CROSSED_BENCHES); do \
	  signoff sim signoff/crossed/crossed.toml $$bench --corner $(CROSSED) -j 2 --out build/signoff/crossed/$$bench || status=1; \
	done; \
	tclsh scripts/crossed_table.tcl build/signoff/crossed doc/crossed_corners.md || status=1; \
	exit $$status

# Whole converter at every corner, and the calibration on twenty fixed mismatch seeds at tt. Every run
# is recorded, failures too, in build/signoff/corners*/ and the summary build/signoff/corners.md, and a
# failed run stops nothing. CONVERTER_CORNERS, CAL_SEEDS, CORNERS_OUT and CORNERS_JOBS select a part.
comma := ,
empty :=
space := $(empty) $(empty)

corners: CONVERTER_CORNERS ?= $(CORNERS)
corners: CAL_SEEDS ?= 20
corners: CORNERS_OUT ?= build/signoff
corners: CORNERS_JOBS ?= 5
corners: netlist rtl
	@mkdir -p $(CORNERS_OUT); \
	  summary=$(CORNERS_OUT)/corners.md; failed=0; \
	  printf '# make corners\n\nCommit %s, started %s.\n' "$$(git rev-parse --short HEAD)" "$$(date -u '+%F %H:%M UTC')" > $$summary; \
	  if test -n "$(strip $(CONVERTER_CORNERS))"; then \
	    out=$(CORNERS_OUT)/corners; \
	    echo "corners: converter at $(strip $(CONVERTER_CORNERS)), log in $$out.log"; \
	    signoff sim $(CONFIG) converter --corner $(subst $(space),$(comma),$(strip $(CONVERTER_CORNERS))) \
	      -j $(CORNERS_JOBS) --out $$out > $$out.log 2>&1; \
	    status=$$?; test $$status = 0 || failed=1; \
	    printf '\n## Converter at %s (exit status %s)\n\n' "$(strip $(CONVERTER_CORNERS))" $$status >> $$summary; \
	    test -s $$out/spec/table.md && cat $$out/spec/table.md >> $$summary; \
	    printf '\nEnd of %s:\n\n```\n' $$out.log >> $$summary; tail -n 12 $$out.log >> $$summary; echo '```' >> $$summary; \
	  fi; \
	  out=$(CORNERS_OUT)/corners_cal; \
	  echo "corners: calibration on $(CAL_SEEDS) seeds at tt, log in $$out.log"; \
	  signoff sim $(CONFIG) cal --corner tt --samples $(CAL_SEEDS) -j $(CORNERS_JOBS) --out $$out > $$out.log 2>&1; \
	  status=$$?; test $$status = 0 || failed=1; \
	  printf '\n## Calibration on %s seeds at tt (exit status %s)\n\n' $(CAL_SEEDS) $$status >> $$summary; \
	  test -s $$out/spec/table.md && cat $$out/spec/table.md >> $$summary; \
	  echo "" >> $$summary; \
	  for run in $$out/spec/cal/tt_sample_*; do \
	    test -d $$run || { echo "- no run folders" >> $$summary; continue; }; \
	    line=$$(grep -h "^cal_post" $$run/post.log 2>/dev/null | tail -n 1); \
	    echo "- $$(basename $$run): $${line:-no result, see $$run/run.log}" >> $$summary; \
	  done; \
	  printf '\nEnd of %s:\n\n```\n' $$out.log >> $$summary; tail -n 12 $$out.log >> $$summary; echo '```' >> $$summary; \
	  cat $$summary; \
	  test $$failed = 0

# Start-up calibration at tt: five mismatch seeds on transistors (the midscale paths with the RTL), then
# the model bench, whose model calibrates twenty seeds through comparator 16 with parameters from its own
# block simulations; prints the trim codes and residual offsets of both, failures too
cal: netlist rtl layout
	@status=0; \
	  signoff sim $(CONFIG) cal --corner tt --samples 5 --out build/signoff/cal || status=1; \
	  echo "== transistors (schematic + extracted core), five seeds at tt"; \
	  for run in build/signoff/cal/spec/cal/tt_sample_*; do \
	    line=$$(grep -h "^cal_post" $$run/post.log 2>/dev/null | tail -n 1); \
	    echo "$$(basename $$run): $${line:-no result, see $$run/run.log}"; \
	    test -n "$$line" || status=1; \
	  done; \
	  signoff sim $(CONFIG) model --corner tt --out build/signoff/cal_model || status=1; \
	  echo "== model at tt, twenty seeds (build/signoff/cal_model/spec/model/tt/seeds.txt)"; \
	  cat build/signoff/cal_model/spec/model/tt/seeds.txt || status=1; \
	  exit $$status

# Real-number model with its block simulations at one corner (MODEL_CORNER, default tt)
MODEL_CORNER ?= tt
model: netlist layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out build/signoff/model_$(MODEL_CORNER)

# Drawn interpolation core: draw it, then DRC, LVS, extraction and the core bench on the extracted
# netlist; prints the zero-crossing error and the gain at each corner, failures too
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: netlist
	@mkdir -p build/layout
	@echo "draw layout/interp_core.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/interp_core.tcl > build/layout/draw.log 2>&1 \
	  && test -s build/layout/interp_core.gds || { cat build/layout/draw.log; exit 1; }

core: layout
	signoff run signoff/interp_core.toml; \
	  status=$$?; \
	  grep -E '^(zero_crossing_error|core_gain),' build/signoff/interp_core/spec/values.csv \
	    || echo "make core: the run left no figures in build/signoff/interp_core/spec/values.csv"; \
	  test $$status = 0

datasheet:
	@echo "make datasheet: the datasheet collector is not built yet"; exit 1

test:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlist rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
