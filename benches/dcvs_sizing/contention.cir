ls_up_dcvs_x1 contention of the pull-down against MP1 and MP3
* ---------------------------------------------------------------------------
* contention.cir    Pull-down against the held pull-up, VDD swept
* ---------------------------------------------------------------------------

.include corner.inc

* ---------------------------------------------------------------------------
* Reference cell at rest with A low, gives the DC level of F
* ---------------------------------------------------------------------------

VVDDR vddr 0 {vdd}
VVDDH vddh 0 {vddh}
XREF  0 yr vddr vddh 0 ls_up_dcvs_x1
.nodeset v(xref.c)={vddh} v(xref.e)={vddh} v(xref.d)=0 v(xref.f)=0.9

* ---------------------------------------------------------------------------
* A driven high against the latch, F held at its rest level or at VSS
* ---------------------------------------------------------------------------

VVDD  vdd  0 {vdd}
XREST vdd yrest vdd vddh 0 ls_up_dcvs_x1
EREST xrest.f 0 xref.f 0 1
XFULL vdd yfull vdd vddh 0 ls_up_dcvs_x1
VFULL xfull.f 0 0

.control
op
print v(xref.f) v(xrest.c) v(xrest.e) v(xfull.c) v(xfull.e) i(erest) i(vfull)
dc vvdd 0.5 1.32 0.005
let c_rest = v(xrest.c)/v(vddh)
let c_full = v(xfull.c)/v(vddh)
meas dc vdd_trip_rest when c_rest=0.5 fall=1
meas dc vdd_trip_full when c_full=0.5 fall=1
.endc

.end
