.subckt amebrx_core vdda vssa vddd vssd pd dout pdn_in pk_rst_in c4_in c3_in c2_in c1_in c0_in
+ ls_p ls_n lim_inp lim_inn

* control inputs from the sequencer
* pdn and pk_rst hold pmos devices off whose sources sit on vdda, so they are shifted
* onto vdda. The trim code drives nmos switches alone and stays on vddd.
xpdn_shift vdda vssa vddd vssd pdn_in pdn pdn_b amebrx_vdda_shifter
xrst_shift vdda vssa vddd vssd pk_rst_in pk_rst pk_rst_b amebrx_vdda_shifter
xc4_buf c4 c4_in vddd vssd sg13g2_buf_1
xc4_inv c4b c4_in vddd vssd sg13g2_inv_1
xc3_buf c3 c3_in vddd vssd sg13g2_buf_1
xc3_inv c3b c3_in vddd vssd sg13g2_inv_1
xc2_buf c2 c2_in vddd vssd sg13g2_buf_1
xc2_inv c2b c2_in vddd vssd sg13g2_inv_1
xc1_buf c1 c1_in vddd vssd sg13g2_buf_1
xc1_inv c1b c1_in vddd vssd sg13g2_inv_1
xc0_buf c0 c0_in vddd vssd sg13g2_buf_1
xc0_inv c0b c0_in vddd vssd sg13g2_inv_1

* channel
xbias vdda vssa pdn pdn_b pdn ib_tia ib_lim ib_dcl ib_slc ib_dac bias_pg bias_z amebrx_bias
xdac vdda vssa pdn pdn_b ib_dac pd sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac
xtia vdda vssa pdn pdn_b ib_tia pd sum_dum tia_out tia_ref tia_out tia_ref amebrx_tia
xdcl vdda vssa pdn pdn_b pk_rst pk_rst_b ib_dcl tia_out tia_ref ls_p ls_n lim_outp lim_outn rbus rbus amebrx_dcl
xlim vdda vssa pdn pdn_b ib_lim lim_inp lim_inn lim_outp lim_outn amebrx_lim
xslicer vdda vssa vddd vssd pdn pdn_b ib_slc lim_outp lim_outn dout amebrx_slicer

* estimated wire loads between blocks
cw_tia_out tia_out vssa 15f
cw_tia_ref tia_ref vssa 15f
cw_outp lim_outp vssa 20f
cw_outn lim_outn vssa 20f
cw_dout dout vssd 10f
.ends amebrx_core

.subckt amebrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0
xcore vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p ls_n amebrx_core
.ends amebrx
