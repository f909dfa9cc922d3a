amebrx model parameters, power-down current and start-up
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

cpd pd 0 3.5p
idark 0 pd 10n

xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p ls_n amebrx_core
cdout dout 0 50f
vpdn pdn 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vrst pk_rst 0 {vdd}
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 600n
let idd = -i(vvdda) - i(vvddd)
let cm = (v(xrx.lim_outp) + v(xrx.lim_outn))/2
wrdata power.txt idd cm
.endc
.end
