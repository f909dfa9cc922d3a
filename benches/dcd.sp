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
ven en 0 pwl(0 0 50n 0 50.1n {vdd} 1040n {vdd} 1040.1n 0 1088n 0 1088.1n {vdd})
* a trim_force wake at code 16 after the trimmed one
vforce trim_force 0 pwl(0 0 1040n 0 1040.1n {vdd})
vtrim4 trim4 0 {vdd}
vtrim trim_level 0 0
aseq_in [clk rst_n en dout trim_force trim4 trim_level trim_level trim_level trim_level]
+ [d_clk d_rst_n d_en d_dout d_force d_t4 d_t3 d_t2 d_t1 d_t0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* sequencer rtl
aseq [d_clk d_rst_n d_en d_dout d_force d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_pdn d_pk_rst d_acquire d_ready d_c4 d_c3 d_c2 d_c1 d_c0 d_r4 d_r3 d_r2 d_r1 d_r0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amebrx_seq_cosim.vvp"]

* sequencer outputs, with real edges into the kit buffers
aseq_out [d_pdn d_pk_rst d_acquire d_ready d_c4 d_c3 d_c2 d_c1 d_c0]
+ [pdn pk_rst acquire ready code4 code3 code2 code1 code0] to_volts
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.save v(en) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 1840n
wrdata dcd.txt v(en) v(ready) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
