amebrx burst testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode
cpd pd 0 3.5p
idark 0 pd 10n
.include $ROOT/benches/burst_light.inc

* channel, with the test offset in series with the limiter's negative input
xrx vdda vssa vddd vssd pd dout pdn pk_rst code4 code3 code2 code1 code0 ls_p ls_n ls_p lim_inn amebrx_core
voffset lim_inn ls_n dc 20m
cdout dout 0 50f

* sequencer inputs
vclk clk 0 pulse(0 {vdd} 8n 100p 100p 7.9n 16n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 50n 0 50.1n {vdd})
vforce trim_force 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
.include $ROOT/benches/sequencer.inc

.save v(en) v(acquire) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4) i(vvdda) i(vvddd)
.save v(xrx.tia_out) v(xrx.tia_ref) v(ls_p) v(ls_n) v(xrx.lim_outp) v(xrx.lim_outn)

.control
set num_threads=1
* ngspice's default trtol of 7, as in dcd
set xtrtol=7
set wr_singlescale
set wr_vecnames

* Steps of up to 400 ps, which the bit errors, wake-up time, power and code do not
* notice. The DCD testbenches keep 100 ps, because with both this limit and trtol 7
* the duty error at tt fell from 0.31% to 0.19%.
tran 100p 1478n 0 400p
wrdata burst.txt v(en) v(acquire) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4) i(vvdda) i(vvddd)
wrdata burst_analog.txt v(xrx.tia_out) v(xrx.tia_ref) v(ls_p) v(ls_n) v(xrx.lim_outp) v(xrx.lim_outn)
.endc
.end
