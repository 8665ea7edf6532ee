Datasheet toggle run, square wave on A with 10 fF on Y
* ---------------------------------------------------------------------------
* toggle.cir    Output swing of a square wave at one rate
* ---------------------------------------------------------------------------

.include corner.inc
.include dut.inc
.include timing.inc
.include nodeset.inc

VA    a    0 PULSE(0 {vdd} {lead} {tr} {tr} {period/2-tr} {period})
VEN   en   0 {vdd}
VVDD  vdd  0 {vdd}
VVDDH vddh 0 {vddh}
XDUT  a en y vdd vddh 0 dut
CL    y 0 10f

.control
tran $&tstep $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(a) v(y)
.endc

.end
