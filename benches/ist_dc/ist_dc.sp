delis ist_dc threshold order of ist_hv
* ---------------------------------------------------------------------------
* ist_dc.sp    DC sweeps of ist_hv for its four thresholds
* ---------------------------------------------------------------------------

* .dc takes no expression, so a share of VDDH is swept and A follows it
VVDDH  vddh  0 {vddh}
VSHARE share 0 0
BA     a     0 V = {vddh} * v(share)
XDUT   a y vddh 0 ist_hv

* one sweep up, then one down; each point starts from the last, so S keeps its state
.control
set wr_singlescale
dc VSHARE 0 1 0.5m
wrdata up.txt v(a) v(xdut.s) v(y)
dc VSHARE 1 0 -0.5m
wrdata down.txt v(a) v(xdut.s) v(y)
.endc
.end
