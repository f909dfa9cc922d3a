.subckt amebrx_tia_cell sum out fb pbias vdda vssa

* input device and load
xm1 out sum vssa vssa sg13_lv_nmos w=150u l=0.16u ng=30
xm2 out pbias vdda vdda sg13_lv_pmos w=300u l=0.8u ng=60

* feedback resistor, 1.000 kohm at tt with its heads
xrf fb sum vssa rsil w=1u l=144.4u

* estimated wire loads
cwire_sum sum vssa 30f
cwire_out out vssa 20f

.ends amebrx_tia_cell

* fb_sig and fb_dum are the output ends of the feedback resistors. They are
* tied to tia_out and tia_ref one level up, so a testbench can break either
* loop there without moving the operating point.
.subckt amebrx_tia vdda vssa pdn pdn_b ib sum_sig sum_dum tia_out tia_ref fb_sig fb_dum

xsig sum_sig tia_out fb_sig pbias vdda vssa amebrx_tia_cell
xdum sum_dum tia_ref fb_dum pbias vdda vssa amebrx_tia_cell

* load bias, 20 uA in, about 50 uA in the pmos diode
xmb1 ib ib vssa vssa sg13_lv_nmos w=4u l=4u
xmb2 pbias ib vssa vssa sg13_lv_nmos w=9u l=4u
xmb3 pbias pbias vdda vdda sg13_lv_pmos w=10u l=0.8u ng=2

* power-down
xmo1 pbias pdn_b vdda vdda sg13_lv_pmos w=1u l=0.13u
xmo2 ib pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u

.ends amebrx_tia
