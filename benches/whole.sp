whole circuit at 937.5 MHz with a +15 mV clock offset
.param clock_offset=0.015 dac_delay=30p cal_phase=0.4n release=8n logic_delay=130p
.include benches/stim/dac_937m.inc
.include benches/circuit.inc
.option method=gear reltol=1e-4
.tran 0.5p 28.3n 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln) v(vcc) i(vvcc) v(vdd) i(vvdd) v(cal_clk) v(cmp) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save @q.xdut.xcore.xqep01.qnpn13g2[ic] @q.xdut.xcore.xqep02.qnpn13g2[ic] @q.xdut.xcore.xqep03.qnpn13g2[ic] @q.xdut.xcore.xqep04.qnpn13g2[ic] @q.xdut.xcore.xqep05.qnpn13g2[ic] @q.xdut.xcore.xqep06.qnpn13g2[ic] @q.xdut.xcore.xqep07.qnpn13g2[ic] @q.xdut.xcore.xqep08.qnpn13g2[ic] @q.xdut.xcore.xqep09.qnpn13g2[ic] @q.xdut.xcore.xqep10.qnpn13g2[ic] @q.xdut.xcore.xqep11.qnpn13g2[ic] @q.xdut.xcore.xqep12.qnpn13g2[ic]
save @q.xdut.xcore.xqen01.qnpn13g2[ic] @q.xdut.xcore.xqen02.qnpn13g2[ic] @q.xdut.xcore.xqen03.qnpn13g2[ic] @q.xdut.xcore.xqen04.qnpn13g2[ic] @q.xdut.xcore.xqen05.qnpn13g2[ic] @q.xdut.xcore.xqen06.qnpn13g2[ic] @q.xdut.xcore.xqen07.qnpn13g2[ic] @q.xdut.xcore.xqen08.qnpn13g2[ic] @q.xdut.xcore.xqen09.qnpn13g2[ic] @q.xdut.xcore.xqen10.qnpn13g2[ic] @q.xdut.xcore.xqen11.qnpn13g2[ic] @q.xdut.xcore.xqen12.qnpn13g2[ic]
run
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln) v(vcc) i(vvcc) v(vdd) i(vvdd) v(cal_clk) v(cmp) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* print the final followers' lowest current after the ramp
let late = time ge 4n
let follower_p = (@q.xdut.xcore.xqep01.qnpn13g2[ic] + @q.xdut.xcore.xqep02.qnpn13g2[ic] + @q.xdut.xcore.xqep03.qnpn13g2[ic] + @q.xdut.xcore.xqep04.qnpn13g2[ic] + @q.xdut.xcore.xqep05.qnpn13g2[ic] + @q.xdut.xcore.xqep06.qnpn13g2[ic] + @q.xdut.xcore.xqep07.qnpn13g2[ic] + @q.xdut.xcore.xqep08.qnpn13g2[ic] + @q.xdut.xcore.xqep09.qnpn13g2[ic] + @q.xdut.xcore.xqep10.qnpn13g2[ic] + @q.xdut.xcore.xqep11.qnpn13g2[ic] + @q.xdut.xcore.xqep12.qnpn13g2[ic])*late + (1 - late)
let follower_n = (@q.xdut.xcore.xqen01.qnpn13g2[ic] + @q.xdut.xcore.xqen02.qnpn13g2[ic] + @q.xdut.xcore.xqen03.qnpn13g2[ic] + @q.xdut.xcore.xqen04.qnpn13g2[ic] + @q.xdut.xcore.xqen05.qnpn13g2[ic] + @q.xdut.xcore.xqen06.qnpn13g2[ic] + @q.xdut.xcore.xqen07.qnpn13g2[ic] + @q.xdut.xcore.xqen08.qnpn13g2[ic] + @q.xdut.xcore.xqen09.qnpn13g2[ic] + @q.xdut.xcore.xqen10.qnpn13g2[ic] + @q.xdut.xcore.xqen11.qnpn13g2[ic] + @q.xdut.xcore.xqen12.qnpn13g2[ic])*late + (1 - late)
let follower_min_ma = 1e3*min(vecmin(follower_p), vecmin(follower_n))
echo "final_follower_min_ma = $&follower_min_ma"
.endc

* junction printout, judged by the post script
.include benches/junctions.inc
.end
