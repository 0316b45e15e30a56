* core  selector quad, cascodes and final clock followers
.subckt core clkp clkn clk_selp clk_seln ef_sinkp ef_sinkn i1p i1n i2p i2n vcasc outp outn dump_p dump_n vcc gnd

* final emitter followers
* Every device of the core is a separate Nx=1 instance, because the kit draws one area
* spread per instance whatever its Nx. Twenty-four per side carry 15 mA. Their offset
* moves the detector null against the crossing null, and most of it is the ohmic drop of
* the charging current, so halving the current per instance halves it.
XQEP01 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ 0.63 mA of 15 mA, about 1 mA at the charging peak
XQEP02 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP03 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP04 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP05 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP06 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP07 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP08 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP09 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP10 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP11 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP12 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP13 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP14 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP15 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP16 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP17 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP18 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP19 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP20 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP21 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP22 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP23 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEP24 vcc clkp ef_sinkp gnd npn13G2 Nx=1  $ same
XQEN01 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN02 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN03 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN04 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN05 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN06 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN07 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN08 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN09 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN10 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN11 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN12 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN13 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN14 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN15 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN16 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN17 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN18 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN19 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN20 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN21 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN22 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN23 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same
XQEN24 vcc clkn ef_sinkn gnd npn13G2 Nx=1  $ same

* clock taps
* The small series resistance damps the follower against the capacitive quad load.
XRKP ef_sinkp clk_selp gnd rsil w=4u l=1u  $ about 4 ohm
XRKN ef_sinkn clk_seln gnd rsil w=4u l=1u  $ same

* selector quad, TAS1 to the output while clk_selp is high
XQ1A cas_op clk_selp i1p gnd npn13G2 Nx=1  $ 1.8 mA peak of 14.3 mA, eight draws per switch
XQ1B cas_op clk_selp i1p gnd npn13G2 Nx=1  $ same
XQ1C cas_op clk_selp i1p gnd npn13G2 Nx=1  $ same
XQ1D cas_op clk_selp i1p gnd npn13G2 Nx=1  $ same
XQ1E cas_op clk_selp i1p gnd npn13G2 Nx=1  $ same
XQ1F cas_op clk_selp i1p gnd npn13G2 Nx=1  $ same
XQ1G cas_op clk_selp i1p gnd npn13G2 Nx=1  $ same
XQ1H cas_op clk_selp i1p gnd npn13G2 Nx=1  $ same
XQ2A cas_dp clk_seln i1p gnd npn13G2 Nx=1  $ same
XQ2B cas_dp clk_seln i1p gnd npn13G2 Nx=1  $ same
XQ2C cas_dp clk_seln i1p gnd npn13G2 Nx=1  $ same
XQ2D cas_dp clk_seln i1p gnd npn13G2 Nx=1  $ same
XQ2E cas_dp clk_seln i1p gnd npn13G2 Nx=1  $ same
XQ2F cas_dp clk_seln i1p gnd npn13G2 Nx=1  $ same
XQ2G cas_dp clk_seln i1p gnd npn13G2 Nx=1  $ same
XQ2H cas_dp clk_seln i1p gnd npn13G2 Nx=1  $ same
XQ3A cas_on clk_selp i1n gnd npn13G2 Nx=1  $ same
XQ3B cas_on clk_selp i1n gnd npn13G2 Nx=1  $ same
XQ3C cas_on clk_selp i1n gnd npn13G2 Nx=1  $ same
XQ3D cas_on clk_selp i1n gnd npn13G2 Nx=1  $ same
XQ3E cas_on clk_selp i1n gnd npn13G2 Nx=1  $ same
XQ3F cas_on clk_selp i1n gnd npn13G2 Nx=1  $ same
XQ3G cas_on clk_selp i1n gnd npn13G2 Nx=1  $ same
XQ3H cas_on clk_selp i1n gnd npn13G2 Nx=1  $ same
XQ4A cas_dn clk_seln i1n gnd npn13G2 Nx=1  $ same
XQ4B cas_dn clk_seln i1n gnd npn13G2 Nx=1  $ same
XQ4C cas_dn clk_seln i1n gnd npn13G2 Nx=1  $ same
XQ4D cas_dn clk_seln i1n gnd npn13G2 Nx=1  $ same
XQ4E cas_dn clk_seln i1n gnd npn13G2 Nx=1  $ same
XQ4F cas_dn clk_seln i1n gnd npn13G2 Nx=1  $ same
XQ4G cas_dn clk_seln i1n gnd npn13G2 Nx=1  $ same
XQ4H cas_dn clk_seln i1n gnd npn13G2 Nx=1  $ same

* selector quad, TAS2 to the output while clk_seln is high
XQ5A cas_op clk_seln i2p gnd npn13G2 Nx=1  $ same
XQ5B cas_op clk_seln i2p gnd npn13G2 Nx=1  $ same
XQ5C cas_op clk_seln i2p gnd npn13G2 Nx=1  $ same
XQ5D cas_op clk_seln i2p gnd npn13G2 Nx=1  $ same
XQ5E cas_op clk_seln i2p gnd npn13G2 Nx=1  $ same
XQ5F cas_op clk_seln i2p gnd npn13G2 Nx=1  $ same
XQ5G cas_op clk_seln i2p gnd npn13G2 Nx=1  $ same
XQ5H cas_op clk_seln i2p gnd npn13G2 Nx=1  $ same
XQ6A cas_dp clk_selp i2p gnd npn13G2 Nx=1  $ same
XQ6B cas_dp clk_selp i2p gnd npn13G2 Nx=1  $ same
XQ6C cas_dp clk_selp i2p gnd npn13G2 Nx=1  $ same
XQ6D cas_dp clk_selp i2p gnd npn13G2 Nx=1  $ same
XQ6E cas_dp clk_selp i2p gnd npn13G2 Nx=1  $ same
XQ6F cas_dp clk_selp i2p gnd npn13G2 Nx=1  $ same
XQ6G cas_dp clk_selp i2p gnd npn13G2 Nx=1  $ same
XQ6H cas_dp clk_selp i2p gnd npn13G2 Nx=1  $ same
XQ7A cas_on clk_seln i2n gnd npn13G2 Nx=1  $ same
XQ7B cas_on clk_seln i2n gnd npn13G2 Nx=1  $ same
XQ7C cas_on clk_seln i2n gnd npn13G2 Nx=1  $ same
XQ7D cas_on clk_seln i2n gnd npn13G2 Nx=1  $ same
XQ7E cas_on clk_seln i2n gnd npn13G2 Nx=1  $ same
XQ7F cas_on clk_seln i2n gnd npn13G2 Nx=1  $ same
XQ7G cas_on clk_seln i2n gnd npn13G2 Nx=1  $ same
XQ7H cas_on clk_seln i2n gnd npn13G2 Nx=1  $ same
XQ8A cas_dn clk_selp i2n gnd npn13G2 Nx=1  $ same
XQ8B cas_dn clk_selp i2n gnd npn13G2 Nx=1  $ same
XQ8C cas_dn clk_selp i2n gnd npn13G2 Nx=1  $ same
XQ8D cas_dn clk_selp i2n gnd npn13G2 Nx=1  $ same
XQ8E cas_dn clk_selp i2n gnd npn13G2 Nx=1  $ same
XQ8F cas_dn clk_selp i2n gnd npn13G2 Nx=1  $ same
XQ8G cas_dn clk_selp i2n gnd npn13G2 Nx=1  $ same
XQ8H cas_dn clk_selp i2n gnd npn13G2 Nx=1  $ same

* output common-base pair
XQOPA outp vcasc cas_op gnd npn13G2 Nx=1  $ 1.8 mA peak of 14.3 mA
XQOPB outp vcasc cas_op gnd npn13G2 Nx=1  $ same
XQOPC outp vcasc cas_op gnd npn13G2 Nx=1  $ same
XQOPD outp vcasc cas_op gnd npn13G2 Nx=1  $ same
XQOPE outp vcasc cas_op gnd npn13G2 Nx=1  $ same
XQOPF outp vcasc cas_op gnd npn13G2 Nx=1  $ same
XQOPG outp vcasc cas_op gnd npn13G2 Nx=1  $ same
XQOPH outp vcasc cas_op gnd npn13G2 Nx=1  $ same
XQONA outn vcasc cas_on gnd npn13G2 Nx=1  $ same
XQONB outn vcasc cas_on gnd npn13G2 Nx=1  $ same
XQONC outn vcasc cas_on gnd npn13G2 Nx=1  $ same
XQOND outn vcasc cas_on gnd npn13G2 Nx=1  $ same
XQONE outn vcasc cas_on gnd npn13G2 Nx=1  $ same
XQONF outn vcasc cas_on gnd npn13G2 Nx=1  $ same
XQONG outn vcasc cas_on gnd npn13G2 Nx=1  $ same
XQONH outn vcasc cas_on gnd npn13G2 Nx=1  $ same

* dummy common-base pair
XQDPA dump_p vcasc cas_dp gnd npn13G2 Nx=1  $ matches the output pair
XQDPB dump_p vcasc cas_dp gnd npn13G2 Nx=1  $ same
XQDPC dump_p vcasc cas_dp gnd npn13G2 Nx=1  $ same
XQDPD dump_p vcasc cas_dp gnd npn13G2 Nx=1  $ same
XQDPE dump_p vcasc cas_dp gnd npn13G2 Nx=1  $ same
XQDPF dump_p vcasc cas_dp gnd npn13G2 Nx=1  $ same
XQDPG dump_p vcasc cas_dp gnd npn13G2 Nx=1  $ same
XQDPH dump_p vcasc cas_dp gnd npn13G2 Nx=1  $ same
XQDNA dump_n vcasc cas_dn gnd npn13G2 Nx=1  $ same
XQDNB dump_n vcasc cas_dn gnd npn13G2 Nx=1  $ same
XQDNC dump_n vcasc cas_dn gnd npn13G2 Nx=1  $ same
XQDND dump_n vcasc cas_dn gnd npn13G2 Nx=1  $ same
XQDNE dump_n vcasc cas_dn gnd npn13G2 Nx=1  $ same
XQDNF dump_n vcasc cas_dn gnd npn13G2 Nx=1  $ same
XQDNG dump_n vcasc cas_dn gnd npn13G2 Nx=1  $ same
XQDNH dump_n vcasc cas_dn gnd npn13G2 Nx=1  $ same

.ends core
