* ss_t0_v665_r85_c85
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 0
.param vdd=0.665
.param res_scale=0.85
.param cap_scale=0.85
.include "circuits/wire/1x.sp"
