* bias block outputs as 10 ns ramps a fixed time after the middle of en's edge
.param dco_delay=10n cml_delay=5n
cen en 0 10f
rload vdd 0 10k
vdco ibias_dco dco_load 0
rdco vdd dco_load 1k
bdco ibias_dco 0 i=200u*min(max((time-({ten+tren/2+dco_delay}))/10n,0),1)
vbuf0 ibias_buf0 buf0_load 0
rbuf0 buf0_load 0 1k
bbuf0 0 ibias_buf0 i=115u*min(max((time-({ten+tren/2+cml_delay}))/10n,0),1)
vbuf1 ibias_buf1 buf1_load 0
rbuf1 buf1_load 0 1k
bbuf1 0 ibias_buf1 i=115u*min(max((time-({ten+tren/2+cml_delay}))/10n,0),1)
vcml0 ibias_cml0 cml0_load 0
rcml0 cml0_load 0 1k
bcml0 0 ibias_cml0 i=115u*min(max((time-({ten+tren/2+cml_delay}))/10n,0),1)
vcml1 ibias_cml1 cml1_load 0
rcml1 cml1_load 0 1k
bcml1 0 ibias_cml1 i=115u*min(max((time-({ten+tren/2+cml_delay}))/10n,0),1)
