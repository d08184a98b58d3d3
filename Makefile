PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
# the tree's own virtual environment, made from the system's Python only when PYTHON is its interpreter: bare for the
# typing scripts, with the measurements' packages for the tests, the rule script and the datasheet
VENV := .venv
PYTHON ?= $(VENV)/bin/python3
VENV_PYTHON := $(filter $(VENV)/bin/python3,$(PYTHON))
VENV_PACKAGES := $(if $(VENV_PYTHON),$(VENV)/packages.stamp)

CTRL_PORTS := clk,rst_n,sleep,deep,rdy,slp,light_n,park,ds

.PHONY: all ctrl netlists layout test rules split crossings compare check-hold-core datasheet wake-clock wake-phase clean

all: ctrl netlists layout

ctrl: build/ctrl/vhr_ctrl.sp

# ABC's temporary folder is a short fresh one under /tmp, never the tree's: with TERM unset, Yosys's ABC hung for good
# with a TMPDIR of 36 characters or more and passed at 35, and a copy of the tree under /var/tmp gives 40 (failure
# note: planted faults that signoff did not count as caught)
build/ctrl/vhr_ctrl.json: rtl/vhr_ctrl.sv
	mkdir -p build/ctrl
	tmp=$$(mktemp -d /tmp/vhr-yosys.XXXXXX) && \
	TMPDIR=$$tmp yosys -q -l build/ctrl/yosys.log -p "read_verilog -sv $<; \
	  synth -top vhr_ctrl -flatten -nofsm; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  opt_clean; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; stat -liberty $(LIBERTY); \
	  write_verilog -noattr build/ctrl/vhr_ctrl.v; write_json $@"; \
	status=$$?; rm -rf $$tmp; exit $$status

build/ctrl/vhr_ctrl.sp: build/ctrl/vhr_ctrl.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< --top vhr_ctrl --kit-spice $(KIT_SPICE) \
	  --ports $(CTRL_PORTS) -o $@

netlists:
	$(PYTHON) macro/gen_top.py
	for bench in func leak wake power setup powerup; do $(PYTHON) benches/gen_$$bench.py || exit 1; done
	$(PYTHON) macro/gen_netlists.py
	$(PYTHON) cells/gen_rowdec.py
	$(PYTHON) benches/blocks/gen_rowdec.py
	$(PYTHON) benches/compare/gen_compare.py
	git diff --exit-code -- macro benches cells

# PCells are evaluated at each run, so the GDS is always written afresh
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vhr_tile4x4.py

$(VENV)/bin/python3:
	/usr/bin/python3 -m venv $(VENV)

# pip only for a package that is missing
$(VENV)/packages.stamp: | $(VENV)/bin/python3
	$(VENV)/bin/python3 -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || \
	  $(VENV)/bin/python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib klayout
	touch $@

build/ctrl/vhr_ctrl.sp netlists: | $(VENV_PYTHON)
datasheet compare: $(VENV_PACKAGES)

test: $(VENV_PACKAGES)
	PYTHONPATH=python $(PYTHON) -m pytest tests -q

rules: $(VENV_PACKAGES)
	PYTHONPATH=python $(PYTHON) -m vhr.rules build/layout/vhr_tile4x4.gds

# per-device split of the deep-sleep current, schematic only: an extracted netlist renames the devices
split: all
	signoff sim signoff/sram.toml tile_split --corner ff_hot --schematic
	signoff sim signoff/sram.toml leak_split --corner ff_hot --schematic

# the corners' crossings that the specification's ranges allow, outside CI; docs/crossings.md records the results
CROSSING_BENCHES := rowdec_unit wdrv_unit rdsense_unit tile_leak write read hold
crossings: all
	signoff sim signoff/sram.toml $(CROSSING_BENCHES) -j 2 --samples 0 --corner ss_cold --at vdd=1.32 --at temp=-40 \
	  --out build/crossings/ss_m40_1v32
	signoff sim signoff/sram.toml $(CROSSING_BENCHES) -j 2 --samples 0 --corner ss_cold --at vdd=1.08 --at temp=85 \
	  --out build/crossings/ss_85_1v08
	signoff sim signoff/sram.toml $(CROSSING_BENCHES) -j 2 --samples 0 --corner ff_hot --at vdd=1.08 --at temp=85 \
	  --out build/crossings/ff_85_1v08
	signoff sim signoff/sram.toml $(CROSSING_BENCHES) -j 2 --samples 0 --corner ff_hot --at vdd=1.32 --at temp=-40 \
	  --out build/crossings/ff_m40_1v32
	signoff sim signoff/sram.toml power -j 2 --corner ss_cold,ff_hot --out build/crossings/power

# the deep and light wake at ss_cold at slower clocks: 12.5 ns is about the longest period at which the deep wake
# meets 40 ns, 20 ns misses it (recorded in docs/datasheet.md); and the deep release at later phases of a 10 ns clock
wake-clock: all
	-VHR_WAKE_PERIOD_NS=12.5 signoff sim signoff/sram.toml wake --corner ss_cold -j 1 --out build/wake_clock/12p5
	-VHR_WAKE_PERIOD_NS=20 signoff sim signoff/sram.toml wake --corner ss_cold -j 1 --out build/wake_clock/20

wake-phase: all
	for shift in 2.5 5 7.5; do \
	  VHR_WAKE_PHASE_NS=$$shift signoff sim signoff/sram.toml wake --corner ss_cold -j 1 --out build/wake_phase/$$shift; done

# the datasheet's comparisons, on the schematic at the five corners, outside CI; docs/datasheet.md records them
COMPARE_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
# the controller's placed cell area, for the periphery's area estimate
PERIPH_FLOW := build/flow/logs/ihp-sg13g2/vhr_ctrl/base/6_report.json

compare: all $(PERIPH_FLOW)
	signoff sim signoff/sram.toml footer_hv latch_bank --schematic -j 2 --corner $(COMPARE_CORNERS) --out build/compare
	signoff sim signoff/sram.toml leak -j 2 --corner $(COMPARE_CORNERS) --out build/compare/leak
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r benches/compare/footer_area.py
	$(PYTHON) benches/compare/periph_area.py

$(PERIPH_FLOW): rtl/vhr_ctrl.sv flow/config.mk flow/run.py
	signoff sim signoff/sram.toml flow --out build/compare/flow

# the hold bench must follow the cell's own netlist: a copy with the pull-ups shortened must move the margin
HOLD_FAULT := tests/faults/hold_core_pullup.patch
HOLD_SHIFT_MV := 5

check-hold-core:
	@set -e; scratch=$$(mktemp -d); trap 'rm -rf "$$scratch"' EXIT; \
	rsync -a --exclude .git --exclude build --exclude .venv --exclude .pytest_cache ./ "$$scratch/copy/"; \
	mkdir -p "$$scratch/copy/build"; cp -r build/layout "$$scratch/copy/build/"; \
	patch -s -d "$$scratch/copy" -p1 < $(HOLD_FAULT); \
	signoff sim signoff/sram.toml hold --corner tt --samples 0 -j 1 --out "$$scratch/project" > "$$scratch/project.log" 2>&1 || true; \
	(cd "$$scratch/copy" && signoff sim signoff/sram.toml hold --corner tt --samples 0 -j 1 --out "$$scratch/fault") \
	  > "$$scratch/fault.log" 2>&1 || true; \
	project=$$(sed -n 's/^hold tt: snm_deep_mv=\([-+.0-9e]*\),.*/\1/p' "$$scratch/project.log"); \
	fault=$$(sed -n 's/^hold tt: snm_deep_mv=\([-+.0-9e]*\),.*/\1/p' "$$scratch/fault.log"); \
	if [ -z "$$project" ] || [ -z "$$fault" ]; then \
	  echo "check-hold-core: no snm_deep_mv from the hold bench"; tail -n 5 "$$scratch/project.log" "$$scratch/fault.log"; exit 1; fi; \
	echo "hold at tt: snm_deep_mv $$project mV in the project, $$fault mV with $(HOLD_FAULT)"; \
	awk -v a="$$project" -v b="$$fault" -v least=$(HOLD_SHIFT_MV) \
	  'BEGIN { shift = a - b; if (shift < 0) shift = -shift; if (shift > least) exit 0; \
	  print "check-hold-core: the margin moved " shift " mV, not more than " least; exit 1 }'

# the datasheet's curves (docs/plots) and per-corner rows (docs/datasheet_rows.md) from a whole sign-off run of
# signoff/sram.toml and signoff/tile.toml, e.g. make datasheet BUILD=build/signoff RUN="the run's command and commit"
datasheet:
	@test -n "$(BUILD)" || { echo "datasheet: name the sign-off run's folder, e.g. make datasheet BUILD=build/signoff"; exit 1; }
	$(PYTHON) scripts/plot_datasheet.py --build $(BUILD) $(if $(RUN),--run "$(RUN)")

clean:
	rm -rf build
