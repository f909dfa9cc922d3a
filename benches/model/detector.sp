amebrx model parameters, peak detector follower and discharge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

cpd pd 0 3.5p
idark 0 pd 10n

* limiter held at a high output on the p side, loop open
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n lim_inp lim_inn amebrx_core
cdout dout 0 50f
vdiff diff 0 dc -0.3
binp lim_inp 0 v = 0.5*(v(ls_p) + v(ls_n)) + 0.5*v(diff)
binn lim_inn 0 v = 0.5*(v(ls_p) + v(ls_n)) - 0.5*v(diff)
vpdn pdn 0 0
vrst pk_rst 0 0
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* held peak forced, so the source takes the follower's current less the discharge
vforce xrx.xdcl.vpk_p 0 dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the follower at the limited level
op
let gate = v(xrx.lim_outp)
echo "gate_high_v = $&gate"
let top = gate + 0.05
let bottom = gate - 0.9
dc vforce $&bottom $&top 0.002
let follower_v = v(xrx.lim_outp) - v(xrx.xdcl.vpk_p)
let net_a = i(vforce)
let vpk = v(xrx.xdcl.vpk_p)
wrdata detector_high.txt follower_v net_a vpk

* and at the level of a 1010 burst's peaks
alter vdiff dc = -0.0045
op
let gate = v(xrx.lim_outp)
echo "gate_mid_v = $&gate"
let top = gate + 0.05
let bottom = gate - 0.9
dc vforce $&bottom $&top 0.002
let follower_v = v(xrx.lim_outp) - v(xrx.xdcl.vpk_p)
let net_a = i(vforce)
let vpk = v(xrx.xdcl.vpk_p)
wrdata detector_mid.txt follower_v net_a vpk
.endc
.end
