.subckt amebrx_bias vdda vssa pdn pdn_b ib_tia ib_lim ib_dcl ib_slc ib_dac

* beta multiplier core
* The core current is the gate-source difference of n1 and n2 (110 mV at tt, close to
* PTAT) across a 1 um wide rsil drawn like R_F. Every output, ib_dac included, scales with
* 1/R_F over process and moves by about 2% over temperature at one process corner. The
* trim range in volts at the TIA output follows the difference, which is 86 mV at
* ss_cold and 141 mV at ff_hot.
xmp1 pg pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA diode, 1 uA a finger like the outputs
xmp2 ng pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA, copy of the diode
xmn1 ng ng s1 vssa sg13_lv_nmos w=20u l=2u ng=4  ; moderate inversion at 20 uA
xmn2 pg ng rs vssa sg13_lv_nmos w=160u l=2u ng=32  ; 8 x n1
xr1 rs s2 vssa rsil w=1u l=760u  ; 5.3 kohm, same width as R_F, sets 20 uA at tt
xsw1 s1 pdn_b vssa vssa sg13_lv_nmos w=2u l=0.13u  ; same drop in both legs cancels in the core
xsw2 s2 pdn_b vssa vssa sg13_lv_nmos w=2u l=0.13u  ; matched to sw1

* start-up
xsu1 pg kick ng vssa sg13_lv_nmos w=1u l=0.13u  ; kick current from pg into the n1 diode
xsu2 kick pdn vdda vdda sg13_lv_pmos w=0.5u l=10u  ; about 1 uA pull-up, off in power-down
xsu3 kick ng vssa vssa sg13_lv_nmos w=5u l=2u  ; sinks several uA once the core runs
xsu4 kick pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; keeps the kick off in power-down

* power-down clamps
xpd1 pg pdn_b vdda vdda sg13_lv_pmos w=1u l=0.13u  ; every pmos gate to vdda
xpd2 ng pdn vssa vssa sg13_lv_nmos w=1u l=0.13u  ; core nmos gates to vssa

* outputs
xo1 ib_tia pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA, saturated down to 0.33 V at ss_cold
xo2 ib_lim pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA
xo3 ib_dcl pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA
xo4 ib_slc pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA
xo5 ib_dac pg vdda vdda sg13_lv_pmos w=7u l=1u ng=7  ; 7 uA, the rsil current times 7/20

.ends
