amebrx off level and amplitude testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice
.param off_ua=20 amp_ua=30
.csparam off_ua={off_ua}
.csparam amp_ua={amp_ua}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode
* The burst's light with its levels as parameters: the off level steps on where the burst's
* light starts, and gbits adds amp_ua for every one of the same PRBS7 bits.
cpd pd 0 3.5p
idark 0 pd 10n
ioff 0 pd pwl(0 0 616n 0 616.2n {off_ua*1u})
.include $ROOT/benches/off_level_bits.inc
gbits 0 pd bits 0 {amp_ua*1u}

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

.save v(en) v(acquire) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4)
.save v(ls_p) v(ls_n) v(xrx.lim_outp) v(xrx.lim_outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 1478n
wrdata off_level.txt v(en) v(acquire) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4) v(ls_p) v(ls_n) v(xrx.lim_outp) v(xrx.lim_outn)
echo $&off_ua $&amp_ua > levels.txt
.endc
.end
