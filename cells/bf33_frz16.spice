* bf33_frz16: written by make macro (python -m bide.netlist) from cells/bf33_frz16.v, do not edit
.subckt bf33_frz16 a[0] a[1] b[0] b[1] frz req hold rst y[0] y[1] y[2] y[3] fack rdy hgnt VDD VSS
Xfront0 a[0] b[1] a[1] tie_hi f0 VDD VSS bf33_faoi21_1
Xfront1 a[0] b[1] tie_hi f1 VDD VSS bf33_fnand2_1
Xfront2 a[1] b[1] tie_hi f2 VDD VSS bf33_fnand2_1
Xfront3 a[0] f0 tie_hi f3 VDD VSS bf33_fnor2_1
Xfront4 b[0] f2 tie_hi f4 VDD VSS bf33_fnor2_1
Xfront5 f1 f2 tie_hi f5 VDD VSS bf33_fnor2_1
Xfront6 a[0] b[1] f0 tie_hi f6 VDD VSS bf33_faoi21_1
Xfront7 a[1] b[0] f1 tie_hi f7 VDD VSS bf33_faoi21_1
Xlast0 a[0] b[0] c y0_n VDD VSS bf33_fnand2_1
Xlast1 f6 b[0] f7 c y1_n VDD VSS bf33_faoi21_1
Xlast2 f3 b[1] f4 c y2_n VDD VSS bf33_faoi21_1
Xlast3 f5 b[0] c y3_n VDD VSS bf33_fnand2_1
Xrestore0 y0_n y[0] VDD VSS bf33_inv_1
Xrestore1 y1_n y[1] VDD VSS bf33_inv_1
Xrestore2 y2_n y[2] VDD VSS bf33_inv_1
Xrestore3 y3_n y[3] VDD VSS bf33_inv_1
Xmutex frz hold grant hgnt VDD VSS bf33_mutex2_1
Xdelay req req_d VDD VSS bf33_dly_1
Xgrant_inv grant grant_n VDD VSS bf33_inv_1
Xreq_inv req_d req_d_n VDD VSS bf33_inv_1
Xdone grant_n req_d_n rst done_n VDD VSS bf33_c2r_1
Xcontrol grant done_n c_drive VDD VSS bf33_nand2_1
Xdriver c_drive c VDD VSS bf33_buf_4
Xfar_inv c far_n VDD VSS bf33_inv_1
Xfack_buf far_n fack VDD VSS bf33_buf_1
Xrdy_buf done_n rdy VDD VSS bf33_buf_1
Xtie tie_hi tie_lo VDD VSS bf33_tie_1
.ends bf33_frz16
