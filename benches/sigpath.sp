* sigpath  TAS pair and core with bias, clock stand-in
.param fclk=20e9 fsig=937.5e6
.param clk_amp=0.19
.param clk_drop={max(0, 0.25*(vdd-3.135)/0.33)}
.param clk_mid={vdd-clk_drop-clk_amp}

* supplies and reference
Vcc vcc 0 {vdd}
Vdd vdd_cmos 0 {vdd_cmos}
Iref 0 iref 100u

* bias and the mirror loads of the other blocks
Xbias iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd_cmos 0 bias
Rclk ib_clk 0 8k
Rdac ib_dac 0 8k
Rdet ib_det 0 8k

* DAC stand-ins, NRZ at 20 GS/s with 10 ps edges, 50 ohm per side, common mode at vcm
* Each DAC changes in the middle of its unselected half period, DAC2 25 ps after DAC1.
* The pattern is 64 samples of a full-scale tone, three cycles in 3.2 ns at 40 GS/s.
* Samples are not quantized, so the harmonics read the circuit alone.
Va1p s1p vcm dc 0 ac 0.5 pwl(
+ 0p 0.00000 32.5p 0.00000 42.5p 0.10160 82.5p 0.10160 92.5p 0.19445 132.5p 0.19445 142.5p 0.27055 182.5p 0.27055
+ 192.5p 0.32336 232.5p 0.32336 242.5p 0.34831 282.5p 0.34831 292.5p 0.34327 332.5p 0.34327 342.5p 0.30867 382.5p 0.30867
+ 392.5p 0.24749 432.5p 0.24749 442.5p 0.16499 482.5p 0.16499 492.5p 0.06828 532.5p 0.06828 542.5p -0.03431 582.5p -0.03431
+ 592.5p -0.13394 632.5p -0.13394 642.5p -0.22204 682.5p -0.22204 692.5p -0.29101 732.5p -0.29101 742.5p -0.33493 782.5p -0.33493
+ 792.5p -0.35000 832.5p -0.35000 842.5p -0.33493 882.5p -0.33493 892.5p -0.29101 932.5p -0.29101 942.5p -0.22204 982.5p -0.22204
+ 992.5p -0.13394 1032.5p -0.13394 1042.5p -0.03431 1082.5p -0.03431 1092.5p 0.06828 1132.5p 0.06828 1142.5p 0.16499 1182.5p 0.16499
+ 1192.5p 0.24749 1232.5p 0.24749 1242.5p 0.30867 1282.5p 0.30867 1292.5p 0.34327 1332.5p 0.34327 1342.5p 0.34831 1382.5p 0.34831
+ 1392.5p 0.32336 1432.5p 0.32336 1442.5p 0.27055 1482.5p 0.27055 1492.5p 0.19445 1532.5p 0.19445 1542.5p 0.10160 1582.5p 0.10160
+ 1592.5p 0.00000 1632.5p 0.00000 1642.5p -0.10160 1682.5p -0.10160 1692.5p -0.19445 1732.5p -0.19445 1742.5p -0.27055 1782.5p -0.27055
+ 1792.5p -0.32336 1832.5p -0.32336 1842.5p -0.34831 1882.5p -0.34831 1892.5p -0.34327 1932.5p -0.34327 1942.5p -0.30867 1982.5p -0.30867
+ 1992.5p -0.24749 2032.5p -0.24749 2042.5p -0.16499 2082.5p -0.16499 2092.5p -0.06828 2132.5p -0.06828 2142.5p 0.03431 2182.5p 0.03431
+ 2192.5p 0.13394 2232.5p 0.13394 2242.5p 0.22204 2282.5p 0.22204 2292.5p 0.29101 2332.5p 0.29101 2342.5p 0.33493 2382.5p 0.33493
+ 2392.5p 0.35000 2432.5p 0.35000 2442.5p 0.33493 2482.5p 0.33493 2492.5p 0.29101 2532.5p 0.29101 2542.5p 0.22204 2582.5p 0.22204
+ 2592.5p 0.13394 2632.5p 0.13394 2642.5p 0.03431 2682.5p 0.03431 2692.5p -0.06828 2732.5p -0.06828 2742.5p -0.16499 2782.5p -0.16499
+ 2792.5p -0.24749 2832.5p -0.24749 2842.5p -0.30867 2882.5p -0.30867 2892.5p -0.34327 2932.5p -0.34327 2942.5p -0.34831 2982.5p -0.34831
+ 2992.5p -0.32336 3032.5p -0.32336 3042.5p -0.27055 3082.5p -0.27055 3092.5p -0.19445 3132.5p -0.19445 3142.5p -0.10160 3182.5p -0.10160
+ 3192.5p 0.00000 3200p 0.00000
+ ) r=0
Va1n s1n vcm dc 0 ac 0.5 180 pwl(
+ 0p -0.00000 32.5p -0.00000 42.5p -0.10160 82.5p -0.10160 92.5p -0.19445 132.5p -0.19445 142.5p -0.27055 182.5p -0.27055
+ 192.5p -0.32336 232.5p -0.32336 242.5p -0.34831 282.5p -0.34831 292.5p -0.34327 332.5p -0.34327 342.5p -0.30867 382.5p -0.30867
+ 392.5p -0.24749 432.5p -0.24749 442.5p -0.16499 482.5p -0.16499 492.5p -0.06828 532.5p -0.06828 542.5p 0.03431 582.5p 0.03431
+ 592.5p 0.13394 632.5p 0.13394 642.5p 0.22204 682.5p 0.22204 692.5p 0.29101 732.5p 0.29101 742.5p 0.33493 782.5p 0.33493
+ 792.5p 0.35000 832.5p 0.35000 842.5p 0.33493 882.5p 0.33493 892.5p 0.29101 932.5p 0.29101 942.5p 0.22204 982.5p 0.22204
+ 992.5p 0.13394 1032.5p 0.13394 1042.5p 0.03431 1082.5p 0.03431 1092.5p -0.06828 1132.5p -0.06828 1142.5p -0.16499 1182.5p -0.16499
+ 1192.5p -0.24749 1232.5p -0.24749 1242.5p -0.30867 1282.5p -0.30867 1292.5p -0.34327 1332.5p -0.34327 1342.5p -0.34831 1382.5p -0.34831
+ 1392.5p -0.32336 1432.5p -0.32336 1442.5p -0.27055 1482.5p -0.27055 1492.5p -0.19445 1532.5p -0.19445 1542.5p -0.10160 1582.5p -0.10160
+ 1592.5p -0.00000 1632.5p -0.00000 1642.5p 0.10160 1682.5p 0.10160 1692.5p 0.19445 1732.5p 0.19445 1742.5p 0.27055 1782.5p 0.27055
+ 1792.5p 0.32336 1832.5p 0.32336 1842.5p 0.34831 1882.5p 0.34831 1892.5p 0.34327 1932.5p 0.34327 1942.5p 0.30867 1982.5p 0.30867
+ 1992.5p 0.24749 2032.5p 0.24749 2042.5p 0.16499 2082.5p 0.16499 2092.5p 0.06828 2132.5p 0.06828 2142.5p -0.03431 2182.5p -0.03431
+ 2192.5p -0.13394 2232.5p -0.13394 2242.5p -0.22204 2282.5p -0.22204 2292.5p -0.29101 2332.5p -0.29101 2342.5p -0.33493 2382.5p -0.33493
+ 2392.5p -0.35000 2432.5p -0.35000 2442.5p -0.33493 2482.5p -0.33493 2492.5p -0.29101 2532.5p -0.29101 2542.5p -0.22204 2582.5p -0.22204
+ 2592.5p -0.13394 2632.5p -0.13394 2642.5p -0.03431 2682.5p -0.03431 2692.5p 0.06828 2732.5p 0.06828 2742.5p 0.16499 2782.5p 0.16499
+ 2792.5p 0.24749 2832.5p 0.24749 2842.5p 0.30867 2882.5p 0.30867 2892.5p 0.34327 2932.5p 0.34327 2942.5p 0.34831 2982.5p 0.34831
+ 2992.5p 0.32336 3032.5p 0.32336 3042.5p 0.27055 3082.5p 0.27055 3092.5p 0.19445 3132.5p 0.19445 3142.5p 0.10160 3182.5p 0.10160
+ 3192.5p -0.00000 3200p -0.00000
+ ) r=0
Va2p s2p vcm pwl(
+ 0p -0.05136 7.5p -0.05136 17.5p 0.05136 57.5p 0.05136 67.5p 0.14964 107.5p 0.14964 117.5p 0.23505 157.5p 0.23505
+ 167.5p 0.30021 207.5p 0.30021 217.5p 0.33951 257.5p 0.33951 267.5p 0.34958 307.5p 0.34958 317.5p 0.32954 357.5p 0.32954
+ 367.5p 0.28112 407.5p 0.28112 417.5p 0.20849 457.5p 0.20849 467.5p 0.11791 507.5p 0.11791 517.5p 0.01717 557.5p 0.01717
+ 567.5p -0.08504 607.5p -0.08504 617.5p -0.17994 657.5p -0.17994 667.5p -0.25933 707.5p -0.25933 717.5p -0.31640 757.5p -0.31640
+ 767.5p -0.34621 807.5p -0.34621 817.5p -0.34621 857.5p -0.34621 867.5p -0.31640 907.5p -0.31640 917.5p -0.25933 957.5p -0.25933
+ 967.5p -0.17994 1007.5p -0.17994 1017.5p -0.08504 1057.5p -0.08504 1067.5p 0.01717 1107.5p 0.01717 1117.5p 0.11791 1157.5p 0.11791
+ 1167.5p 0.20849 1207.5p 0.20849 1217.5p 0.28112 1257.5p 0.28112 1267.5p 0.32954 1307.5p 0.32954 1317.5p 0.34958 1357.5p 0.34958
+ 1367.5p 0.33951 1407.5p 0.33951 1417.5p 0.30021 1457.5p 0.30021 1467.5p 0.23505 1507.5p 0.23505 1517.5p 0.14964 1557.5p 0.14964
+ 1567.5p 0.05136 1607.5p 0.05136 1617.5p -0.05136 1657.5p -0.05136 1667.5p -0.14964 1707.5p -0.14964 1717.5p -0.23505 1757.5p -0.23505
+ 1767.5p -0.30021 1807.5p -0.30021 1817.5p -0.33951 1857.5p -0.33951 1867.5p -0.34958 1907.5p -0.34958 1917.5p -0.32954 1957.5p -0.32954
+ 1967.5p -0.28112 2007.5p -0.28112 2017.5p -0.20849 2057.5p -0.20849 2067.5p -0.11791 2107.5p -0.11791 2117.5p -0.01717 2157.5p -0.01717
+ 2167.5p 0.08504 2207.5p 0.08504 2217.5p 0.17994 2257.5p 0.17994 2267.5p 0.25933 2307.5p 0.25933 2317.5p 0.31640 2357.5p 0.31640
+ 2367.5p 0.34621 2407.5p 0.34621 2417.5p 0.34621 2457.5p 0.34621 2467.5p 0.31640 2507.5p 0.31640 2517.5p 0.25933 2557.5p 0.25933
+ 2567.5p 0.17994 2607.5p 0.17994 2617.5p 0.08504 2657.5p 0.08504 2667.5p -0.01717 2707.5p -0.01717 2717.5p -0.11791 2757.5p -0.11791
+ 2767.5p -0.20849 2807.5p -0.20849 2817.5p -0.28112 2857.5p -0.28112 2867.5p -0.32954 2907.5p -0.32954 2917.5p -0.34958 2957.5p -0.34958
+ 2967.5p -0.33951 3007.5p -0.33951 3017.5p -0.30021 3057.5p -0.30021 3067.5p -0.23505 3107.5p -0.23505 3117.5p -0.14964 3157.5p -0.14964
+ 3167.5p -0.05136 3200p -0.05136
+ ) r=0
Va2n s2n vcm pwl(
+ 0p 0.05136 7.5p 0.05136 17.5p -0.05136 57.5p -0.05136 67.5p -0.14964 107.5p -0.14964 117.5p -0.23505 157.5p -0.23505
+ 167.5p -0.30021 207.5p -0.30021 217.5p -0.33951 257.5p -0.33951 267.5p -0.34958 307.5p -0.34958 317.5p -0.32954 357.5p -0.32954
+ 367.5p -0.28112 407.5p -0.28112 417.5p -0.20849 457.5p -0.20849 467.5p -0.11791 507.5p -0.11791 517.5p -0.01717 557.5p -0.01717
+ 567.5p 0.08504 607.5p 0.08504 617.5p 0.17994 657.5p 0.17994 667.5p 0.25933 707.5p 0.25933 717.5p 0.31640 757.5p 0.31640
+ 767.5p 0.34621 807.5p 0.34621 817.5p 0.34621 857.5p 0.34621 867.5p 0.31640 907.5p 0.31640 917.5p 0.25933 957.5p 0.25933
+ 967.5p 0.17994 1007.5p 0.17994 1017.5p 0.08504 1057.5p 0.08504 1067.5p -0.01717 1107.5p -0.01717 1117.5p -0.11791 1157.5p -0.11791
+ 1167.5p -0.20849 1207.5p -0.20849 1217.5p -0.28112 1257.5p -0.28112 1267.5p -0.32954 1307.5p -0.32954 1317.5p -0.34958 1357.5p -0.34958
+ 1367.5p -0.33951 1407.5p -0.33951 1417.5p -0.30021 1457.5p -0.30021 1467.5p -0.23505 1507.5p -0.23505 1517.5p -0.14964 1557.5p -0.14964
+ 1567.5p -0.05136 1607.5p -0.05136 1617.5p 0.05136 1657.5p 0.05136 1667.5p 0.14964 1707.5p 0.14964 1717.5p 0.23505 1757.5p 0.23505
+ 1767.5p 0.30021 1807.5p 0.30021 1817.5p 0.33951 1857.5p 0.33951 1867.5p 0.34958 1907.5p 0.34958 1917.5p 0.32954 1957.5p 0.32954
+ 1967.5p 0.28112 2007.5p 0.28112 2017.5p 0.20849 2057.5p 0.20849 2067.5p 0.11791 2107.5p 0.11791 2117.5p 0.01717 2157.5p 0.01717
+ 2167.5p -0.08504 2207.5p -0.08504 2217.5p -0.17994 2257.5p -0.17994 2267.5p -0.25933 2307.5p -0.25933 2317.5p -0.31640 2357.5p -0.31640
+ 2367.5p -0.34621 2407.5p -0.34621 2417.5p -0.34621 2457.5p -0.34621 2467.5p -0.31640 2507.5p -0.31640 2517.5p -0.25933 2557.5p -0.25933
+ 2567.5p -0.17994 2607.5p -0.17994 2617.5p -0.08504 2657.5p -0.08504 2667.5p 0.01717 2707.5p 0.01717 2717.5p 0.11791 2757.5p 0.11791
+ 2767.5p 0.20849 2807.5p 0.20849 2817.5p 0.28112 2857.5p 0.28112 2867.5p 0.32954 2907.5p 0.32954 2917.5p 0.34958 2957.5p 0.34958
+ 2967.5p 0.33951 3007.5p 0.33951 3017.5p 0.30021 3057.5p 0.30021 3067.5p 0.23505 3107.5p 0.23505 3117.5p 0.14964 3157.5p 0.14964
+ 3167.5p 0.05136 3200p 0.05136
+ ) r=0
Rs1p s1p in1p 50
Rs1n s1n in1n 50
Rs2p s2p in2p 50
Rs2n s2n in2n 50

* TAS pair
Xtas1 in1p in1n vcm i1p i1n vcc 0 tas
Xtas2 in2p in2n vcm i2p i2n vcc 0 tas

* wires from the TAS to the quad
XW1P i1p 0 cparasitic c=20f
XW1N i1n 0 cparasitic c=20f
XW2P i2p 0 cparasitic c=20f
XW2N i2n 0 cparasitic c=20f

* clock stage-3 stand-in, 50 ohm per side; the DC values hold clkp high for the AC run
Vckp skp 0 dc {vdd-clk_drop} sin({clk_mid} {clk_amp} {fclk})
Vckn skn 0 dc {vdd-clk_drop-2*clk_amp} sin({clk_mid} {-clk_amp} {fclk})
Rckp skp clkp 50
Rckn skn clkn 50
Iefp ef_sinkp 0 15m
Iefn ef_sinkn 0 15m

* core
Xcore clkp clkn clk_selp clk_seln ef_sinkp ef_sinkn i1p i1n i2p i2n vcasc outp outn dump_p dump_n vcc 0 core

* output back termination, line and pad
XRBP outp vcc 0 rsil w=2u l=13u
XRBN outn vcc 0 rsil w=2u l=13u
Rlp outp vcc 50
Rln outn vcc 50
XPP outp 0 cparasitic c=150f
XPN outn 0 cparasitic c=150f

* dummy loads
XRDP dump_p vcc 0 rsil w=4u l=13u
XRDN dump_n vcc 0 rsil w=4u l=13u

.control
set num_threads=1
option reltol=1e-4

* bias levels and currents at rest
* TAS1 starts on a zero sample, so its current is the idle current.
echo "sigpath: operating point"
op
let vcm_v = v(vcm)
let vcmc_v = v(vcmc)
let vcasc_drop = v(vcc) - v(vcasc)
let vcmc_drop = v(vcc) - v(vcmc)
let i_tas_ma = 1000*@q.xtas1.xqp.qnpn13g2[ic]
let i_ef_ma = 1000*(@q.xcore.xqep1.qnpn13g2[ic] + @q.xcore.xqep2.qnpn13g2[ic])
let i_replica_ma = 1000*@q.xbias.xqrr.qnpn13g2[ic]
let ib_pin_v = v(ib_clk)
let ib_clk_ua = 1e6*v(ib_clk)/8k
let vce_vcm_follower = v(xbias.vcm_col) - v(vcm)
let vce_vcmc_follower = v(vcc) - v(vcmc)
let vbc_vcm_follower = v(xbias.rep_top) - v(xbias.vcm_col)
echo "vcm_v = $&vcm_v"
echo "vcmc_v = $&vcmc_v"
echo "vcmc_drop_v = $&vcmc_drop"
echo "vcasc_drop_v = $&vcasc_drop"
echo "i_tas_ma = $&i_tas_ma"
echo "i_ef_ma = $&i_ef_ma"
echo "i_replica_ma = $&i_replica_ma"
echo "ib_pin_v = $&ib_pin_v"
echo "ib_clk_ua = $&ib_clk_ua"
echo "vce_vcm_follower_v = $&vce_vcm_follower"
echo "vce_vcmc_follower_v = $&vce_vcmc_follower"
echo "vbc_vcm_follower_v = $&vbc_vcm_follower"

* path bandwidth with clkp held high
echo "sigpath: small-signal path, clkp held high"
ac dec 40 100meg 200g
let gain = abs(v(outp) - v(outn))
let gain0 = gain[0]
echo "path_gain_lf = $&gain0"
meas ac f3db when gain=0.7071*gain0 fall=1
if f3db > 0
  let f3db_ghz = f3db/1e9
  echo "path_f3db_ghz = $&f3db_ghz"
end

* full-scale tone over three signal periods
echo "sigpath: transient, full-scale 937.5 MHz NRZ tone"
save v(outp) v(outn) v(vcc) i(Vcc) v(vcasc) v(clkp) v(clkn)
save v(i1p) v(i1n) v(i2p) v(i2n) v(in1p) v(in1n) v(in2p) v(in2n)
save v(xtas1.emp) v(xtas1.emn) v(xtas2.emp) v(xtas2.emn) v(dump_p) v(dump_n)
save v(xcore.cas_op) v(xcore.cas_on) v(xcore.cas_dp) v(xcore.cas_dn)
save v(clk_selp) v(clk_seln) v(ef_sinkp) v(ef_sinkn)
save @q.xcore.xqep1.qnpn13g2[ic] @q.xcore.xqep2.qnpn13g2[ic] @q.xcore.xqen1.qnpn13g2[ic] @q.xcore.xqen2.qnpn13g2[ic]
save @q.xtas1.xqp.qnpn13g2[ic] @q.xcore.xq1.qnpn13g2[ic]
tran 0.25p 4.8n 1.6n 1p
linearize

* swing is twice the fundamental amplitude, from a coherent three-period window
let vd = v(outp) - v(outn)
let w1 = 2*pi*937.5e6
let a1 = 2*mean(vd*cos(w1*time))
let b1 = 2*mean(vd*sin(w1*time))
let a3 = 2*mean(vd*cos(3*w1*time))
let b3 = 2*mean(vd*sin(3*w1*time))
let a2 = 2*mean(vd*cos(2*w1*time))
let b2 = 2*mean(vd*sin(2*w1*time))
let fund = sqrt(a1*a1 + b1*b1)
let swing_mvppd = 2000*fund
let hd2_dbc = 20*log10(sqrt(a2*a2 + b2*b2)/fund)
let hd3_dbc = 20*log10(sqrt(a3*a3 + b3*b3)/fund)
let icc_ma = -1000*mean(i(Vcc))
echo "swing_mvppd = $&swing_mvppd"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "icc_ma = $&icc_ma"
let power_mw = icc_ma*v(vcc)[0]
echo "power_mw = $&power_mw"

* clock at the quad bases
let clk_high = vecmax(v(clk_selp))
let clk_peak = (vecmax(v(clk_selp)) - vecmin(v(clk_selp)))/2
let ief = @q.xcore.xqep1.qnpn13g2[ic] + @q.xcore.xqep2.qnpn13g2[ic]
let ief_min_ma = 1000*vecmin(ief)
let ief_max_ma = 1000*vecmax(ief)
let iquad_max_ma = 1000*vecmax(@q.xcore.xq1.qnpn13g2[ic])
let itas_max_ma = 1000*vecmax(@q.xtas1.xqp.qnpn13g2[ic])
let clkp_high = vecmax(v(clkp))
let clkp_peak = (vecmax(v(clkp)) - vecmin(v(clkp)))/2
let clkp_high_drop = v(vcc)[0] - clkp_high
echo "clkp_high_drop_v = $&clkp_high_drop"
echo "clkp_peak_v = $&clkp_peak"
echo "clk_high_v = $&clk_high"
echo "clk_peak_v = $&clk_peak"
echo "ef_current_min_ma = $&ief_min_ma"
echo "ef_current_max_ma = $&ief_max_ma"
echo "quad_current_max_ma = $&iquad_max_ma"
echo "tas_current_max_ma = $&itas_max_ma"

* TAS junctions, always conducting
let t1 = vecmax(v(i1p) - v(xtas1.emp))
let t2 = vecmax(v(i1n) - v(xtas1.emn))
let t3 = vecmax(v(i2p) - v(xtas2.emp))
let t4 = vecmax(v(i2n) - v(xtas2.emn))
compose tas_vce values $&t1 $&t2 $&t3 $&t4
let tas_vce_max = vecmax(tas_vce)
let f1 = vecmax(v(in1p) - v(i1p))
let f2 = vecmax(v(in1n) - v(i1n))
let f3 = vecmax(v(in2p) - v(i2p))
let f4 = vecmax(v(in2n) - v(i2n))
compose tas_vbc values $&f1 $&f2 $&f3 $&f4
let tas_vbc_max = vecmax(tas_vbc)
let tas_vce_min = vecmin(v(i1p) - v(xtas1.emp))
echo "tas_vce_max_v = $&tas_vce_max"
echo "tas_vce_min_v = $&tas_vce_min"
echo "tas_vbc_max_v = $&tas_vbc_max"

* quad junctions, split by the phase that drives each device
let selp_high = v(clk_selp) gt v(clk_seln)
let seln_high = 1 - selp_high
let q1 = v(xcore.cas_op) - v(i1p)
let q2 = v(xcore.cas_dp) - v(i1p)
let q3 = v(xcore.cas_on) - v(i1n)
let q4 = v(xcore.cas_dn) - v(i1n)
let q5 = v(xcore.cas_op) - v(i2p)
let q6 = v(xcore.cas_dp) - v(i2p)
let q7 = v(xcore.cas_on) - v(i2n)
let q8 = v(xcore.cas_dn) - v(i2n)
let k1 = vecmax(q1*selp_high)
let k3 = vecmax(q3*selp_high)
let k6 = vecmax(q6*selp_high)
let k8 = vecmax(q8*selp_high)
let k2 = vecmax(q2*seln_high)
let k4 = vecmax(q4*seln_high)
let k5 = vecmax(q5*seln_high)
let k7 = vecmax(q7*seln_high)
compose quad_on values $&k1 $&k2 $&k3 $&k4 $&k5 $&k6 $&k7 $&k8
let quad_vce_on_max = vecmax(quad_on)
let m1 = vecmax(q1*seln_high)
let m3 = vecmax(q3*seln_high)
let m6 = vecmax(q6*seln_high)
let m8 = vecmax(q8*seln_high)
let m2 = vecmax(q2*selp_high)
let m4 = vecmax(q4*selp_high)
let m5 = vecmax(q5*selp_high)
let m7 = vecmax(q7*selp_high)
compose quad_off values $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8
let quad_vce_off_max = vecmax(quad_off)
let r1 = vecmax(v(clk_selp) - v(xcore.cas_op))
let r2 = vecmax(v(clk_seln) - v(xcore.cas_dp))
let r3 = vecmax(v(clk_selp) - v(xcore.cas_on))
let r4 = vecmax(v(clk_seln) - v(xcore.cas_dn))
let r5 = vecmax(v(clk_seln) - v(xcore.cas_op))
let r6 = vecmax(v(clk_selp) - v(xcore.cas_dp))
let r7 = vecmax(v(clk_seln) - v(xcore.cas_on))
let r8 = vecmax(v(clk_selp) - v(xcore.cas_dn))
compose quad_vbc values $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&r8
let quad_vbc_max = vecmax(quad_vbc)
echo "quad_vce_on_max_v = $&quad_vce_on_max"
echo "quad_vce_off_max_v = $&quad_vce_off_max"
echo "quad_vbc_max_v = $&quad_vbc_max"

* cascode junctions
let c1 = vecmax(v(outp) - v(xcore.cas_op))
let c2 = vecmax(v(outn) - v(xcore.cas_on))
let c3 = vecmax(v(dump_p) - v(xcore.cas_dp))
let c4 = vecmax(v(dump_n) - v(xcore.cas_dn))
compose cbs_vce values $&c1 $&c2 $&c3 $&c4
let cbs_vce_max = vecmax(cbs_vce)
let d1 = vecmax(v(vcasc) - v(outp))
let d2 = vecmax(v(vcasc) - v(outn))
let d3 = vecmax(v(vcasc) - v(dump_p))
let d4 = vecmax(v(vcasc) - v(dump_n))
compose cbs_vbc values $&d1 $&d2 $&d3 $&d4
let cbs_vbc_max = vecmax(cbs_vbc)
let o1 = vecmin(v(outp))
let o2 = vecmin(v(outn))
compose out_low values $&o1 $&o2
let out_min = vecmin(out_low)
echo "cbs_vce_max_v = $&cbs_vce_max"
echo "cbs_vbc_max_v = $&cbs_vbc_max"
echo "out_min_v = $&out_min"

* final follower junctions
let e1 = vecmax(v(vcc) - v(ef_sinkp))
let e2 = vecmax(v(vcc) - v(ef_sinkn))
compose ef_vce values $&e1 $&e2
let ef_vce_max = vecmax(ef_vce)
let g1 = vecmax(v(clkp) - v(vcc))
let g2 = vecmax(v(clkn) - v(vcc))
compose ef_vbc values $&g1 $&g2
let ef_vbc_max = vecmax(ef_vbc)
echo "ef_vce_max_v = $&ef_vce_max"
echo "ef_vbc_max_v = $&ef_vbc_max"
.endc
.end
