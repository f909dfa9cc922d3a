.subckt amebrx_dac vdda vssa pdn pdn_b ib sum_sig sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b

* reference
* Sixteen units take about 37 uA from the bias, so the 1.6 pF of gate on ib settles
* within 30 ns of the bias current, long before the first search decision.
xmr0 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit, 2.3 uA at tt with 0.46 V overdrive, low gm for noise, 1.2% matching
xmr1 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr2 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr3 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr4 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr5 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr6 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr7 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr8 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr9 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr10 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr11 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr12 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr13 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr14 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xmr15 ib ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit

* Switch widths follow the bit weight, 0.25 um a unit, so that every unit sits at about
* the same drain voltage. Bits 0 and 1 get twice that, because a narrow switch has a
* higher threshold.

* bit 0, 1 unit
xm0_0 d0 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xs0 sum_sig c0 d0 vssa sg13_lv_nmos w=0.5u l=0.13u  ; twice the density, same drop as bit 4
xs0b sum_dum c0b d0 vssa sg13_lv_nmos w=0.5u l=0.13u  ; matched to s0

* bit 1, 2 units
xm1_0 d1 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm1_1 d1 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xs1 sum_sig c1 d1 vssa sg13_lv_nmos w=1u l=0.13u  ; twice the density
xs1b sum_dum c1b d1 vssa sg13_lv_nmos w=1u l=0.13u  ; matched to s1

* bit 2, 4 units
xm2_0 d2 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm2_1 d2 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm2_2 d2 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm2_3 d2 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xs2 sum_sig c2 d2 vssa sg13_lv_nmos w=1u l=0.13u  ; 0.17 V drop at ss_cold, the largest, 45 mV above vdsat
xs2b sum_dum c2b d2 vssa sg13_lv_nmos w=1u l=0.13u  ; matched to s2

* bit 3, 8 units
xm3_0 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm3_1 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm3_2 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm3_3 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm3_4 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm3_5 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm3_6 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm3_7 d3 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xs3 sum_sig c3 d3 vssa sg13_lv_nmos w=2u l=0.13u  ; 0.25 um a unit
xs3b sum_dum c3b d3 vssa sg13_lv_nmos w=2u l=0.13u  ; matched to s3

* bit 4, 16 units
xm4_0 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_1 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_2 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_3 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_4 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_5 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_6 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_7 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_8 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_9 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_10 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_11 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_12 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_13 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_14 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xm4_15 d4 ib vssa vssa sg13_lv_nmos w=0.5u l=8u  ; unit
xs4 sum_sig c4 d4 vssa sg13_lv_nmos w=4u l=0.13u  ; 0.15 V drop at ss_cold leaves the units 70 mV above vdsat
xs4b sum_dum c4b d4 vssa sg13_lv_nmos w=4u l=0.13u  ; matched to s4

* power-down
xmo ib pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; holds every gate at vssa

.ends amebrx_dac
