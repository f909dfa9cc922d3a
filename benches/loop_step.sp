amebrx offset loop step testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode with a 1010 pattern of 0 to 30 uA from the release of the detectors
cpd pd 0 3.5p
idark 0 pd 10n
ilight 0 pd pulse(0 30u 300n 200p 200p 3.8n 8n)

* Code 20 sinks 15.75 uA more from the signal side, which puts the threshold near
* the middle of the pattern, so both detectors keep charging before and after the step.
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p lim_inn amebrx_core
cdout dout 0 50f
vpdn pdn 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vrst pk_rst 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 {vdd}
vc1 c1 0 0
vc0 c0 0 0

* the specification's test offset, stepped once the loop has settled
voffset lim_inn ls_n pwl(0 0 800n 0 800.2n 20m)

.save v(ls_p) v(ls_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 1600n
wrdata loop_step.txt v(ls_p) v(ls_n)
.endc
.end
