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

* ac currents into the follower's source and gate
ifs 0 xrx.xdcl.fsp dc 0 ac 0
igate 0 xrx.lim_outp dc 0 ac 0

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

* source node capacitance and its share to the gate, over the follower's current
* at 1 GHz, where R_pk cuts the node off from C_pk
setplot op2
let level = gate - 0.1
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source0_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source0_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source0_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.15
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source1_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source1_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source1_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.2
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source2_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source2_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source2_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.24
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source3_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source3_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source3_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.27
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source4_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source4_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source4_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.3
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source5_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source5_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source5_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.33
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source6_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source6_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source6_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.36
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source7_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source7_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source7_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.42
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source8_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source8_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source8_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.5
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source9_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source9_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source9_gate_share = $&share"
alter @igate[acmag] = 0
setplot op2
let level = gate - 0.6
alter vforce dc = $&level
op
let net_a = i(vforce)
echo "source10_net_a = $&net_a"
alter @ifs[acmag] = 1
ac lin 1 1g 1g
let total = 1/(2*pi*1e9*abs(v(xrx.xdcl.fsp)))
echo "source10_c_f = $&total"
alter @ifs[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1g 1g
let share = abs(v(xrx.xdcl.fsp)/v(xrx.lim_outp))
echo "source10_gate_share = $&share"
alter @igate[acmag] = 0
.endc
.end
