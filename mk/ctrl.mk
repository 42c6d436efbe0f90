# ds_ctrl: gate-level SPICE netlist (Yosys -> sg13g2_stdcell) and the Verilator library for
# ngspice d_cosim. Outputs in build/ctrl/ (built, not committed):
#   ds_ctrl.spice      .subckt ds_ctrl VIN VSS CLK RST_N BELOW GCLK PGOOD CMPCLK
#   ds_ctrl_cosim.so   d_cosim library of ds_ctrl_cosim (din = {below, rst_n, clk},
#                      dout = {cmpclk, pgood, gclk})
CTRL_DIR   := build/ctrl
CTRL_SRC   := rtl/ds_ctrl.sv
CTRL_KIT   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB   := $(CTRL_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_SPICE := $(CTRL_KIT)/spice/sg13g2_stdcell.spice

.PHONY: ctrl ctrl-lint
all: ctrl
ctrl: $(CTRL_DIR)/ds_ctrl.spice $(CTRL_DIR)/ds_ctrl_cosim.so

ctrl-lint: $(CTRL_SRC) rtl/ds_ctrl_cosim.sv
	verilator --lint-only -Wall --top-module ds_ctrl_cosim $^

$(CTRL_DIR)/ds_ctrl.json: $(CTRL_SRC) rtl/ds_ctrl_synth.tcl
	@mkdir -p $(CTRL_DIR)
	LIB=$(CTRL_LIB) SRC=$(CTRL_SRC) OUT=$@.tmp TMPDIR=/tmp \
	  yosys -q -l $(CTRL_DIR)/yosys.log -c rtl/ds_ctrl_synth.tcl
	mv $@.tmp $@

$(CTRL_DIR)/ds_ctrl.spice: $(CTRL_DIR)/ds_ctrl.json rtl/yosys_spice.py
	$(PYTHON) rtl/yosys_spice.py $< $(CTRL_SPICE) ds_ctrl "VIN VSS CLK RST_N BELOW GCLK PGOOD CMPCLK" $@.tmp
	mv $@.tmp $@

# vlnggen names its output after the last *.v argument (none here: the sources are .sv), so it
# is built in a fresh folder and the one .so found there is copied to a fixed name.
$(CTRL_DIR)/ds_ctrl_cosim.so: $(CTRL_SRC) rtl/ds_ctrl_cosim.sv | ctrl-lint
	rm -rf $(CTRL_DIR)/vl && mkdir -p $(CTRL_DIR)/vl
	cd $(CTRL_DIR)/vl && ngspice vlnggen -- --top-module ds_ctrl_cosim \
	  $(addprefix $(CURDIR)/,$(CTRL_SRC) rtl/ds_ctrl_cosim.sv) > vlnggen.log 2>&1
	so=$$(find $(CTRL_DIR)/vl -maxdepth 1 -name '*.so'); \
	  if [ $$(echo "$$so" | grep -c .) -ne 1 ]; then \
	    echo "ctrl: expected one .so from vlnggen, found: '$$so'" >&2; \
	    cat $(CTRL_DIR)/vl/vlnggen.log >&2; exit 1; fi; \
	  cp "$$so" $@

# self-checking bench and reset test, as sign-off runs them
.PHONY: ctrl-tb
ctrl-tb:
	SIGNOFF_DIR=build/ctrl_tb bash tests/ctrl/run.sh
