* sequencer inputs: clk, rst_n, en, trim_force and trim4 to trim0 come from the testbench
aseq_in [clk rst_n en dout trim_force trim4 trim3 trim2 trim1 trim0]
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
