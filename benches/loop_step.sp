amebrx offset loop step testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

* the large step first, then alterparam sets the small one
.param light=30u code=20 offset=20m step_at=800n

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode with a 1010 pattern of 0 to light from the release of the detectors
cpd pd 0 3.5p
idark 0 pd 10n
ilight 0 pd pulse(0 {light} 300n 200p 200p 3.8n 8n)

* A code above 15 sinks 2 code - 31 DAC units more from the signal side. Code 20 puts
* the threshold near the middle of the 30 uA pattern and code 16 near that of the 4 uA
* one, so both detectors keep charging before and after the step.
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p lim_inn amebrx_core
cdout dout 0 50f
vpdn pdn 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vrst pk_rst 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vc4 c4 0 {vdd*floor(code/16)}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}

* The specification's test offset, stepped 500 ns after the release, once the loop
* has settled. A step 300 ns after the release settled 8 ns sooner at tt.
voffset lim_inn ls_n pwl(0 0 {step_at} 0 {step_at + 0.2n} {offset})

.save v(ls_p) v(ls_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The figures are means over whole periods. The deck runs at the configuration's
* reltol of 1e-4: at 1e-3 its time step collapsed at ff, 1.32 V, 85 C, wcs.

* 20 mV with the 30 uA 1010, which overdrives the limiter. The final level is the
* mean of the last four periods, and the large step at ss_hot needs the whole 800 ns.
tran 100p 1600n
wrdata loop_step.txt v(ls_p) v(ls_n)

* 2 mV with the 4 uA 1010, the small-signal response, which at ss_hot is within 0.1%
* of its final level 480 ns after the step
alterparam light=4u
alterparam code=16
alterparam offset=2m
reset
tran 100p 1280n
wrdata loop_step_small.txt v(ls_p) v(ls_n)
.endc
.end
