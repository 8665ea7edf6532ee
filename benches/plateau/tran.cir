ls_up_dcvs_x1 balance plateau of E and F, A rising
* ---------------------------------------------------------------------------
* tran.cir    E and F on their plateau after A rises
* ---------------------------------------------------------------------------

.include corner.inc

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------

* A ramps 0 to 100% in 83.3 ps, which is 50 ps from 20% to 80%.
.param tr=83.3p
VVDD  vdd  0 {vdd}
VVDDH vddh 0 {vddh}
VVSS  vss  0 0
VA    a    0 PWL(0 0 2n 0 {2n+tr} {vdd})

XDUT a y vdd vddh vss ls_up_dcvs_x1
CL   y  vss 10f

.nodeset v(xdut.c)={vddh} v(xdut.e)={vddh} v(xdut.d)=0 v(xdut.f)=1 v(y)=0

* ---------------------------------------------------------------------------
* Run, 5 ps step limit, waves on a 1 ps grid
* ---------------------------------------------------------------------------

.control
tran 1p 12n 0 5p
linearize v(a) v(y) v(xdut.e) v(xdut.f) v(xdut.c) v(xdut.d)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(a) v(y) v(xdut.e) v(xdut.f) v(xdut.c) v(xdut.d)
.endc

.end
