# Calibration logic: cosimulation library and Icarus testbench

CAL_RTL     := rtl/hoimux_cal.sv
CAL_COSIM   := build/cosim/hoimux_cal_cosim.so
CAL_TB      := build/rtl/tb_hoimux_cal.vvp

.PHONY: cosim rtl-test

cosim: $(CAL_COSIM)

# Build from inside build/cosim so that Verilator's object folder stays there. The wrapper keeps
# its .v name because vlnggen names the library after the first .v file it is given.
$(CAL_COSIM): rtl/hoimux_cal_cosim.v $(CAL_RTL)
	@echo "building $@"
	@mkdir -p build/cosim
	@rm -rf build/cosim/hoimux_cal_cosim_obj_dir
	cd build/cosim && ngspice vlnggen $(CURDIR)/rtl/hoimux_cal_cosim.v $(CURDIR)/$(CAL_RTL) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s $@ || { echo "vlnggen wrote no $@"; tail -20 build/cosim/vlnggen.log; exit 1; }

rtl-test: $(CAL_TB)
	@echo "running the hoimux_cal testbench"
	@vvp -n $(CAL_TB) | tee build/rtl/tb_hoimux_cal.log | grep -v '^  pass'
	@grep -q ' 0 failed$$' build/rtl/tb_hoimux_cal.log

$(CAL_TB): rtl/tb_hoimux_cal.sv $(CAL_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(CAL_RTL) rtl/tb_hoimux_cal.sv
