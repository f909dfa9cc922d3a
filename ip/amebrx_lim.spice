.subckt amebrx_lim vdda vssa pdn pdn_b ib inp inn outp outn

* The loads are rsil, the resistor of the TIA's R_F. R_F sets the TIA's bandwidth and
* falls to 0.73 of its typical value at -20 C with bcs passives, so loads of the same
* resistor widen each stage with the TIA over temperature and passive corner, and
* their 3100 ppm/K offsets the pairs' gm falling with temperature, so each stage's gain
* stays between 2.9 and 3.6 over the corners. Every load carries at most 0.31 mA per um
* of width.

* bias reference
* one 4 um finger at l=0.5u carries 20 uA here and in every tail
xref ib ib sref vssa sg13_lv_nmos w=4u l=0.5u ng=1
* 1 um of switch per 20 uA, so the reference sees the tails' 13 mV drop
xrefsw sref pdn_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* holds the tail gates at vssa in power-down
xoff ib pdn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1

* stage 1
* 1.14 kohm with its heads, 0.30 V at 260 uA
xr1p vdda s1p vssa rsil w=1u l=162.7u
xr1n vdda s1n vssa rsil w=1u l=162.7u
* l=0.2u for a low vgs, the input sits at 0.73 V at ss_cold
xm1p s1p inp t1 vssa sg13_lv_nmos w=42u l=0.2u ng=6
xm1n s1n inn t1 vssa sg13_lv_nmos w=42u l=0.2u ng=6
* 15 fF, about 0.8 of the pair's gate-drain overlap
xc1p inp s1n cap_cmim w=3.2u l=3.2u
xc1n inn s1p cap_cmim w=3.2u l=3.2u
* 520 uA
xt1 t1 ib u1 vssa sg13_lv_nmos w=104u l=0.5u ng=26
xs1 u1 pdn_b vssa vssa sg13_lv_nmos w=26u l=0.13u ng=4

* stage 2
* 776 ohm with its heads, 0.30 V at 390 uA
xr2p vdda s2p vssa rsil w=1.5u l=166u
xr2n vdda s2n vssa rsil w=1.5u l=166u
* gm/id 14.6 at 6.5 uA/um, l=0.16u for tail headroom at ss_cold
xm2p s2p s1p t2 vssa sg13_lv_nmos w=60u l=0.16u ng=6
xm2n s2n s1n t2 vssa sg13_lv_nmos w=60u l=0.16u ng=6
* 21 fF
xc2p s1p s2n cap_cmim w=3.7u l=3.7u
xc2n s1n s2p cap_cmim w=3.7u l=3.7u
* 780 uA
xt2 t2 ib u2 vssa sg13_lv_nmos w=152u l=0.5u ng=38
xs2 u2 pdn_b vssa vssa sg13_lv_nmos w=38u l=0.13u ng=6

* stage 3
* 480 ohm with its heads, 0.30 V at 620 uA; 1.15 GHz or more against slicer and
* detectors at -20 C with bcs passives, where the TIA is widest
xr3p vdda outp vssa rsil w=2u l=136.5u
xr3n vdda outn vssa rsil w=2u l=136.5u
* 7.0 uA/um against stage 2's 6.5, wider with the tail so that the lower load keeps the gain
xm3p outp s2p t3 vssa sg13_lv_nmos w=88u l=0.16u ng=8
xm3n outn s2n t3 vssa sg13_lv_nmos w=88u l=0.16u ng=8
* 29 fF
xc3p s2p outn cap_cmim w=4.4u l=4.4u
xc3n s2n outp cap_cmim w=4.4u l=4.4u
* 1.24 mA
xt3 t3 ib u3 vssa sg13_lv_nmos w=248u l=0.5u ng=62
xs3 u3 pdn_b vssa vssa sg13_lv_nmos w=56u l=0.13u ng=8

.ends
