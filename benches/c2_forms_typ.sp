* bf33 C-element forms at typ_3p3V_25C
.param vdd=3.3
.temp 25
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include c2_forms.inc
.end
