.subckt amebrx_tia_cell sum out fb pbias vdda vssa

* input device and load
xm1 out sum vssa vssa sg13_lv_nmos w=150u l=0.16u ng=10  ; 1.9 mA, gm 23 mS, wider adds more input capacitance than gain
xm2 out pbias vdda vdda sg13_lv_pmos w=300u l=0.8u ng=20  ; 1.5 mA source, l=0.8u for the open-loop gain, vdsat 0.27 V

* feedback resistor
xrf fb sum vssa rsil w=1u l=144.4u  ; 1.000 kohm at tt with its heads

.ends amebrx_tia_cell

* fb_sig and fb_dum are the output ends of the feedback resistors. They are
* tied to tia_out and tia_ref one level up, so a testbench can break either
* loop there without moving the operating point.
.subckt amebrx_tia vdda vssa pdn pdn_b ib sum_sig sum_dum tia_out tia_ref fb_sig fb_dum

xsig sum_sig tia_out fb_sig pbias vdda vssa amebrx_tia_cell
xdum sum_dum tia_ref fb_dum pbias vdda vssa amebrx_tia_cell

* load bias
xmb1 ib ib vssa vssa sg13_lv_nmos w=4u l=4u  ; 20 uA from the bias block
xmb2 pbias ib vssa vssa sg13_lv_nmos w=9u l=4u  ; 45 uA, same length as mb1
xmb3 pbias pbias vdda vdda sg13_lv_pmos w=10u l=0.8u ng=2  ; 1:30 to each load, same length

* power-down
xmo1 pbias pdn_b vdda vdda sg13_lv_pmos w=1u l=0.13u  ; turns both loads off
xmo2 ib pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; holds the mirror gate low

.ends amebrx_tia
