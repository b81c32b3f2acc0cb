* bf33 C-element forms at slow_3p0V_125C
.param vdd=3.0
.temp 125
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.include c2_forms.inc
.end
