limiter and level shifter small-signal response
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vtia=0.44

* supplies, one source a block
vlim vdda_lim 0 {vdd}
vdcl vdda_dcl 0 {vdd}
vbias vdda_bias 0 {vdd}
vdig vddd 0 {vdd}

* bias stand-in
iblim vdda_bias ib_lim pulse(20u 0 300n 1n 1n 10u 20u)
ibdcl vdda_bias ib_dcl pulse(20u 0 300n 1n 1n 10u 20u)

* control from kit cells, power-down from 300 ns for the transient only
vpdn pdn_in 0 pulse(0 {vdd} 300n 100p 100p 10u 20u)
xpdn pdn pdn_in vddd 0 sg13g2_buf_1
xpdnb pdn_b pdn_in vddd 0 sg13g2_inv_1
vrst rst_in 0 0
xrst pk_rst rst_in vddd 0 sg13g2_buf_1
xrstb pk_rst_b rst_in vddd 0 sg13g2_inv_1

* tia stand-in, 400 ohm output resistance, tia_out near 0.6 V with the divider current
vto to_src 0 {vtia} ac 1
rto to_src tia_out 400
vtr tr_src 0 {vtia}
rtr tr_src tia_ref 400

xdcl vdda_dcl 0 pdn pdn_b pk_rst pk_rst_b ib_dcl tia_out tia_ref ls_p ls_n outp outn rbus rbus amebrx_dcl
xlim vdda_lim 0 pdn pdn_b ib_lim ls_p ls_n outp outn amebrx_lim

* slicer stand-in, one 35 um2 input device a side
xslp vdda_bias outp slt 0 sg13_lv_nmos w=35u l=1u ng=4
xsln vdda_bias outn slt 0 sg13_lv_nmos w=35u l=1u ng=4
islt slt 0 100u

.control
set num_threads=1
save v(to_src) v(tia_out) v(tia_ref) v(ls_p) v(ls_n) v(outp) v(outn) v(xlim.s1p) v(xlim.s1n) v(xlim.s2p) v(xlim.s2n)
+ v(xdcl.vpk_p) v(xdcl.vpk_n) v(xdcl.vrst) v(xlim.t1) v(xlim.t2) v(xlim.t3) v(xdcl.aft)
+ i(vlim) i(vdcl)
op
echo "tia_out_v = $&v(tia_out)"
echo "ls_p_v = $&v(ls_p)"
echo "ls_n_v = $&v(ls_n)"
echo "s1_v = $&v(xlim.s1p)"
echo "s2_v = $&v(xlim.s2p)"
echo "outp_v = $&v(outp)"
echo "outn_v = $&v(outn)"
echo "vpk_p_v = $&v(xdcl.vpk_p)"
echo "vpk_n_v = $&v(xdcl.vpk_n)"
echo "vrst_v = $&v(xdcl.vrst)"
echo "tail1_v = $&v(xlim.t1)"
echo "tail2_v = $&v(xlim.t2)"
echo "tail3_v = $&v(xlim.t3)"
echo "af_tail_v = $&v(xdcl.aft)"
let ilim = -i(vlim)*1e3
let idcl = -i(vdcl)*1e3
echo "lim_idd_ma = $&ilim"
echo "dcl_idd_ma = $&idcl"

ac dec 40 1e6 20e9
let din = v(ls_p) - v(ls_n)
let d1 = v(xlim.s1p) - v(xlim.s1n)
let d2 = v(xlim.s2p) - v(xlim.s2n)
let d3 = v(outp) - v(outn)
let g1 = mag(d1/din)
let g2 = mag(d2/d1)
let g3 = mag(d3/d2)
let gall = mag(d3/din)
let n1 = g1/g1[0]
let n2 = g2/g2[0]
let n3 = g3/g3[0]
let nall = gall/gall[0]
meas ac stage1_bw when n1=0.7071 fall=1
meas ac stage2_bw when n2=0.7071 fall=1
meas ac stage3_bw when n3=0.7071 fall=1
meas ac lim_bw when nall=0.7071 fall=1
let stage1_bw_mhz = stage1_bw/1e6
let stage2_bw_mhz = stage2_bw/1e6
let stage3_bw_mhz = stage3_bw/1e6
let lim_bw_mhz = lim_bw/1e6
let stage1_gain = g1[0]
let stage2_gain = g2[0]
let stage3_gain = g3[0]
let lim_gain_db = 20*log10(gall[0])
let tls = mag(v(ls_p)/v(to_src))
meas ac tls_ref find tls at=100e6
let nls = tls/tls_ref
meas ac ls_bw when nls=0.7071 fall=1
let ls_bw_mhz = ls_bw/1e6
let p_post_mhz = 1/(1/stage1_bw_mhz + 1/stage2_bw_mhz + 1/stage3_bw_mhz + 1/ls_bw_mhz)
echo "stage1_gain = $&stage1_gain"
echo "stage2_gain = $&stage2_gain"
echo "stage3_gain = $&stage3_gain"
echo "stage1_bw_mhz = $&stage1_bw_mhz"
echo "stage2_bw_mhz = $&stage2_bw_mhz"
echo "stage3_bw_mhz = $&stage3_bw_mhz"
echo "lim_gain_db = $&lim_gain_db"
echo "lim_bw_mhz = $&lim_bw_mhz"
echo "ls_bw_mhz = $&ls_bw_mhz"
echo "p_post_mhz = $&p_post_mhz"

* idle and power-down current, power-down from 300 ns
tran 1n 3u
meas tran idle_lim avg i(vlim) from=200n to=290n
meas tran idle_dcl avg i(vdcl) from=200n to=290n
meas tran pdn_lim avg i(vlim) from=2.8u to=3u
meas tran pdn_dcl avg i(vdcl) from=2.8u to=3u
let lim_idle_ma = -idle_lim*1e3
let dcl_idle_ma = -idle_dcl*1e3
let lim_pdn_ua = -pdn_lim*1e6
let dcl_pdn_ua = -pdn_dcl*1e6
echo "lim_idle_ma = $&lim_idle_ma"
echo "dcl_idle_ma = $&dcl_idle_ma"
echo "lim_pdn_ua = $&lim_pdn_ua"
echo "dcl_pdn_ua = $&dcl_pdn_ua"
.endc
.end
