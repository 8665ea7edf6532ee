ls_up_dcvs_x1 quiescent currents and DC levels in both input states
* ---------------------------------------------------------------------------
* op.cir    Supply currents and node levels at DC
* ---------------------------------------------------------------------------

.include corner.inc

* ---------------------------------------------------------------------------
* One cell per input state, each on its own supplies
* ---------------------------------------------------------------------------

VVDD0  vdd0  0 {vdd}
VVDDH0 vddh0 0 {vddh}
VA0    a0    0 0
XLOW   a0 y0 vdd0 vddh0 0 ls_up_dcvs_x1

VVDD1  vdd1  0 {vdd}
VVDDH1 vddh1 0 {vddh}
VA1    a1    0 {vdd}
XHIGH  a1 y1 vdd1 vddh1 0 ls_up_dcvs_x1

* Latch state given explicitly, so a false state cannot pass as leakage
.nodeset v(xlow.c)={vddh}  v(xlow.e)={vddh}  v(xlow.d)=0  v(xlow.f)=0.9  v(y0)=0
.nodeset v(xhigh.c)=0      v(xhigh.e)=0.9    v(xhigh.d)={vddh} v(xhigh.f)={vddh} v(y1)={vddh}

.control
op
print i(vvdd0) i(vvddh0) i(vvdd1) i(vvddh1)
print v(xlow.c) v(xlow.d) v(xlow.e) v(xlow.f) v(y0) v(xlow.n1) v(xlow.n2)
print v(xhigh.c) v(xhigh.d) v(xhigh.e) v(xhigh.f) v(y1) v(xhigh.n1) v(xhigh.n2)
.endc

.end
