amebrx power-down current testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode, dark
cpd pd 0 3.5p
idark 0 pd 10n

xrx vdda vssa vddd vssd pd dout pdn pk_rst code4 code3 code2 code1 code0 amebrx
cdout dout 0 50f

* sequencer inputs, en held low
vclk clk 0 pulse(0 {vdd} 8n 100p 100p 7.9n 16n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 0
vforce trim_force 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
.include $ROOT/benches/sequencer.inc

.control
set num_threads=1
save i(vvdda) v(pdn) v(vdda)
tran 1n 2u
* a failed measure keeps its old value, so each result starts invalid
let idd = 1
meas tran idd avg i(vvdda) from=1.8u to=2u
let pdn_low = 1
meas tran pdn_low min v(pdn) from=100n to=2u
let half = 0.5*vecmax(v(vdda))
if idd < 0.5 & pdn_low > half
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
