IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
NGSPICE_LIBDIR ?= /usr/local/lib/ngspice

RTL_DESIGN := rtl/hublume_ctrl.sv
RTL_COSIM := rtl/hublume_cosim.sv
RTL_BENCH := tests/ctrl_tb.sv

.PHONY: rtl check-rtl

rtl: build/rtl/hublume_cosim.vvp

# ivlng runs the .vvp in the libvvp next to it, which refuses code from another Icarus release
build/rtl/hublume_cosim.vvp: $(RTL_COSIM) $(RTL_DESIGN) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s hublume_cosim -o $@ $(RTL_COSIM) $(RTL_DESIGN)
	@version=$$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' $@); \
	if ! grep -qaF "$$version" $(NGSPICE_LIBDIR)/libvvp.so; then \
	  echo "$@ was compiled by Icarus $$version, which $(NGSPICE_LIBDIR)/libvvp.so is not"; \
	  rm -f $@; exit 1; \
	fi

build/rtl/ctrl_tb.vvp: $(RTL_BENCH) tests/ctrl_bench.svh $(RTL_DESIGN) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I tests -s ctrl_tb -o $@ $(RTL_BENCH) $(RTL_DESIGN)

check-rtl: build/rtl/ctrl_tb.vvp
	$(VVP) -n build/rtl/ctrl_tb.vvp
	$(YOSYS) -q -l build/rtl/hublume_ctrl_synth.log \
	  -p 'read_slang $(RTL_DESIGN); synth -top hublume_ctrl; check -assert' \
	  -p 'select -assert-none t:$$_DLATCH* t:$$_SR_*; tee -o build/rtl/hublume_ctrl_stat.txt stat'
	@grep -E '^ +[0-9]+ +cells$$' build/rtl/hublume_ctrl_stat.txt
