amebrx longest run of equal bits testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice
.param run_bits=8
.csparam run_bits={run_bits}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode
* The burst's 20 uA off level and 30 uA amplitude, a 1010 from one clock after acquire
* until ready, then runs of run_bits ones and run_bits zeros.
cpd pd 0 3.5p
idark 0 pd 10n
ioff 0 pd pwl(0 0 616n 0 616.2n 20u)
i1010 0 pd pulse(0 30u 616n 200p 200p 3.8n 8n 42)
irun 0 pd pulse(0 30u 952n 200p 200p {run_bits*4n-0.2n} {run_bits*8n})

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

.save v(en) v(acquire) v(ready) v(dout) v(ls_p) v(ls_n)

* two runs of each level after ready
.tran 100p {962n + 16n*run_bits}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata run_length.txt v(en) v(acquire) v(ready) v(dout) v(ls_p) v(ls_n)
echo $&run_bits > run_bits.txt
.endc
.end
