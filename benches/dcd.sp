amebrx duty-cycle distortion testbench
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
.include $ROOT/benches/dcd_light.inc

* channel
xrx vdda vssa vddd vssd pd dout pdn pk_rst code4 code3 code2 code1 code0 amebrx
cdout dout 0 50f

* sequencer inputs
vclk clk 0 pulse(0 {vdd} 8n 100p 100p 7.9n 16n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
* a trim_force wake at code 16 after the trimmed one, en low for one clock edge
ven en 0 pwl(0 0 50n 0 50.1n {vdd} 1040n {vdd} 1040.1n 0 1056n 0 1056.1n {vdd})
vforce trim_force 0 pwl(0 0 1040n 0 1040.1n {vdd})
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
.include $ROOT/benches/sequencer.inc

.save v(en) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole deck because of the sequencer's A devices.
* The analog part keeps ngspice's default of 7, as the decks without a sequencer do.
* Against a run with a 50 ps step limit this is about as accurate as trtol 1, and
* about a quarter faster.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* the second arm ends 80 ns after its ready, and its eighth period ends by 66 ns at every corner
tran 100p 1800n
wrdata dcd.txt v(en) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
