amebrx model parameters, limiter, detectors and A_f with the loop open
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

cpd pd 0 3.5p
idark 0 pd 10n

* The limiter is driven at the level shifter's common mode, so A_f moves ls_p - ls_n
* without closing the loop. A second limiter loads the level shifter as the first would.
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n lim_inp lim_inn amebrx_core
cdout dout 0 50f
vdiff diff 0 dc 0
binp lim_inp 0 v = 0.5*(v(ls_p) + v(ls_n)) + 0.5*v(diff)
binn lim_inn 0 v = 0.5*(v(ls_p) + v(ls_n)) - 0.5*v(diff)
xbias_load vdda vssa 0 vdda 0 ib_tia_load ib_lim_load ib_dcl_load ib_slc_load ib_dac_load bias_pg_load bias_z_load amebrx_bias
xlim_load vdda vssa 0 vdda ib_lim_load ls_p ls_n load_p load_n amebrx_lim
vpdn pdn 0 0
vrst pk_rst 0 0
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* ac current into one detector
ipk 0 xrx.xdcl.vpk_p dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* limiting and held peaks over the input range
dc vdiff -0.3 0.3 0.0005
let stage1 = v(xrx.xlim.s1p) - v(xrx.xlim.s1n)
let stage2 = v(xrx.xlim.s2p) - v(xrx.xlim.s2n)
let lim_diff = v(xrx.lim_outp) - v(xrx.lim_outn)
let vpk_diff = v(xrx.xdcl.vpk_p) - v(xrx.xdcl.vpk_n)
let ls_diff = v(ls_p) - v(ls_n)
wrdata limiter_dc.txt stage1 stage2 lim_diff vpk_diff ls_diff v(xrx.lim_outp) v(xrx.xdcl.vpk_p)

* detector node and A_f at the balanced point
op
alter @ipk[acmag] = 1
ac dec 20 1meg 20g
let z_pk = abs(v(xrx.xdcl.vpk_p))
let c_at = -1
meas ac c_at find z_pk at=5meg
let peak_c = 1/(2*pi*5e6*c_at)
echo "peak_c_meas_f = $&peak_c"
* the other detector follows through A_f's gates and tail
let follow = abs(v(xrx.xdcl.vpk_n) / v(xrx.xdcl.vpk_p))
let k_at = -1
meas ac k_at find follow at=5meg
echo "peak_follow = $&k_at"
let af = db((v(ls_p) - v(ls_n)) / v(xrx.xdcl.vpk_p))
let af_low = -1000
meas ac af_low find af at=1meg
let af_edge = af_low - 3
let af_bw = -1
meas ac af_bw when af=af_edge fall=1
if af_bw > 0
  echo "af_bw_hz = $&af_bw"
end
.endc
.end
