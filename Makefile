PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON ?= python3

CTRL_PORTS := clk,rst_n,sleep,deep,rdy,slp,light_n,park

.PHONY: all ctrl netlists test clean

all: ctrl netlists

ctrl: build/ctrl/vhr_ctrl.sp

build/ctrl/vhr_ctrl.json: rtl/vhr_ctrl.sv
	mkdir -p build/ctrl build/tmp
	TMPDIR=$(abspath build/tmp) yosys -q -l build/ctrl/yosys.log -p "read_verilog -sv $<; \
	  synth -top vhr_ctrl -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  opt_clean; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; stat -liberty $(LIBERTY); \
	  write_verilog -noattr build/ctrl/vhr_ctrl.v; write_json $@"

build/ctrl/vhr_ctrl.sp: build/ctrl/vhr_ctrl.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< --top vhr_ctrl --kit-spice $(KIT_SPICE) \
	  --ports $(CTRL_PORTS) -o $@

netlists:
	$(PYTHON) macro/gen_top.py
	for bench in func leak wake power; do $(PYTHON) benches/gen_$$bench.py || exit 1; done
	$(PYTHON) macro/gen_netlists.py
	$(PYTHON) cells/gen_rowdec.py
	$(PYTHON) benches/blocks/gen_rowdec.py
	git diff --exit-code -- macro benches cells

test:
	PYTHONPATH=python $(PYTHON) -m pytest tests -q

clean:
	rm -rf build
