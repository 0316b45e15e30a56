whole circuit at 14.6875 GHz, clock offset set by the rows
.param clock_offset=0 dac_delay=30p cal_phase=0.4n release=4.2n
.include benches/stim/dac_14g.inc
.include benches/circuit.inc
.option method=trap reltol=1e-3
.tran 0.5p 25.1n 0 4p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln) v(vcc) i(vvcc) v(vdd) i(vvdd) v(cal_clk) v(cmp) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run
set wr_singlescale
set wr_vecnames
wrdata image.txt v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln) v(vcc) i(vvcc) v(vdd) i(vvdd) v(cal_clk) v(cmp) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
