.subckt amebrx_dac vdda vssa pdn pdn_b ib sum_sig sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b

* reference, four units
xmr0 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xmr1 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xmr2 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xmr3 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u

* bit 0, 1 unit
xm0_0 d0 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xs0 sum_sig c0 d0 vssa sg13_lv_nmos w=0.25u l=0.13u
xs0b sum_dum c0b d0 vssa sg13_lv_nmos w=0.25u l=0.13u

* bit 1, 2 units
xm1_0 d1 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm1_1 d1 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xs1 sum_sig c1 d1 vssa sg13_lv_nmos w=0.5u l=0.13u
xs1b sum_dum c1b d1 vssa sg13_lv_nmos w=0.5u l=0.13u

* bit 2, 4 units
xm2_0 d2 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm2_1 d2 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm2_2 d2 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm2_3 d2 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xs2 sum_sig c2 d2 vssa sg13_lv_nmos w=1u l=0.13u
xs2b sum_dum c2b d2 vssa sg13_lv_nmos w=1u l=0.13u

* bit 3, 8 units
xm3_0 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm3_1 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm3_2 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm3_3 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm3_4 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm3_5 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm3_6 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm3_7 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xs3 sum_sig c3 d3 vssa sg13_lv_nmos w=2u l=0.13u
xs3b sum_dum c3b d3 vssa sg13_lv_nmos w=2u l=0.13u

* bit 4, 16 units
xm4_0 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_1 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_2 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_3 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_4 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_5 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_6 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_7 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_8 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_9 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_10 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_11 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_12 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_13 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_14 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xm4_15 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u
xs4 sum_sig c4 d4 vssa sg13_lv_nmos w=4u l=0.13u
xs4b sum_dum c4b d4 vssa sg13_lv_nmos w=4u l=0.13u

* power-down
xmo ib pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u

.ends amebrx_dac
