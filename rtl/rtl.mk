# Calibration logic: cosimulation library and Icarus testbench

CAL_RTL     := rtl/hoimux_cal_search.sv rtl/hoimux_cal.sv
CAL_COSIM   := build/cosim/hoimux_cal_cosim.so
CAL_TB      := build/rtl/tb_hoimux_cal.vvp

.PHONY: cosim rtl-test

cosim: $(CAL_COSIM)

# Build from inside build/cosim/work so that Verilator's object folder stays there, and move the
# library into place at the end so that a simulation that starts meanwhile never finds half a file.
# The wrapper keeps its .v name because vlnggen names the library after the first .v file it is given.
$(CAL_COSIM): rtl/hoimux_cal_cosim.v rtl/hoimux_cal_search.sv
	@echo "building $@"
	@rm -rf build/cosim/work
	@mkdir -p build/cosim/work
	cd build/cosim/work && ngspice vlnggen $(CURDIR)/rtl/hoimux_cal_cosim.v $(CURDIR)/rtl/hoimux_cal_search.sv > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s build/cosim/work/hoimux_cal_cosim.so || { echo "vlnggen wrote no library"; tail -20 build/cosim/work/vlnggen.log; exit 1; }
	@mv -f build/cosim/work/hoimux_cal_cosim.so $@

rtl-test: $(CAL_TB)
	@echo "running the hoimux_cal testbench"
	@vvp -n $(CAL_TB) | tee build/rtl/tb_hoimux_cal.log | grep -v '^  pass'
	@grep -q ' 0 failed$$' build/rtl/tb_hoimux_cal.log

$(CAL_TB): rtl/tb_hoimux_cal.sv $(CAL_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(CAL_RTL) rtl/tb_hoimux_cal.sv
