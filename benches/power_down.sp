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
vlow low 0 0
aseq_in [clk rst_n en dout low low low low low low]
+ [d_clk d_rst_n d_en d_dout d_force d_t4 d_t3 d_t2 d_t1 d_t0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

aseq [d_clk d_rst_n d_en d_dout d_force d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_pdn d_pk_rst d_acquire d_ready d_c4 d_c3 d_c2 d_c1 d_c0 d_r4 d_r3 d_r2 d_r1 d_r0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amebrx_seq_cosim.vvp"]

aseq_out [d_pdn d_pk_rst d_c4 d_c3 d_c2 d_c1 d_c0] [pdn pk_rst code4 code3 code2 code1 code0] to_volts
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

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
