.subckt amebrx_vdda_shifter vdda vssa vddd vssd in out out_b

* input inverter on vddd
xin_n in_b in vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; drives one small gate
xin_p in_b in vddd vddd sg13_lv_pmos w=1u l=0.13u  ; 2:1 for equal edges

* cross-coupled pair on vdda
* Either supply may be the higher one. The nmos devices must pull down against a fully
* on pmos with vddd at 1.08 V and vdda at 1.32 V, so they are four times as wide.
* Once the pair has flipped, no path is left from vdda to vssa.
xn1 x_b in vssa vssa sg13_lv_nmos w=2u l=0.13u  ; 4 x p1, flips with its gate 0.24 V below vdda
xn2 x in_b vssa vssa sg13_lv_nmos w=2u l=0.13u  ; matched to n1
xp1 x_b x vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; weak, loses to n1 at any supply pair
xp2 x x_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; matched to p1

* output inverters on vdda
xon out x_b vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=2  ; as the kit's inv_2, for 30 to 80 um2 of switch gate on pdn and pdn_b
xop out x_b vdda vdda sg13_lv_pmos w=2.2u l=0.13u ng=2  ; 1.5:1 as inv_2
xobn out_b x vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=2  ; as xon
xobp out_b x vdda vdda sg13_lv_pmos w=2.2u l=0.13u ng=2  ; as xop

.ends amebrx_vdda_shifter
