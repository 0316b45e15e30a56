image at the reset code, short record for the mismatch budget
.param clock_offset=0 dac_delay=30p cal_phase=0.4n release=1u
.include benches/stim/dac_14g.inc
.include benches/circuit.inc
.option method=gear reltol=1e-4
.tran 0.5p 7.35n 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln)
run
set wr_singlescale
set wr_vecnames
wrdata budget.txt v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln)
.endc
.end
