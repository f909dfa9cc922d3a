amebrx duty-cycle distortion testbench with forced trim codes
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
.include $ROOT/benches/dcd_forced_light.inc

* channel
xrx vdda vssa vddd vssd pd dout pdn pk_rst code4 code3 code2 code1 code0 amebrx
cdout dout 0 50f

* sequencer inputs
* Two trim_force wakes, at code 15 and then at code 17, with en low for one clock
* edge between them. Each code sits about one DAC step from the middle of the 1010,
* on either side, so the offset loop has to take the threshold back into the eye
* during acquisition.
vclk clk 0 pulse(0 {vdd} 8n 100p 100p 7.9n 16n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 50n 0 50.1n {vdd} 802n {vdd} 802.1n 0 818n 0 818.1n {vdd})
vforce trim_force 0 {vdd}
vtrim4 trim4 0 pwl(0 0 802n 0 802.1n {vdd})
vtrim3 trim3 0 pwl(0 {vdd} 802n {vdd} 802.1n 0)
vtrim2 trim2 0 pwl(0 {vdd} 802n {vdd} 802.1n 0)
vtrim1 trim1 0 pwl(0 {vdd} 802n {vdd} 802.1n 0)
vtrim0 trim0 0 {vdd}
.include $ROOT/benches/sequencer.inc

.save v(en) v(acquire) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
set num_threads=1
* ngspice's default trtol of 7, as in dcd
set xtrtol=7
set wr_singlescale
set wr_vecnames

* the second arm ends 80 ns after its ready, past the eighth period as in dcd
tran 100p 1560n
wrdata dcd_forced.txt v(en) v(acquire) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
