ls_up_dcvs_x1 transient, delay, energy, bit levels and lv stress
* ---------------------------------------------------------------------------
* tran.cir    Edge delays, VDDH energy and levels within one bit
* ---------------------------------------------------------------------------

.include corner.inc

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------

* 5 ns bits after a 10 ns lead-in: 1010 at 100 MHz, four ones, four zeros, 1010
* Edges ramp 0 to 100% in 83.3 ps, which is 50 ps from 20% to 80%.
.param tr=83.3p
VVDD  vdd  0 {vdd}
VVDDH vddh 0 {vddh}
VVSS  vss  0 0
VA a 0 PWL(
+  0         0        10n       0        {10n+tr}  {vdd}
+  15n       {vdd}    {15n+tr}  0        20n       0        {20n+tr}  {vdd}
+  25n       {vdd}    {25n+tr}  0        30n       0        {30n+tr}  {vdd}
+  50n       {vdd}    {50n+tr}  0        70n       0        {70n+tr}  {vdd}
+  75n       {vdd}    {75n+tr}  0        80n       0        {80n+tr}  {vdd}
+  85n       {vdd}    {85n+tr}  0 )

XDUT a y vdd vddh vss ls_up_dcvs_x1
CL   y  vss 10f

.nodeset v(xdut.c)={vddh} v(xdut.e)={vddh} v(xdut.d)=0 v(xdut.f)=1 v(y)=0
.tran 1p 90n 0 5p

* ---------------------------------------------------------------------------
* Delays, 100 MHz cycle from 20 ns
* ---------------------------------------------------------------------------

.meas tran tp_rise  trig v(a) val={vdd/2} rise=2 targ v(y) val={vddh/2} rise=2
.meas tran tp_fall  trig v(a) val={vdd/2} fall=2 targ v(y) val={vddh/2} fall=2
.meas tran q_vddh   integ i(vvddh) from=20n to=30n
.meas tran q_vdd    integ i(vvdd)  from=20n to=30n
.meas tran e_vddh   param='-q_vddh*vddh'
.meas tran e_vdd    param='-q_vdd*vdd'

* ---------------------------------------------------------------------------
* Delays of every edge
* ---------------------------------------------------------------------------

.meas tran tp_r1 trig v(a) val={vdd/2} rise=1 targ v(y) val={vddh/2} rise=1
.meas tran tp_f1 trig v(a) val={vdd/2} fall=1 targ v(y) val={vddh/2} fall=1
.meas tran tp_r3 trig v(a) val={vdd/2} rise=3 targ v(y) val={vddh/2} rise=3
.meas tran tp_f3 trig v(a) val={vdd/2} fall=3 targ v(y) val={vddh/2} fall=3
.meas tran tp_r4 trig v(a) val={vdd/2} rise=4 targ v(y) val={vddh/2} rise=4
.meas tran tp_f4 trig v(a) val={vdd/2} fall=4 targ v(y) val={vddh/2} fall=4
.meas tran tp_r5 trig v(a) val={vdd/2} rise=5 targ v(y) val={vddh/2} rise=5
.meas tran tp_f5 trig v(a) val={vdd/2} fall=5 targ v(y) val={vddh/2} fall=5

* ---------------------------------------------------------------------------
* Levels at the end of each bit after an edge
* ---------------------------------------------------------------------------

.meas tran c_r1 find v(xdut.c) at=14.99n
.meas tran d_r1 find v(xdut.d) at=14.99n
.meas tran e_r1 find v(xdut.e) at=14.99n
.meas tran f_r1 find v(xdut.f) at=14.99n
.meas tran y_r1 find v(y)      at=14.99n
.meas tran c_f1 find v(xdut.c) at=19.99n
.meas tran d_f1 find v(xdut.d) at=19.99n
.meas tran e_f1 find v(xdut.e) at=19.99n
.meas tran f_f1 find v(xdut.f) at=19.99n
.meas tran y_f1 find v(y)      at=19.99n
.meas tran c_r2 find v(xdut.c) at=24.99n
.meas tran d_r2 find v(xdut.d) at=24.99n
.meas tran e_r2 find v(xdut.e) at=24.99n
.meas tran f_r2 find v(xdut.f) at=24.99n
.meas tran y_r2 find v(y)      at=24.99n
.meas tran c_f2 find v(xdut.c) at=29.99n
.meas tran d_f2 find v(xdut.d) at=29.99n
.meas tran e_f2 find v(xdut.e) at=29.99n
.meas tran f_f2 find v(xdut.f) at=29.99n
.meas tran y_f2 find v(y)      at=29.99n
.meas tran c_r3 find v(xdut.c) at=34.99n
.meas tran d_r3 find v(xdut.d) at=34.99n
.meas tran e_r3 find v(xdut.e) at=34.99n
.meas tran f_r3 find v(xdut.f) at=34.99n
.meas tran y_r3 find v(y)      at=34.99n
.meas tran c_f3 find v(xdut.c) at=54.99n
.meas tran d_f3 find v(xdut.d) at=54.99n
.meas tran e_f3 find v(xdut.e) at=54.99n
.meas tran f_f3 find v(xdut.f) at=54.99n
.meas tran y_f3 find v(y)      at=54.99n
.meas tran c_r4 find v(xdut.c) at=74.99n
.meas tran d_r4 find v(xdut.d) at=74.99n
.meas tran e_r4 find v(xdut.e) at=74.99n
.meas tran f_r4 find v(xdut.f) at=74.99n
.meas tran y_r4 find v(y)      at=74.99n
.meas tran c_f4 find v(xdut.c) at=79.99n
.meas tran d_f4 find v(xdut.d) at=79.99n
.meas tran e_f4 find v(xdut.e) at=79.99n
.meas tran f_f4 find v(xdut.f) at=79.99n
.meas tran y_f4 find v(y)      at=79.99n
.meas tran c_r5 find v(xdut.c) at=84.99n
.meas tran d_r5 find v(xdut.d) at=84.99n
.meas tran e_r5 find v(xdut.e) at=84.99n
.meas tran f_r5 find v(xdut.f) at=84.99n
.meas tran y_r5 find v(y)      at=84.99n
.meas tran c_f5 find v(xdut.c) at=89.99n
.meas tran d_f5 find v(xdut.d) at=89.99n
.meas tran e_f5 find v(xdut.e) at=89.99n
.meas tran f_f5 find v(xdut.f) at=89.99n
.meas tran y_f5 find v(y)      at=89.99n

* ---------------------------------------------------------------------------
* Thin-oxide stress
* ---------------------------------------------------------------------------

.meas tran n1_max max v(xdut.n1)
.meas tran n2_max max v(xdut.n2)
.meas tran n1_min min v(xdut.n1)
.meas tran n2_min min v(xdut.n2)

.end
