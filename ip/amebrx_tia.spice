* The core is two stages. The cascoded input stage holds the gain at x1, and the
* output stage turns x1 back into a low impedance at out, which drives R_F, C_F
* and the level shifter. The feedback current then lands on that low impedance
* instead of on the input device, so Zt comes within 1% of R_F at every corner.
.subckt amebrx_tia_cell sum out fb pbias vcas pdn pdn_b vdda vssa

* input stage
xm1 x1s sum vssa vssa sg13_lv_nmos w=120u l=0.16u ng=10  ; 1.3 mA, gm 19 mS, the old 150 um density so sum stays at 0.42 V at ff_hot for the DAC
xm1c x1 vcas x1s vssa sg13_lv_nmos w=240u l=0.2u ng=8  ; cascode, wide for a low saturation voltage at ss_hot
xm2 x1 pbias vdda vdda sg13_lv_pmos w=520u l=1.6u ng=20  ; 1.3 mA source, long for the gain at x1, 26 um fingers

* dominant pole
* The zero of rz near 1 GHz at x1 gives the phase back that the input pole takes.
xcx1 xz vdda cap_cmim w=44u l=44u  ; 2.9 pF, sets the gain-bandwidth near 1.5 GHz
xrz x1 xz vssa rppd w=2u l=1u  ; about 165 ohm with its heads

* output stage
* m5 feeds its current into dd, and rs with m7 turns it into a voltage at out.
* dd sits one m7 gate-source voltage above out, which biases m5 at 0.1 to 0.2 mA.
xm5 dd x1 vdda vdda sg13_lv_pmos w=80u l=0.2u ng=4  ; near weak inversion, keeps x1 0.55 V up at ss_cold
xm7 out dd vssa vssa sg13_lv_nmos w=12u l=0.13u ng=4  ; sinks the level shifter's current and m8's, 0.6 to 1.2 mA
xm8 out pbias vdda vdda sg13_lv_pmos w=78u l=1.6u ng=3  ; 0.2 mA more in m7 for the output pole with C_F, fingers of m2's width
xrs out dd vssa rppd w=1u l=5.8u  ; about 1.57 kohm with its heads

* feedback
xrf fb sum vssa rsil w=1u l=144.4u  ; 1.000 kohm at tt with its heads
xcf fb sum cap_cmim w=16u l=16u  ; 0.38 pF, sets the bandwidth with R_F at the high loop gain

* power-down
xpx1 x1 pdn_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; m5 off
xpdd dd pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; m7 off
* The photodiode's dark current would otherwise lift sum until m1 conducts from x1.
xpout out pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; holds out and, through R_F, sum at vssa

.ends amebrx_tia_cell

* fb_sig and fb_dum are the output ends of the feedback resistors. They are
* tied to tia_out and tia_ref one level up, so a testbench can break either
* loop there without moving the operating point.
.subckt amebrx_tia vdda vssa pdn pdn_b ib sum_sig sum_dum tia_out tia_ref fb_sig fb_dum

xsig sum_sig tia_out fb_sig pbias vcas pdn pdn_b vdda vssa amebrx_tia_cell
xdum sum_dum tia_ref fb_dum pbias vcas pdn pdn_b vdda vssa amebrx_tia_cell

* The dummy's input gets the photodiode's 3.5 pF, so both loops are the same
* and a disturbance on vssa reaches both inputs alike.
xcdum sum_dum vssa cap_cmim w=48.3u l=48.3u  ; 3.5 pF

* load bias
xmb1 ib ib vssa vssa sg13_lv_nmos w=4u l=4u  ; 20 uA from the bias block
xmb2 pbias ib vssa vssa sg13_lv_nmos w=12u l=4u  ; 60 uA at tt, same length as mb1
xmb3 pbias pbias vdda vdda sg13_lv_pmos w=26u l=1.6u ng=1  ; one finger of m2, 1:20, because the current per um moves with the finger width

* cascode bias
* A short diode at a few times the cascode's current density puts vcas one
* saturation voltage of m1 above the cascode's gate-source voltage over the corners.
xmb5 vcas pbias vdda vdda sg13_lv_pmos w=13u l=1.6u ng=1  ; 45 uA
xmb4 vcas vcas vssa vssa sg13_lv_nmos w=0.8u l=0.2u

* power-down
xmo1 pbias pdn_b vdda vdda sg13_lv_pmos w=1u l=0.13u  ; turns every load off
xmo2 ib pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; holds the mirror gate low
xmo3 vcas pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; cascodes off

.ends amebrx_tia
