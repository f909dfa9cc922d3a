amebrx offset loop release, transistors
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode, the burst's levels as a 1010 from the release of the detectors
cpd pd 0 3.5p
idark 0 pd 10n
ioff 0 pd pwl(0 0 300n 0 300.2n 20u)
ilight 0 pd pulse(0 30u 300n 200p 200p 3.8n 8n)

* channel at a forced code, test offset in series with the limiter's negative input
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p lim_inn amebrx_core
voffset lim_inn ls_n dc 20m
cdout dout 0 50f
vpdn pdn 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vrst pk_rst 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vc4 c4 0 {vdd}
vc3 c3 0 {vdd}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

.save v(ls_p) v(ls_n) v(xrx.lim_outp) v(xrx.lim_outn) v(xrx.xdcl.vpk_p) v(xrx.xdcl.vpk_n) v(dout) v(xrx.tia_out) v(xrx.tia_ref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 800 ns after the release, as RECORD_NS in benches/model.py
tran 100p 1100n
wrdata release.txt v(ls_p) v(ls_n) v(xrx.lim_outp) v(xrx.lim_outn) v(xrx.xdcl.vpk_p) v(xrx.xdcl.vpk_n) v(dout) v(xrx.tia_out) v(xrx.tia_ref)
.endc
.end
